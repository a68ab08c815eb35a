import json
import math
import os
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from char_project import CASES, project, read_cell, text
from cycle_energy import cycle, output_load, stated
from trpass import cells
from trpass.char import capacitance, flow, power, timing
from trpass.char.runner import CharError, Setup, corner, parse
from trpass.spice import run_deck

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
JOBS = min(2, len(os.sched_getaffinity(0)))





def arcs(cell, output):
    return {(text(group["related_pin"]), text(group["timing_sense"])): group
            for group in cell.get_group("pin", output).get_groups("timing")}


def values(group, kind):
    return np.array(group.get_group(kind).get_array("values"), float)


def index(group, kind, axis):
    return np.array(group.get_group(kind).get_array(f"index_{axis}"), float)[0]


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """The three measuring cells characterised at typ, and their library."""
    root = project(tmp_path_factory.mktemp("char"), "buf_case_1", "bufc_case_1", "inv_weak_case_1")
    lines = []
    written = flow.characterise(["buf_case_1", "bufc_case_1", "inv_weak_case_1"], ["typ"], root,
                                jobs=JOBS, say=lines.append)
    return root, written[0], lines


# SECOND CALCULATIONS

def test_pin_capacitance_of_a_known_capacitor(typical):
    _, path, _ = typical
    plain, loaded = (read_cell(path, name).get_group("pin", "A") for name in ("buf_case_1", "bufc_case_1"))
    for key in ("rise_capacitance", "fall_capacitance"):
        added = float(loaded[key]) - float(plain[key])
        assert added == pytest.approx(0.020, rel=0.02), key


def test_energy_of_a_known_capacitor_against_cv2(typical):
    # 50 fF on the inner node takes C V2 over a rise and a fall, half on each edge
    _, path, _ = typical
    vdd = 1.2
    totals = []
    for name in ("buf_case_1", "bufc_case_1"):
        group = read_cell(path, name).get_group("pin", "X").get_groups("internal_power")[0]
        totals.append(values(group, "rise_power")[0, 0] + values(group, "fall_power")[0, 0])
    assert (totals[1] - totals[0]) * 1e-12 == pytest.approx(50e-15 * vdd ** 2, rel=0.1, abs=0)


def test_energy_leaves_out_the_load(typical):
    _, path, _ = typical
    vdd = 1.2
    group = read_cell(path, "buf_case_1").get_group("pin", "X").get_groups("internal_power")[0]
    loads = index(group, "rise_power", 2)
    total = values(group, "rise_power") + values(group, "fall_power")
    load_energy = (loads[-1] - loads[0]) * vdd ** 2
    assert abs(total[0, -1] - total[0, 0]) < 0.1 * load_energy
    assert (total > 0).all()


def test_delay_senses_against_a_second_simulation(typical, tmp_path):
    root, path, _ = typical
    arc = arcs(read_cell(path, "inv_weak_case_1"), "X")[("A", "negative_unate")]
    slews, loads = index(arc, "cell_rise", 1), index(arc, "cell_rise", 2)
    row, column = 2, 3
    slew, load = slews[row], loads[column]
    rise, fall = values(arc, "cell_rise")[row, column], values(arc, "cell_fall")[row, column]
    assert rise > 3 * fall

    # the same point by hand: a straight ramp from 0 % to 100 % lasting slew / 0.6
    ramp = slew / 0.6 * 1e-9
    found = {}
    for edge, (old, new) in (("fall", (0, 1.2)), ("rise", (1.2, 0))):
        deck = [
            "* inv_weak_case_1 delay, second simulation",
            ".lib cornerMOSlv.lib mos_tt", ".temp 25",
            f".include {root / 'build' / 'extracted' / 'inv_weak_case_1.spice'}",
            "vdd vdd 0 1.2", "vss vss 0 0",
            f"va a 0 pwl(0 {old} 1n {old} {1e-9 + ramp:.6g} {new})",
            f"cx x 0 {load * 1e-12:.6g}",
            "x1 a x vdd vss inv_weak_case_1",
            ".control", "set num_threads=1", "tran 1p 20n",
            f"meas tran delay trig v(a) val=0.6 {'rise' if edge == 'fall' else 'fall'}=1 targ v(x) val=0.6 {edge}=1",
            "quit", ".endc", ".end",
        ]
        found[edge] = run_deck(tmp_path / edge, "deck.sp", {"deck.sp": deck})["delay"] * 1e9
    assert rise == pytest.approx(found["rise"], rel=0.02)
    assert fall == pytest.approx(found["fall"], rel=0.02)


