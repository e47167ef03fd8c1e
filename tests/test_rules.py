import json
import os
import re
from pathlib import Path

import pytest

from bit_loom.cli import main
from bit_loom.paths import KIT, RULE_TABLE
from bit_loom.rules import (
    DEFAULT_JSON, GENERATOR_RULES, MAXIMAL_DECK, TECH_JSON,
    RuleError, RuleTable, check, kit_rules, write_table,
)

NAMES = ("Gat_b", "M2_c1")
ENDCAP = '.output("M2.c1", "Min. Metal2 endcap enclosure of Via1 (corners) = {}")\n'


# FAKE KIT

def make_kit(root, tech=None, default=None, endcap="0.05"):
    kit = root / KIT
    files = {
        TECH_JSON: json.dumps({"drc_rules": tech if tech is not None else {"Gat_b": 0.18}}),
        DEFAULT_JSON: json.dumps({"drc_rules": default if default is not None else {"Gat_b": 0.18}}),
        MAXIMAL_DECK: (
            'end.().output("Gat.b", "Min. GatPoly space = 0.18")\n'
            + ENDCAP.format(endcap)
        ),
    }
    for relative, text in files.items():
        (kit / relative).parent.mkdir(parents=True, exist_ok=True)
        (kit / relative).write_text(text, encoding="utf-8")
    return root


def write_text_table(path, body):
    path.write_text(body, encoding="utf-8")
    return path


def table_with(path, gat_b=0.18, endcap=0.05):
    body = f"[Gat_b]\nvalue = {gat_b}\n"
    if endcap is not None:
        body += f"\n[M2_c1]\nvalue = {endcap}\n"
    return write_text_table(path, body)


# CHECK

def test_value_below_kit_is_reported(tmp_path):
    kit = make_kit(tmp_path / "pdk")
    problems = check(table_with(tmp_path / "t.toml", gat_b=0.175), kit, NAMES)
    assert len(problems) == 1
    assert "Gat_b" in problems[0] and "0.175" in problems[0] and "0.18" in problems[0]


@pytest.mark.parametrize("value", [0.18, 0.185])
def test_value_at_or_above_kit_passes(tmp_path, value):
    kit = make_kit(tmp_path / "pdk")
    assert check(table_with(tmp_path / "t.toml", gat_b=value), kit, NAMES) == []


def test_missing_entry_is_reported(tmp_path):
    kit = make_kit(tmp_path / "pdk")
    problems = check(table_with(tmp_path / "t.toml", endcap=None), kit, NAMES)
    assert len(problems) == 1 and "M2_c1" in problems[0]


@pytest.mark.parametrize("body, expected", [
    ("[Gat_b]\nvalue = = 0.18\n", "line 2"),
    ("[Gat_b]\nvalue = \"wide\"\n", "Gat_b"),
    ("Gat_b = 0.18\n", "Gat_b"),
])
def test_garbled_table_is_reported(tmp_path, body, expected):
    kit = make_kit(tmp_path / "pdk")
    table = write_text_table(tmp_path / "t.toml", body)
    problems = check(table, kit, NAMES)
    assert len(problems) == 1
    assert str(table) in problems[0] and expected in problems[0]


@pytest.mark.parametrize("relative", [DEFAULT_JSON, MAXIMAL_DECK])
def test_missing_kit_file_names_its_path(tmp_path, relative):
    kit = make_kit(tmp_path / "pdk")
    missing = kit / KIT / relative
    missing.unlink()
    with pytest.raises(RuleError, match=re.escape(str(missing))):
        check(table_with(tmp_path / "t.toml"), kit, NAMES)


def test_cli_reports_problem_count(tmp_path, capsys):
    kit = make_kit(tmp_path / "pdk")
    table = table_with(tmp_path / "t.toml", gat_b=0.175)
    assert main(["rules", "--check", "--table", str(table), "--pdk-root", str(kit)]) == 1
    assert "rules: 1 problems" in capsys.readouterr().out


