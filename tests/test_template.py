import pytest

from bit_loom.cli import main
from bit_loom.paths import RULE_TABLE as DEFAULT_TABLE
from bit_loom.paths import TEMPLATE as DEFAULT_TEMPLATE
from bit_loom.rules import RuleTable
from bit_loom.template import TemplateError, load_template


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
    assert template.supplies == {"VSS": "GROUND", "VDD": "POWER", "VDDA": "POWER", "VBIAS": "ANALOG"}
    assert template.row_rail == {"n": "VSS", "p": "VDD"}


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
    message = error_of(tmp_path, ("x = [15.50, 39.50]", "x = [13.205, 41.795]"))
    assert "Mn_b" in message and "0.205" in message


def test_straps_off_centre_fail(tmp_path):
    message = error_of(tmp_path, ("x = [15.50, 39.50]", "x = [15.50, 39.00]"))
    assert "not symmetric" in message


# every position has a mirror, but neither net's pair is centred
def test_straps_mirrored_onto_other_net_fail(tmp_path):
    message = error_of(tmp_path, ("x = [12.00, 43.00]", "x = [12.00, 39.50]"),
                       ("x = [15.50, 39.50]", "x = [15.50, 43.00]"))
    assert "not symmetric" in message


# STACKS

def test_stacks_stay_in_the_rail():
    template = load_template()
    for stack in template.stacks:
        low, high = (0.0, stack.pad[3]) if stack.rail == "bottom" else (stack.pad[1], template.height)
        assert high - low == pytest.approx(0.31) == pytest.approx(template.rail_width / 2)
        assert (stack.rail == "bottom") == (stack.strap.net == "VSS")
    # the rail holds every stack's Metal1, so no stack keep-out stands on Metal1
    assert [k.name for k in template.keepouts_on("metal1")] == ["VSS rail", "VDD rail"]
    cuts = [stack.cuts for stack in template.stacks if stack.rail == "bottom"][0]
    # mirrored cuts of the flipped neighbour lie V1_b apart across the shared edge
    assert 2 * (cuts[1] + template.cut_border) == pytest.approx(template.rules["V1_b"])
    assert cuts[2] - cuts[0] == pytest.approx(12 * 0.41 - 0.22 + 0.01)


def test_edge_clearance_under_v1_b_fails(tmp_path):
    message = error_of(tmp_path, ("edge_clearance = 0.105", "edge_clearance = 0.1"))
    assert "edge clearance 0.100" in message and "V1_b" in message


def test_landing_near_the_other_straps_fails(tmp_path):
    # the plan's straps: a 4.80 landing at 13.00 reaches 15.40, over the VSS strap at 14.50
    message = error_of(tmp_path, ("x = [12.00, 43.00]", "x = [13.00, 42.00]"),
                       ("x = [15.50, 39.50]", "x = [14.50, 40.50]"))
    assert "VDD stack at 13.00: its metal4 landing comes within Mn_b of the VSS strap at 14.50" in message


def test_landing_at_mn_b_from_the_other_strap_passes(tmp_path):
    # VDD landing ends at 12.00 + 2.40; the VSS strap at 15.11 starts Mn_b beyond it
    template = load_template(edited(tmp_path, ("x = [15.50, 39.50]", "x = [15.11, 39.89]")))
    assert min(s.x for s in template.straps if s.net == "VSS") == 15.11


def test_two_row_stacks_fall_under_the_array_rule(tmp_path):
    message = error_of(tmp_path, ("rows = 1", "rows = 2"))
    assert "arrays of 4 rows" in message and "V1_b1" in message


# MIDDLE CHANNEL AND WINDOWS

def test_real_template_channel_and_window():
    template = load_template()
    assert template.channel_tracks == pytest.approx([2.31, 2.73])
    assert template.channel == pytest.approx((2.23, 2.81))
    assert template.windows == [pytest.approx((1.0, 46.8))]
    assert template.widest_window() >= 33.0


# Metal2 is the deepest keep-out: 0.20 region - grid + 0.01 enclosure + 0.21 Mn_b = 0.415 past
# the clearance, so a clearance of 1.815 ends it at the channel's 2.23 exactly.
def test_stack_at_the_channel_edge_loads(tmp_path):
    template = load_template(edited(tmp_path, ("edge_clearance = 0.105", "edge_clearance = 1.815"),
                                    ("least_window = 33.00", "least_window = 15.00")))
    deepest = max(k.box[3] for k in template.keepouts if k.name == "VSS stack at 15.50")
    assert deepest == pytest.approx(template.channel[0])


def test_stack_into_the_channel_fails_naming_the_keep_out(tmp_path):
    message = error_of(tmp_path, ("edge_clearance = 0.105", "edge_clearance = 1.82"),
                       ("least_window = 33.00", "least_window = 15.00"))
    assert "VSS stack at 15.50 keep-out on metal2" in message
    assert "VDD stack at 12.00 keep-out on metal2" in message
    assert "reaches into the middle channel (y 2.230 to 2.810)" in message