def test_leakage_of_a_known_resistor(typical):
    _, path, _ = typical
    cell = read_cell(path, "bufc_case_1")
    for group in cell.get_groups("leakage_power"):
        assert float(group["value"]) * 1e-12 == pytest.approx(1.2 ** 2 / 2e6, rel=0.01, abs=0)


def test_leakage_against_a_dc_operating_point(typical, tmp_path):
    root, path, _ = typical
    stated = {text(group["when"]): float(group["value"]) * 1e-12
              for group in read_cell(path, "inv_weak_case_1").get_groups("leakage_power")}
    assert set(stated) == {"A", "!A"}
    for when, volts in (("A", 1.2), ("!A", 0.0)):
        deck = [
            "* inv_weak_case_1 leakage, operating point",
            ".lib cornerMOSlv.lib mos_tt", ".temp 25",
            f".include {root / 'build' / 'extracted' / 'inv_weak_case_1.spice'}",
            "vdd vdd 0 1.2", "vss vss 0 0", f"va a 0 {volts}",
            "x1 a x vdd vss inv_weak_case_1",
            ".control", "set num_threads=1", "op",
            f"let watts = -(1.2 * i(vdd) + {volts} * i(va))", "print watts",
            "quit", ".endc", ".end",
        ]
        watts = run_deck(tmp_path / when.replace("!", "not"), "deck.sp", {"deck.sp": deck})["watts"]
        assert stated[when] == pytest.approx(watts, rel=0.01, abs=0)


def test_library_header_and_budget(typical):
    root, path, lines = typical
    library = parse_liberty(Path(path).read_text())
    assert path.name == "trpass_typ_1p20V_25C.lib"
    assert float(library["nom_voltage"]) == 1.2 and float(library["nom_temperature"]) == 25
    assert [text(cell.args[0]) for cell in library.get_groups("cell")] == [
        "buf_case_1", "bufc_case_1", "inv_weak_case_1"]
    assert any("core-minutes" in line and "inv_weak_case_1 typ" in line for line in lines)


def test_weak_output_index_ends_at_its_max_capacitance(typical):
    _, path, _ = typical
    pin = read_cell(path, "inv_weak_case_1").get_group("pin", "X")
    limit = float(pin["max_capacitance"])
    assert limit < timing.LOADS[-1]
    for group in pin.get_groups("timing"):
        assert index(group, "cell_rise", 2)[-1] == pytest.approx(limit)


# LIMITS

def test_a_slew_one_step_past_the_table_is_refused():
    step = timing.SLEWS[-1] - timing.SLEWS[-2]
    with pytest.raises(CharError, match="max_transition"):
        timing.check_grid((*timing.SLEWS[1:], timing.SLEWS[-1] + step), timing.LOADS, 0.3)
    timing.check_grid(timing.SLEWS, timing.LOADS, 0.3)


def test_a_load_past_max_capacitance_is_refused():
    with pytest.raises(CharError, match="max_capacitance"):
        timing.check_grid(timing.SLEWS, timing.LOADS, 0.2999)
    index = timing.load_index(0.1103)
    assert index[-1] == 0.1103 and index[0] == timing.LOADS[0]
    timing.check_grid(timing.SLEWS, index, 0.1103)
    with pytest.raises(CharError):
        timing.load_index(timing.LOADS[0])


def test_a_table_is_not_read_past_its_index():
    table = timing.Table(timing.SLEWS, timing.load_index(0.11), np.ones((7, 7)))
    assert table.at(timing.SLEWS[-1], 0.11) == 1
    with pytest.raises(CharError):
        table.at(timing.SLEWS[3], 0.1101)
    with pytest.raises(CharError):
        table.at(timing.SLEWS[-1] * 1.001, 0.05)


def test_the_slowest_side_state_is_kept_in_either_order():
    slow = (np.full((7, 7), 0.30), np.full((7, 7), 0.11))
    fast = (np.full((7, 7), 0.20), np.full((7, 7), 0.12))
    fast[0][3, 4] = 0.40
    for tables in ([slow, fast], [fast, slow]):
        delays, slews = timing.slowest(tables)
        assert delays[0, 0] == 0.30 and slews[0, 0] == 0.11
        assert delays[3, 4] == 0.40 and slews[3, 4] == 0.12
    with pytest.raises(CharError):
        timing.slowest([])


