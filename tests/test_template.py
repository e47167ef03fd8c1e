import pytest

from bit_loom.rules import DEFAULT_TABLE, RuleTable
from bit_loom.template import DEFAULT_TEMPLATE, TemplateError, load_template


def edited(tmp_path, *changes, source=DEFAULT_TEMPLATE):
    text = source.read_text()
    for old, new in changes:
        assert text.count(old) == 1, f"{old!r} is not in {source} exactly once"
        text = text.replace(old, new)
    path = tmp_path / source.name
    path.write_text(text)
    return path


def error_of(tmp_path, *changes):
    path = edited(tmp_path, *changes)
    with pytest.raises(TemplateError) as caught:
        load_template(path)
    message = str(caught.value)
    assert str(path) in message
    return message


def test_real_template_loads():
    template = load_template()
    assert template.width == 55.0
    assert [c.net for c in template.crossings] == ["VDDA", "VBIAS"]
    assert len(template.straps) == 4


# CROSSINGS

def test_crossing_spacing_under_tm1_b_fails(tmp_path):
    message = error_of(tmp_path, ("x = 52.30", "x = 51.93"))
    assert "TM1_b" in message and "1.630" in message


def test_crossing_spacing_at_tm1_b_passes(tmp_path):
    template = load_template(edited(tmp_path, ("x = 52.30", "x = 51.94")))
    left, right = template.crossings
    assert right.x - left.x - 2.00 == pytest.approx(template.rules["TM1_b"])


# NWELL AND TAPS

def test_nwell_overhang_limit_follows_the_rules():
    template = load_template()
    rules = template.rules
    tap_height = rules["Cnt_a"] + 2 * rules["Cnt_c"]
    assert template.nwell_top_overhang_min == pytest.approx(tap_height / 2 + rules["NW_e"])
    assert template.nwell_top_overhang_min == pytest.approx(0.39)
    assert template.nwell_top_overhang == pytest.approx(0.39)


def test_nwell_overhang_under_limit_fails(tmp_path):
    message = error_of(tmp_path, ("top_overhang = 0.39", "top_overhang = 0.385"))
    assert "NWell top overhang 0.385" in message and "NW_e" in message


def test_ntap_inset_under_nw_e_fails(tmp_path):
    message = error_of(tmp_path, ("ntap_inset = 0.24", "ntap_inset = 0.235"))
    assert "ntap inset 0.235" in message and "NW_e" in message


def test_ptap_inset_under_half_act_b_fails(tmp_path):
    message = error_of(tmp_path, ("ptap_inset = 0.105", "ptap_inset = 0.1"))
    assert "ptap inset 0.100" in message and "Act_b" in message


# STRAPS

def test_strap_spacing_under_mn_b_fails(tmp_path):
    message = error_of(tmp_path, ("x = [14.50, 40.50]", "x = [14.205, 40.795]"))
    assert "Mn_b" in message and "0.205" in message


def test_strap_spacing_at_mn_b_passes(tmp_path):
    template = load_template(edited(tmp_path, ("x = [14.50, 40.50]", "x = [14.21, 40.79]")))
    assert sorted(s.x for s in template.straps)[:2] == [13.0, 14.21]


def test_straps_off_centre_fail(tmp_path):
    message = error_of(tmp_path, ("x = [14.50, 40.50]", "x = [14.50, 40.00]"))
    assert "not symmetric" in message


# every position has a mirror, but neither net's pair is centred
def test_straps_mirrored_onto_other_net_fail(tmp_path):
    message = error_of(tmp_path, ("x = [13.00, 42.00]", "x = [13.00, 40.50]"),
                       ("x = [14.50, 40.50]", "x = [14.50, 42.00]"))
    assert "not symmetric" in message


# MALFORMED TEMPLATES

def test_missing_key_is_named(tmp_path):
    assert "stack.rows" in error_of(tmp_path, ("rows = 6", ""))


def test_missing_section_is_named(tmp_path):
    assert "[crossings]" in error_of(tmp_path, ("[crossings]\nkeepout = 0.50\n", ""))


def test_garbled_toml_fails(tmp_path):
    assert "line" in error_of(tmp_path, ("width = 55.00", "width = = 55.00"))


# RAIL BUDGET

def test_rail_drop_matches_hand_calculation():
    # VDD straps at 13 and 42 um leave a 29 um gap, so the worst point is 14.5 um from each
    rail = 14.5 * 0.135 / 0.44          # 4.449 ohm of Metal1
    stack = 3 * 20.0 / 12               # 5.000 ohm, three via levels of 12 cuts
    side = rail + stack / 2             # 6.949 ohm, both slices' stacks on one strap
    worst = side / 2                    # 3.474 ohm, fed from both straps
    drop = worst * 2 * 0.5              # mV, two slices at 0.5 mA
    assert drop == pytest.approx(3.474, abs=1e-3)
    assert load_template().rail_drop_mv() == pytest.approx(drop, rel=1e-9)


def test_two_rows_of_cuts_break_the_budget(tmp_path):
    # 4 cuts per level: (4.449 + 15.0 / 2) / 2 ohm at 1 mA
    message = error_of(tmp_path, ("rows = 6", "rows = 2"))
    assert "rail drop 5.97 mV" in message


# RULE TABLE

def test_larger_cnt_c_raises_derived_values(tmp_path):
    table = RuleTable.load(edited(tmp_path, ("[Cnt_c]\nvalue = 0.07", "[Cnt_c]\nvalue = 0.08"),
                                  source=DEFAULT_TABLE))
    template_path = edited(tmp_path, ("top_overhang = 0.39", "top_overhang = 0.40"))
    template = load_template(template_path, table)
    assert template.tap_height == pytest.approx(0.32)
    assert template.nwell_top_overhang_min == pytest.approx(0.40)
    assert load_template().tap_height == pytest.approx(0.30)

    with pytest.raises(TemplateError, match="NWell top overhang 0.390"):
        load_template(DEFAULT_TEMPLATE, table)


def test_table_without_cnt_a_fails(tmp_path):
    blocks = DEFAULT_TABLE.read_text().split("\n\n")
    kept = [block for block in blocks if not block.startswith("[Cnt_a]")]
    assert len(kept) == len(blocks) - 1
    path = tmp_path / DEFAULT_TABLE.name
    path.write_text("\n\n".join(kept))

    with pytest.raises(TemplateError, match="Cnt_a"):
        load_template(DEFAULT_TEMPLATE, RuleTable.load(path))