def test_deep_stacks_split_the_windows(tmp_path):
    template = load_template(edited(tmp_path, ("edge_clearance = 0.105", "edge_clearance = 1.0"),
                                    ("least_window = 33.00", "least_window = 15.00")))
    assert template.windows == [pytest.approx((1.0, 9.42)), pytest.approx((18.08, 36.92)),
                                pytest.approx((45.58, 46.8))]


def test_narrow_windows_fail_the_least_window(tmp_path):
    message = error_of(tmp_path, ("edge_clearance = 0.105", "edge_clearance = 1.0"))
    assert "widest device window is 18.840, under least_window 33.0" in message


# SUPPLIES

def test_strap_of_unknown_supply_fails(tmp_path):
    message = error_of(tmp_path, ('net = "VSS"\nlayer = "metal4"', 'net = "GND"\nlayer = "metal4"'))
    assert "strap net GND is not in [supplies]" in message


def test_supply_with_bad_use_fails(tmp_path):
    message = error_of(tmp_path, ('VBIAS = "ANALOG"', 'VBIAS = "BIAS"'))
    assert "supply VBIAS has use BIAS" in message


def test_zero_column_pitch_fails(tmp_path):
    message = error_of(tmp_path, ("pitch = 4 ", "pitch = 0 "))
    assert "columns.pitch = 0" in message


# MALFORMED TEMPLATES

def test_missing_key_is_named(tmp_path):
    assert "stack.rows" in error_of(tmp_path, ("rows = 1 ", ""))


def test_missing_section_is_named(tmp_path):
    assert "[crossings]" in error_of(tmp_path, ("[crossings]\nkeepout = 0.50\n", ""))


def test_garbled_toml_fails(tmp_path):
    assert "line" in error_of(tmp_path, ("width = 55.00", "width = = 55.00"))


# RAIL BUDGET

RAIL_OHM_PER_UM = 0.135 / 0.62


def test_rail_drop_matches_hand_calculation():
    # VDD straps at 12 and 43 um leave a 31 um gap, and so do the VSS straps at 39.5 and the
    # next slice's 15.5 across the side abutment; the worst point is 15.5 um from each
    rail = 15.5 * RAIL_OHM_PER_UM       # 3.375 ohm of Metal1, 0.62 um wide
    stack = 3 * 20.0 / 12               # 5.000 ohm, three via levels of 12 cuts
    side = rail + stack / 2             # 5.875 ohm, both slices' stacks on one strap
    worst = side / 2                    # 2.938 ohm, fed from both straps
    drop = worst * 2 * 0.5              # mV, two slices at 0.5 mA
    assert drop == pytest.approx(2.938, abs=1e-3)
    assert load_template().rail_drop_mv() == pytest.approx(drop, rel=0.01)


def test_lumped_stack_bounds_the_row():
    # Thomson's principle: the energy of any unit flow through the real network bounds its
    # resistance from above. Per side, the flow runs along the rail to the nearest cut column
    # (15.5 - 5.5 x 0.41 um), then on along the row losing 1/12 at each column; each of the 24
    # cuts of both slices carries 1/24 straight up through its three levels; on each slice's
    # landing, 0.31 um tall at 0.103 ohm per square, every cut's share runs to the strap centre.
    rail = RAIL_OHM_PER_UM * (15.5 - 5.5 * 0.41 + 0.41 * sum((m / 12) ** 2 for m in range(1, 12)))
    cuts = 24 * (1 / 24) ** 2 * 60.0
    half = 0.205 * (6 / 24) ** 2 + 0.41 * sum(((5 - k) / 24) ** 2 for k in range(5))
    landing = 4 * (0.103 / 0.31) * half
    flow = rail + cuts + landing
    assert flow == pytest.approx(5.767, abs=1e-3)
    assert flow < 2 * load_template().rail_ohm() == pytest.approx(5.875, abs=1e-3)


def test_five_cuts_hold_the_budget(tmp_path):
    # (3.375 + 12.0 / 2) / 2 ohm at 1 mA
    template = load_template(edited(tmp_path, ("columns = 12", "columns = 5")))
    assert template.rail_drop_mv() == pytest.approx(4.688, abs=1e-3)


def test_one_cut_short_of_five_breaks_the_budget(tmp_path):
    # (3.375 + 15.0 / 2) / 2 ohm at 1 mA
    message = error_of(tmp_path, ("columns = 12", "columns = 4"))
    assert "rail drop 5.44 mV" in message


# REPORT

def test_template_command_prints_windows_and_keep_outs(capsys, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert main(["template"]) == 0
    out = capsys.readouterr().out
    assert "1  x  1.000 to 46.800   width 45.800" in out
    assert "metal2    VSS stack at 15.50   x 12.890 to 18.110   y 0.000 to 0.520   every net" in out
    assert "drop                       2.938 mV against 5.0 mV" in out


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