def test_the_max_capacitance_search_steps_either_way():
    def slew(load):
        return 0.2 + 12.0 * load

    for start in (0.3, 0.05):
        history = [(start, slew(start))]
        for step in range(1, timing.SEARCH_STEPS + 1):
            load = flow.next_load(history)
            history.append((load, slew(load)))
            if flow.reached(step, history[-1][1]):
                break
        assert flow.reached(step, history[-1][1]) and step < 5
        assert history[-1][0] == pytest.approx((timing.MAX_TRANSITION - 0.2) / 12.0, abs=2e-4)
    assert flow.reached(0, 2.0) and not flow.reached(1, 2.0)
    assert not flow.reached(0, timing.MAX_TRANSITION * 1.001)


def test_fanout_load_leaves_room_for_the_complement_inverter():
    for limit in range(1, 7):
        cell = cells.Cell("x_1", "CPL", [], [], {}, fanout={"limit": limit})
        load = flow.fanout_load(cell)
        assert load == math.floor(7000 / limit) / 1000
        assert limit * load + 1 <= 8 < (limit + 1) * load
    for bad in (0, 7, 10, "3", True):
        with pytest.raises(CharError):
            flow.fanout_load(cells.Cell("x_1", "CPL", [], [], {}, fanout={"limit": bad}))


def test_when_conditions():
    every = [(("B", 0),), (("B", 1),)]
    assert flow.when_text([(("B", 0),)], every) == "!B"
    assert flow.when_text(every, every) == ""
    sides = [(("B", 0), ("CI", 0)), (("B", 1), ("CI", 1))]
    assert flow.when_text(sides, sides + [(("B", 0), ("CI", 1))]) == "(!B&!CI)|(B&CI)"


# ENERGY AND CHARGE SIGNS

def one_point_run():
    cell = cells.Cell("inv_case_1", "static CMOS", ["A"], ["X"], {"X": "!A"})
    run = next(item for item in timing.runs(cell) if item.edge == 1)
    point = timing.Point(0.0186, (("X", 0.001),), 1.0)
    return cell, run, point


def figures(energy_fj, charge_fc=2.0):
    vdd = 1.2
    figures = {"t_x": 0.2e-9, "l_x": 0.18e-9, "u_x": 0.22e-9, "v_x": 0.0, "i_vdd": 0.0,
               "q_vdd": -energy_fj * 1e-15 / vdd,
               "q_a": -charge_fc * 1e-15, "i_a": 0.0}
    return {f"p0.{key}": value for key, value in figures.items()}


def test_a_falling_output_takes_what_vdd_gives():
    cell, run, point = one_point_run()
    found = timing.measured(cell, run, corner("typ"), [point], figures(1.0), "case")
    assert found[0].energy == pytest.approx(1.0e-15, rel=1e-9, abs=0)


def cycle_case(rise_fj, fall_fj, charge_fc=2.4, fall_capacitance_ff=2.0):
    """An inverter's cycle at one point: A at 2 fF both ways, A taking charge_fc on its rise, at 1.2 V."""
    cell = cells.Cell("inv_case_1", "static CMOS", ["A"], ["X"], {"X": "!A"})
    rise, fall = sorted(timing.runs(cell), key=lambda item: -item.edge)
    results = {rise: [timing.Measured({}, {}, {"A": charge_fc * 1e-15}, rise_fj * 1e-15)],
               fall: [timing.Measured({}, {}, {"A": -charge_fc * 1e-15}, fall_fj * 1e-15)]}
    shares = power.output_energy(cell, results, 1.2, {"A": (2e-15, fall_capacitance_ff * 1e-15)}, {}, (0.0186,))
    return [share * 1e15 for share in (shares[rise][0], shares[fall][0])]


def test_each_edge_keeps_what_it_drew():
    assert cycle_case(1.0, 3.0) == pytest.approx([1.0, 3.0], abs=1e-9)


