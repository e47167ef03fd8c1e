import os
import re
import subprocess
from pathlib import Path

import pytest

from bit_loom.characterise.centres import LIMIT, midpoints
from bit_loom.characterise.arcs import pin_states
from bit_loom.characterise.deck import REFERENCE, SETTINGS, arc_deck, header, spiceinit
from bit_loom.characterise.pool import run_decks
from bit_loom.characterise.liberty import (cell_group, find, interpolate, power_tables, read_library, text,
                                           timing_tables)
from bit_loom.characterise.passive import extracted_capacitance
from bit_loom.characterise.function import Function
from bit_loom.characterise.library import CellSpec, Corner, Library, load_library
from bit_loom.characterise.run import characterise
from bit_loom.compare import PAIRS, compare
from bit_loom.paths import BUILD, kit_root

LIBERTY = Path("lib/bitloom_typ_1p20V_25C.lib")
CASES = Path("tests/cases")
MEASURE = re.compile(r"^(\w+)\s*=\s*([-+\d.eE]+)", re.MULTILINE)


@pytest.fixture(scope="module")
def kit():
    return kit_root()


def library_of(config, kit):
    for cell in ("bl_inv_1", "bl_ha_1", "sg13g2_inv_1"):
        if not (BUILD / "extracted" / f"{cell}.spice").is_file():
            pytest.fail(f"build/extracted/{cell}.spice is missing: run make extract first")
    return load_library(config, kit)


@pytest.fixture(scope="module")
def ours(kit):
    return library_of("signoff/bitloom.toml", kit)


@pytest.fixture(scope="module")
def reference(kit):
    return library_of("signoff/kitref.toml", kit)


@pytest.fixture(scope="module")
def inverter():
    return cell_group(read_library(LIBERTY), "bl_inv_1")


def run_deck(folder, kit, corner, cell, body):
    """A plain deck of our own around one extracted cell; returns its .meas values."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    lines = header("second simulation", kit, corner, cell.netlist) + body + [".end"]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    log = done.stdout + done.stderr
    assert done.returncode == 0 and "failed" not in log, log[-2000:]
    return {name.lower(): float(value) for name, value in MEASURE.findall(log)}


def instance(cell, name, nodes):
    """An instance line with named nodes; supplies and bias take their own names."""
    return f"{name} {' '.join(nodes.get(port, port.lower()) for port in cell.ports)} {cell.name}"


def supplies(corner):
    return [f"vvdd vdd 0 {corner.vdd}", "vvss vss 0 0", f"vvdda vdda 0 {corner.vdd}", "vvbias vbias 0 0.6"]


# THE GRID BETWEEN ITS POINTS

def test_table_centre_matches_a_fresh_run(ours, inverter, kit, tmp_path):
    # the centre of the committed table's middle cell, from a deck of its own
    corner = ours.corner("typ_1p20V_25C")
    tables = timing_tables(inverter, "Y", "A", LIBERTY)
    slews, loads, _ = tables[("rise", "delay")]
    slew, load = midpoints(slews)[len(slews) // 2], midpoints(loads)[len(loads) // 2]
    run = characterise(ours, [corner], kit, [slew], [load], build=tmp_path, jobs=1, cells=["bl_inv_1"])
    (result,) = run.results[corner.name]
    (arc,) = result.arcs
    for way in ("rise", "fall"):
        for kind in ("delay", "slew"):
            table = interpolate(tables[(way, kind)], slew, load)
            simulated = getattr(getattr(arc, way), kind)[0][0]
            assert abs(table - simulated) <= LIMIT * simulated, (way, kind, table, simulated)


# ENERGY, LEAKAGE AND CAPACITANCE, WHICH SIGNOFF COMPARES ONLY ROUGHLY

def cycle_energy(tmp_path, kit, corner, cell, ports, held, outputs, slew, load):
    """Energy that the supplies give for one whole cycle of A, 3 ns for each edge, less the
    leakage and each load's C V2: the internal energy of the rise and the fall together."""
    ramp = slew / 0.6
    body = [instance(cell, "xdut", ports)] + supplies(corner) + held + [
        f"va a 0 pwl(0 0 0.1n 0 {0.1 + ramp:.4f}n 1.2 3.1n 1.2 {3.1 + ramp:.4f}n 0)",
        *(f"cload_{net} {net} 0 {load}p" for net in outputs),
        ".option method=gear reltol=1e-5",
        ".tran 1p 6.1n 0 5p",
        ".meas tran charge integ i(vvdd) from=0.1n to=6.1n",
        ".meas tran leak_low find i(vvdd) at=0.1n",
        ".meas tran leak_high find i(vvdd) at=3.1n",
    ]
    values = run_deck(tmp_path, kit, corner, cell, body)
    leakage = -0.5 * (values["leak_low"] + values["leak_high"]) * 1.2 * 6e-9
    return -values["charge"] * 1.2 - leakage - len(outputs) * load * 1e-12 * 1.2 ** 2