def test_cli_extract_from_a_short_kit_fails(tmp_path, capsys):
    kit = make_kit(tmp_path / "pdk")
    out = tmp_path / "out" / "sg13g2.toml"
    assert main(["rules", "--extract", "--out", str(out), "--pdk-root", str(kit)]) == 1
    assert "rule grid is not in the kit" in capsys.readouterr().err
    assert not out.exists()


def test_cli_extract_matches_the_committed_table(tmp_path):
    out = tmp_path / "sg13g2.toml"
    assert main(["rules", "--extract", "--out", str(out)]) == 0
    assert out.read_bytes() == RULE_TABLE.read_bytes()


@pytest.mark.parametrize("action", ["--check", "--extract"])
def test_cli_without_kit_names_the_path(tmp_path, capsys, action):
    assert main(["rules", action, "--pdk-root", "nokit"]) == 1
    assert "nokit/ihp-sg13g2" in capsys.readouterr().err


# MERGE ORDER

@pytest.mark.parametrize("tech_value, default_value", [(0.2, 0.18), (0.18, 0.2)])
def test_default_file_wins_shared_key(tmp_path, tech_value, default_value):
    kit = make_kit(
        tmp_path / "pdk",
        tech={"Gat_b": tech_value, "npn_corner": 1.5},
        default={"Gat_b": default_value},
    )
    rules = kit_rules(kit, ("Gat_b", "npn_corner"))
    assert rules["Gat_b"].value == default_value
    assert rules["Gat_b"].source == DEFAULT_JSON
    assert rules["npn_corner"].value == 1.5
    assert rules["npn_corner"].source == TECH_JSON


def test_absent_tech_file_leaves_default_values(tmp_path):
    kit = make_kit(tmp_path / "pdk", tech={"npn_corner": 1.5})
    (kit / KIT / TECH_JSON).unlink()
    assert kit_rules(kit, ("Gat_b",))["Gat_b"].source == DEFAULT_JSON
    with pytest.raises(RuleError, match="npn_corner"):
        kit_rules(kit, ("npn_corner",))


# TEXT RULES

def test_text_rule_value_and_description(tmp_path):
    rule = kit_rules(make_kit(tmp_path / "pdk"), NAMES)["M2_c1"]
    assert rule.value == 0.05
    assert rule.source == MAXIMAL_DECK
    assert rule.about == "Min. Metal2 endcap enclosure of Via1 (corners)"


@pytest.mark.parametrize("endcap", ["", "0.o5", "0.05 um"])
def test_text_rule_without_number_fails(tmp_path, endcap):
    kit = make_kit(tmp_path / "pdk", endcap=endcap)
    with pytest.raises(RuleError, match="M2_c1"):
        kit_rules(kit, NAMES)


def test_rule_absent_from_kit_fails(tmp_path):
    with pytest.raises(RuleError, match="M3_c1"):
        kit_rules(make_kit(tmp_path / "pdk"), ("M3_c1",))


# TABLE

def test_absent_name_raises_naming_rule(tmp_path):
    table = RuleTable.load(table_with(tmp_path / "t.toml"))
    assert table["Gat_b"] == 0.18
    with pytest.raises(RuleError, match="rule absent is missing from"):
        table["absent"]


def test_write_table_is_repeatable(tmp_path):
    kit = make_kit(tmp_path / "pdk")
    first, second = tmp_path / "a.toml", tmp_path / "b.toml"
    write_table(kit_rules(kit, NAMES), first)
    write_table(kit_rules(kit, NAMES), second)

    assert first.read_bytes() == second.read_bytes()
    assert first.read_text(encoding="utf-8").startswith("# Generated by bit-loom rules --extract")
    table = RuleTable.load(first)
    assert table["M2_c1"] == 0.05 and table.source("M2_c1") == MAXIMAL_DECK


# REAL KIT

def test_real_kit_round_trip(tmp_path):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set; this test reads the installed kit"

    rules = kit_rules(Path(pdk_root))
    assert tuple(rules) == GENERATOR_RULES
    assert all(rules[f"M{n}_c1"].source == MAXIMAL_DECK for n in range(2, 6))

    table = tmp_path / "sg13g2.toml"
    write_table(rules, table)
    assert check(table, Path(pdk_root)) == []