def test_the_pins_misfit_goes_on_the_edge_on_which_it_rises():
    # a pin taking 1 fC less than its capacitance's, or with a fall capacitance 1 fF above it
    assert cycle_case(2.0, 3.0, charge_fc=1.4) == pytest.approx([0.8, 3.0], abs=1e-9)
    assert cycle_case(2.0, 3.0, fall_capacitance_ff=3.0) == pytest.approx([1.28, 3.0], abs=1e-9)
    assert cycle_case(1.0, 3.0, charge_fc=1.4) == pytest.approx([0.0, 2.8], abs=1e-9)


def test_the_complements_misfit_goes_on_the_other_edge():
    cell = cells.Cell("buf_dual_1", "CPL", ["A", "A_N"], ["X"], {"X": "A"})
    rise, fall = sorted(timing.runs(cell), key=lambda item: -item.edge)
    results = {rise: [timing.Measured({}, {}, {"A": 2.4e-15, "A_N": -2.4e-15}, 2e-15)],
               fall: [timing.Measured({}, {}, {"A": -2.4e-15, "A_N": 1.4e-15}, 3e-15)]}
    shares = power.output_energy(cell, results, 1.2, {"A": (2e-15, 2e-15), "A_N": (2e-15, 2e-15)}, {}, (0.0186,))
    assert [shares[rise][0], shares[fall][0]] == pytest.approx([2.0e-15, 1.8e-15], abs=1e-24)


def test_a_negative_edge_goes_to_the_other_edge_in_either_order():
    assert cycle_case(-0.5, 3.0) == pytest.approx([0.0, 2.5], abs=1e-9)
    assert cycle_case(3.0, -0.5) == pytest.approx([2.5, 0.0], abs=1e-9)
    assert cycle_case(-0.5, 0.5001) == pytest.approx([0.0, 0.0001], abs=1e-9)


def test_a_negative_cycle_is_an_error():
    for rise, fall in ((-0.5, 0.4999), (0.4999, -0.5)):
        with pytest.raises(CharError, match="negative"):
            cycle_case(rise, fall)


def test_each_side_state_has_its_own_power_group():
    # A majority gate's A arcs cover two side states each. Taking the larger rise and the larger
    # fall over both would count 20 fJ for a cycle that draws 11 fJ in either state.
    cell = cells.Cell("maj_case_1", "static CMOS", ["A", "B", "C"], ["X"], {"X": "A&B | A&C | B&C"})
    job = SimpleNamespace(cell=cell, runs=timing.runs(cell), pass_fed=set(), sources={})
    drawn = {((("B", 0), ("C", 1)), 1): 1.0, ((("B", 0), ("C", 1)), 0): 10.0,
             ((("B", 1), ("C", 0)), 1): 10.0, ((("B", 1), ("C", 0)), 0): 1.0}
    results = {}
    for run in job.runs:
        charge = {pin: 0.0 for pin in cell.inputs}
        charge.update({pin: 2.4e-15 if level else -2.4e-15 for pin, level in run.moving})
        energy = drawn.get((run.side, run.edge), 5.0) * 1e-15 if run.pin == "A" else 5e-15
        results[run] = [timing.Measured({"X": 1e-10}, {"X": 5e-11}, charge, energy)] * 49
    found = flow.model(job, corner("typ"), {("X", None): (0.3, 1.0)}, results,
                       [({"A": 0, "B": 0, "C": 0}, 1e-9)], 1.0)
    groups = {entry["when"]: entry for entry in found["outputs"]["X"]["power"] if entry["related"] == "A"}
    assert set(groups) == {"!B&C", "B&!C"}
    for entry in groups.values():
        total = np.array(entry["rise_power"]) + np.array(entry["fall_power"])
        assert total == pytest.approx(np.full((7, 7), 0.011), rel=1e-9)


def test_a_cycle_without_its_run_back_is_an_error():
    cell = cells.Cell("inv_case_1", "static CMOS", ["A"], ["X"], {"X": "!A"})
    rise = next(item for item in timing.runs(cell) if item.edge == 1)
    with pytest.raises(CharError, match="runs back"):
        power.output_energy(cell, {rise: [timing.Measured({}, {}, {"A": 2.4e-15}, 1e-15)]}, 1.2,
                            {"A": (2e-15, 2e-15)}, {}, (0.0186,))