def test_energy_of_a_cycle_is_rise_plus_fall(ours, kit, inverter, tmp_path):
    corner = ours.corner("typ_1p20V_25C")
    (cell,) = [cell for cell in ours.cells if cell.name == "bl_inv_1"]
    slew, load = 0.174, 0.0234
    measured = cycle_energy(tmp_path, kit, corner, cell, {"A": "a", "Y": "y"}, [], ["y"], slew, load)

    power = power_tables(inverter, "Y", "A")
    table = interpolate(power["rise"], slew, load) + interpolate(power["fall"], slew, load)
    assert table * 1e-12 == pytest.approx(measured, rel=0.05)


# An edge of A with B high switches both outputs, and the characteriser gives each output half
# of the event's energy. One cycle of A then costs the rise and fall energy of CO and of S
# together, besides each load's C V2.
def test_half_adder_event_energy_is_shared_by_its_outputs(ours, kit, tmp_path):
    corner = ours.corner("typ_1p20V_25C")
    (cell,) = [cell for cell in ours.cells if cell.name == "bl_ha_1"]
    slew, load = 0.174, 0.0234
    measured = cycle_energy(tmp_path, kit, corner, cell, {"A": "a", "B": "b", "CO": "co", "S": "s"},
                            ["vb b 0 1.2"], ["co", "s"], slew, load)

    group = cell_group(read_library(LIBERTY), "bl_ha_1")
    table = 0.0
    for output, when in (("CO", ""), ("S", "B")):
        power = power_tables(group, output, "A", when=when)
        table += interpolate(power["rise"], slew, load) + interpolate(power["fall"], slew, load)
    assert table * 1e-12 == pytest.approx(measured, rel=0.05)


def test_leakage_of_each_state(ours, kit, inverter, tmp_path):
    corner = ours.corner("typ_1p20V_25C")
    (cell,) = [cell for cell in ours.cells if cell.name == "bl_inv_1"]
    states = {text(group["when"]): float(group["value"]) for group in inverter.get_groups("leakage_power")}
    for level, when in ((0.0, "!A"), (1.2, "A")):
        body = [instance(cell, "xdut", {"A": "a", "Y": "y"})] + supplies(corner) + [
            f"va a 0 {level}", ".control", "op", "let supply = i(vvdd)", "let gate = i(va)",
            "print supply gate", ".endc"]
        values = run_deck(tmp_path / when.replace("!", "not_"), kit, corner, cell, body)
        power = -(values["supply"] * 1.2 + values["gate"] * level) * 1e12
        assert states[when] == pytest.approx(power, rel=0.02), when
    assert states["A"] > 1.5 * states["!A"]  # so a swap of the two states is caught


def test_pin_capacitance_from_a_slow_ramp(ours, kit, inverter, tmp_path):
    corner = ours.corner("typ_1p20V_25C")
    (cell,) = [cell for cell in ours.cells if cell.name == "bl_inv_1"]
    body = [instance(cell, "xdut", {"A": "a", "Y": "y"})] + supplies(corner) + [
        "va a 0 pwl(0 0 0.1n 0 1.1n 1.2)", "cload y 0 1f", ".option method=gear reltol=1e-5",
        ".tran 1p 2.1n 0 5p", ".meas tran charge integ i(va) from=0.1n to=2.1n"]
    values = run_deck(tmp_path, kit, corner, cell, body)
    capacitance = -values["charge"] / 1.2
    assert float(cell_group(read_library(LIBERTY), "bl_inv_1").get_groups("pin", "A")[0]["capacitance"]) * 1e-12 \
        == pytest.approx(capacitance, rel=0.10)


# No device of a slice touches VDDA or VBIAS, and every net that they couple to is held in the
# characteriser's runs, so each port's capacitance is the sum of its extracted capacitors.
@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_passive_port_capacitance_is_the_sum_of_its_extracted_capacitors(ours, corner):
    library = read_library(Path(f"lib/bitloom_{corner}.lib"))
    checked = 0
    for cell in ours.cells:
        for port in cell.passive:
            hand = extracted_capacitance(cell.netlist, cell.name, port)
            pin = find(cell_group(library, cell.name), "pin", port)
            assert pin is not None, f"{cell.name}: no pin {port}"
            for way in ("rise", "fall"):
                figures = [float(value) for value in (pin[f"{way}_capacitance"], *pin[f"{way}_capacitance_range"])]
                assert figures == pytest.approx([hand] * 3, rel=0.02), (cell.name, port, way)
            checked += 1
    assert checked == 10


# SIMULATOR SETTINGS