def test_a_pin_that_gives_charge_back_on_its_rise_is_an_error():
    cell, run, point = one_point_run()
    found = timing.measured(cell, run, corner("typ"), [point], figures(1.0, charge_fc=-2.0), "case")
    with pytest.raises(CharError, match="takes back"):
        capacitance.first_point_charges(cell, {run: found})


def test_a_pass_fed_pin_energy_that_falls_with_the_slew_is_an_error():
    cell, run, _ = one_point_run()
    points = [timing.Measured({}, {}, {"A": charge}, 1e-15) for charge in (5e-15, 6e-15)]
    energy = power.pin_energy(cell, {run: points}, 1.2, ["A"], (0.0186, 2.5))
    assert energy["A"] == pytest.approx([0.0, 1.2e-15], abs=1e-21)
    points.reverse()
    with pytest.raises(CharError, match="less charge"):
        power.pin_energy(cell, {run: points}, 1.2, ["A"], (0.0186, 2.5))


# GARBLED AND MISSING INPUTS

def test_a_garbled_line_is_an_error():
    assert parse("x\ntrpass p0.t_x 1.5e-10\ntrpass done 1\n") == {"p0.t_x": 1.5e-10}
    for log in ("trpass p0.t_x 1.5e-10x\ntrpass done 1\n", "trpass p0.t_x\ntrpass done 1\n",
                "trpass p0.t_x 1 2\ntrpass done 1\n", "trpass p0.t_x 1.5e-10\n"):
        with pytest.raises(CharError):
            parse(log)


def test_a_failed_measure_is_an_error():
    with pytest.raises(CharError, match="out of interval"):
        parse("Error: measure  t_x  when(WHEN) : out of interval\ntrpass done 1\n")
    with pytest.raises(CharError, match="no figure"):
        timing.measured(*one_point_run()[:2], corner("typ"), [one_point_run()[2]],
                        {key: value for key, value in figures(1.0).items() if key != "p0.u_x"}, "case")


def test_an_output_that_never_switches_fails_char(tmp_path):
    root = project(tmp_path, "stuck_case_1")
    with pytest.raises(CharError):
        flow.characterise(["stuck_case_1"], ["typ"], root, jobs=JOBS, say=lambda line: None)


def test_the_kit_name_nokit_fails():
    with pytest.raises(CharError, match="nokit"):
        Setup(kit="nokit")


def fake_kit(root, spiceinit, models):
    folder = root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (folder / "models").mkdir(parents=True)
    if spiceinit:
        shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder)
    if models:
        (folder / "models" / "cornerMOSlv.lib").write_text("* empty\n")
    return root


def test_a_missing_spiceinit_or_model_file_fails(tmp_path):
    with pytest.raises(CharError, match="spiceinit"):
        Setup(pdk_root=fake_kit(tmp_path / "a", False, True))
    with pytest.raises(CharError, match="cornerMOSlv"):
        Setup(pdk_root=fake_kit(tmp_path / "b", True, False))
    with pytest.raises(CharError, match="no kit"):
        Setup(pdk_root=tmp_path / "c")
    Setup(pdk_root=fake_kit(tmp_path / "d", True, True))


def test_a_missing_or_wrong_netlist_fails(tmp_path):
    root = project(tmp_path, "buf_case_1")
    (root / "build" / "extracted" / "buf_case_1.spice").write_text(
        ".subckt buf_case_1 X A VDD VSS\n.ends\n")
    with pytest.raises(CharError, match="ports"):
        flow.characterise(["buf_case_1"], ["typ"], root, jobs=JOBS, say=lambda line: None)
    (root / "build" / "extracted" / "buf_case_1.spice").unlink()
    with pytest.raises(CharError, match="signoff extract"):
        flow.characterise(["buf_case_1"], ["typ"], root, jobs=JOBS, say=lambda line: None)


def test_a_library_is_not_written_from_a_stale_model(typical, tmp_path):
    root, _, _ = typical
    copy = tmp_path / "copy"
    shutil.copytree(root, copy, ignore=shutil.ignore_patterns("probe", "A_*"))
    flow.write(corner("typ"), copy)
    for source in (copy / "build" / "extracted" / "buf_case_1.spice", copy / "build" / "lef" / "buf_case_1.lef",
                   copy / "cells" / "buf_case_1" / "buf_case_1.toml", copy / "cells" / "buf_case_1" / "buf_case_1.cdl"):
        original = source.read_text()
        source.write_text(original + "\n")
        with pytest.raises(CharError, match=f"older than .*{source.name}"):
            flow.write(corner("typ"), copy)
        source.write_text(original)
    model = json.loads((copy / "build" / "char" / "inv_weak_case_1" / "typ" / "model.json").read_text())
    assert model["corner"] == "typ"
    shutil.rmtree(copy / "build" / "char" / "inv_weak_case_1")
    with pytest.raises(CharError, match="no model"):
        flow.write(corner("typ"), copy)