@pytest.mark.parametrize("corner_name", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_inverter_delay_with_the_eased_settings_against_the_reference(ours, kit, tmp_path, corner_name):
    # reltol 1e-4 and a step of 1/50 of the run against reltol 1e-5 and 1/200, at 1.263 ns and
    # 23.4 fF, where the inverter's delays differ most over the whole grid (0.84 % at the slow
    # corner, rise)
    corner = ours.corner(corner_name)
    (cell,) = [cell for cell in ours.cells if cell.name == "bl_inv_1"]
    (state,) = set(pin_states(cell.name, cell.functions, cell.inputs).values())
    slews, loads = [1.263], [0.0234]
    point = (0, 0)
    decks = {"eased": arc_deck(cell, state, corner, kit, slews, loads),
             "reference": arc_deck(cell, state, corner, kit, slews, loads, settings=REFERENCE)}
    assert SETTINGS != REFERENCE
    values = {name: run_decks([deck], tmp_path / name, kit, jobs=1)[0][deck.stem][point]
              for name, deck in decks.items()}
    for delay in ("delay_r_y", "delay_f_y"):
        assert values["eased"][delay] == pytest.approx(values["reference"][delay], rel=0.01), delay


# SETTLING

def test_weak_stack_settles_in_longer_windows(kit, tmp_path):
    # three 0.15 um NMOS in series pull 0.3 pF down in about 27 ns at the slow corner,
    # three times the first window
    slow = Corner("slow_1p08V_125C", "ss", 1.08, 125)
    cell = CellSpec("weak_nand3", ["A", "B", "C", "Y", "VDD", "VSS"], {"Y": Function("!(A&B&C)")},
                    (CASES / "weak_nand3.spice").resolve(), 1.0, {"VDD": "vdd", "VSS": "0"})
    run = characterise(Library("weak", Path("weak.toml"), [slow], [cell]), [slow], kit, [0.0186], [0.3],
                       build=tmp_path, jobs=1)
    assert run.transient_points[slow.name] > 3  # the three decks' points ran again
    for arc in run.results[slow.name][0].arcs:
        assert 1.0 < arc.fall.delay[0][0] < 20.0


# KIT COMPARISON

def chain_delays(library, name, kit, corner, folder):
    """Rise and fall delay of the middle stage of a chain, each stage driving four of its kind."""
    (cell,) = [cell for cell in library.cells if cell.name == name]
    pin, output = "A", "Y"
    body = supplies(corner)[:2] + [f"vvdda vdda 0 {corner.vdd}", "vvbias vbias 0 0.6"]
    nodes = ["in", "n1", "n2", "n3", "n4", "n5"]
    for stage, (source, sink) in enumerate(zip(nodes, nodes[1:])):
        body.append(instance(cell, f"xs{stage}", {pin: source, output: sink}))
        body += [instance(cell, f"xl{stage}_{k}", {pin: sink, output: f"d{stage}_{k}"}) for k in range(3)]
    body += ["vin in 0 pwl(0 0 0.1n 0 0.2n 1.2 2.1n 1.2 2.2n 0)", ".option method=gear reltol=1e-5",
             ".tran 1p 4.1n 0 5p",
             # the fourth stage (n3 to n4) inverts three times over from the input
             ".meas tran rise trig v(n3) val=0.6 fall=1 targ v(n4) val=0.6 rise=1",
             ".meas tran fall trig v(n3) val=0.6 rise=1 targ v(n4) val=0.6 fall=1"]
    values = run_deck(folder / name, kit, corner, cell, body)
    return values["rise"] * 1e9, values["fall"] * 1e9


def test_fanout_of_four_delay_ratio_against_chains(ours, reference, kit, tmp_path):
    corner = ours.corner("typ_1p20V_25C")
    name = corner.name
    (row,) = compare([name], {name: LIBERTY}, {name: BUILD / "lib" / f"kitref_{name}.lib"},
                     {name: kit / f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{name}.lib"}, PAIRS[:1])
    own = chain_delays(ours, "bl_inv_1", kit, corner, tmp_path)
    theirs = chain_delays(reference, "sg13g2_inv_1", kit, corner, tmp_path)

    # A lumped load of four pin capacitances is not four real gates, so each edge is held to 25 %
    # only (the slow corner differs by up to 20 %). Both cells share that error, and the ratio,
    # the figure of the report, is held to 5 %. The edges themselves are checked by hand in
    # tests/test_views.py.
    assert (row.stage.rise_ns, row.stage.fall_ns) == pytest.approx(own, rel=0.25)
    assert (row.kit_stage.rise_ns, row.kit_stage.fall_ns) == pytest.approx(theirs, rel=0.25)
    assert row.delay_ratio == pytest.approx(sum(own) / sum(theirs), rel=0.05)