def test_an_unknown_corner_or_cell_fails(tmp_path):
    root = project(tmp_path, "buf_case_1")
    with pytest.raises(CharError, match="corner"):
        flow.characterise(["buf_case_1"], ["nosuch"], root, say=lambda line: None)
    with pytest.raises(CharError, match="unknown cell"):
        flow.characterise(["nosuch_1"], ["typ"], root, say=lambda line: None)


# ENERGY OF A PASS-FED PIN AGAINST ONE FULL TRANSITION

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def pass_cell(tmp_path_factory):
    """xor2_cpl_1 from its schematic, characterised at typ."""
    root = tmp_path_factory.mktemp("pass")
    name = "xor2_cpl_1"
    (root / "cells" / name).mkdir(parents=True)
    for suffix in ("toml", "cdl"):
        shutil.copy(ROOT / "cells" / name / f"{name}.{suffix}", root / "cells" / name)
    lines = []
    for line in (ROOT / "cells" / name / f"{name}.cdl").read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] == "M":
            line = " ".join(["X" + fields[0], *fields[1:6], *(field for field in fields[6:] if field[:2] in ("w=", "l="))])
        lines.append(line)
    for folder, file, text_ in (("extracted", f"{name}.spice", "\n".join(lines) + "\n"),
                                ("lef", f"{name}.lef", (ROOT / "lef" / f"{name}.lef").read_text())):
        (root / "build" / folder).mkdir(parents=True, exist_ok=True)
        (root / "build" / folder / file).write_text(text_)
    path, = flow.characterise([name], ["typ"], root, jobs=JOBS, say=lambda line: None)
    return root, path


@pytest.mark.parametrize("pin, side, row, column", [("A", (("B", 0),), 3, 2), ("A", (("B", 0),), 3, 0),
                                                    ("B", (("A", 1),), 1, 0), ("B", (("A", 1),), 3, 2)])
def test_pass_fed_energy_against_one_full_cycle(pass_cell, tmp_path, pin, side, row, column):
    # what VDD, the held inputs and the pair's drivers deliver over the cycle against the Liberty's sum
    root, path = pass_cell
    cell = cells.load("xor2_cpl_1", root)
    library = read_cell(path, cell.name)
    supplies = cycle(cell, root / "build" / "extracted" / "xor2_cpl_1.spice", "typ", pin, side,
                     timing.SLEWS[row], output_load(library, cell, column), tmp_path / "cycle")
    entries = stated(library, cell, corner("typ").vdd, pin, side, row, column)
    assert entries.total == pytest.approx(supplies.vdd + supplies.held + supplies.drivers, rel=0.05, abs=0)


class Moves:
    def __init__(self, name, moving):
        self.name, self.moving = name, moving


def test_pass_fed_fall_capacitance_is_the_charge_over_1_30():
    cell = SimpleNamespace(name="x_1", inputs=["A", "B"])
    charges = [("A", 1, 4.66e-15), ("A", 0, -9.27e-15), ("B", 1, 3.08e-15), ("B", 0, -3.08e-15)]
    results = {Moves(f"run{index}", [(pin, level)]): [SimpleNamespace(charge={pin: charge})]
               for index, (pin, level, charge) in enumerate(charges)}
    found = capacitance.capacitances(cell, results, 1.0, pass_fed={"A"})
    assert found["A"] == (pytest.approx(4.66e-15, rel=1e-12, abs=0), pytest.approx(9.27e-15 / 1.30, rel=1e-12, abs=0))
    assert found["B"] == (pytest.approx(3.08e-15, rel=1e-12, abs=0), pytest.approx(3.08e-15, rel=1e-12, abs=0))
    plain = capacitance.capacitances(cell, results, 1.0)
    assert plain["A"][1] == pytest.approx(9.27e-15, rel=1e-12, abs=0)
