import os
import shutil
import stat
from pathlib import Path

import numpy as np
import pytest
from click.testing import CliRunner

from char_project import CASES, project, read_cell, text
from cycle_energy import cycle, output_load, stated
from trpass import cells
from trpass.char import flow, timing
from trpass.char.runner import CharError, Setup, corner, parse, run
from trpass.cli import main
from trpass.netlist import evaluate_function

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
JOBS = min(2, len(os.sched_getaffinity(0)))
VDD = 1.2





# ONE POINT BY HAND

def one_point(function, inputs, pin, edge, side=()):
    cell = cells.Cell("case_1", "static CMOS", inputs, ["X"], {"X": function})
    found = [item for item in timing.runs(cell)
             if item.pin == pin and item.edge == edge and item.side == side]
    return cell, found[0], timing.Point(0.0186, (("X", 0.001),), 1.0)


def figures(cell, run_, vdd_fj):
    """A run's printed figures: VDD gives vdd_fj, a held input nothing, no standing current."""
    level = evaluate_function(cell.function["X"], dict(run_.after))
    found = {"t_x": 0.2e-9, "l_x": 0.18e-9, "u_x": 0.22e-9, "v_x": VDD * level,
             "i_vdd": 0.0, "q_vdd": -vdd_fj * 1e-15 / VDD}
    moving = dict(run_.moving)
    for pin in cell.inputs:
        found[f"q_{pin.lower()}"] = (-2e-15 if moving[pin] else 2e-15) if pin in moving else 0.0
        found[f"i_{pin.lower()}"] = 0.0
    return {f"p0.{key}": value for key, value in found.items()}


# ENERGY

# An edge's entry is what VDD gives in it, less the load's C V2 where VDD charges it.
def test_falling_output_energy_is_what_vdd_gives():
    cell, run_, point = one_point("!A", ["A"], "A", 1)
    found = timing.measured(cell, run_, corner("typ"), [point], figures(cell, run_, 0.5), "case")
    assert found[0].energy == pytest.approx(0.5e-15, rel=1e-6, abs=0)


def test_rising_output_energy_is_vdd_less_the_load():
    cell, run_, point = one_point("!A", ["A"], "A", 0)
    found = timing.measured(cell, run_, corner("typ"), [point], figures(cell, run_, 2.44), "case")
    assert found[0].energy == pytest.approx(2.44e-15 - 1e-15 * VDD ** 2, rel=1e-6, abs=0)


def test_a_held_high_input_counts_and_a_held_low_one_does_not():
    # B gives 3 fC in either state; held low its source delivers no energy, and X rises into 1 fF
    for level, expected in ((1, 0.5 + 3.0 * VDD), (0, 0.5 - 1.0 * VDD ** 2)):
        cell, run_, point = one_point("A^B", ["A", "B"], "A", 1, (("B", level),))
        values = dict(figures(cell, run_, 0.5), **{"p0.q_b": -3e-15})
        found = timing.measured(cell, run_, corner("typ"), [point], values, "case")
        assert found[0].energy == pytest.approx(expected * 1e-15, rel=1e-6, abs=0)


@pytest.fixture(scope="module")
def buffers(tmp_path_factory):
    root = project(tmp_path_factory.mktemp("buffers"), "buf_case_1", "bufc_case_1")
    path, = flow.characterise(["buf_case_1", "bufc_case_1"], ["typ"], root, jobs=JOBS, say=lambda line: None)
    return root, path


def test_input_charge_stays_out_of_output_energy(buffers):
    # bufc_case_1 adds 20 fF on A, which only A's driver charges, and 50 fF on n1, which VDD charges as X falls.
    _, path = buffers
    entries = {}
    for name in ("buf_case_1", "bufc_case_1"):
        group = read_cell(path, name).get_group("pin", "X").get_groups("internal_power")[0]
        entries[name] = {way: np.array(group.get_group(f"{way}_power").get_array("values"), float)[0, 0]
                         for way in ("rise", "fall")}
    inner = 50e-15 * VDD ** 2
    added = {way: (entries["bufc_case_1"][way] - entries["buf_case_1"][way]) * 1e-12 for way in ("rise", "fall")}
    assert added["rise"] == pytest.approx(0.0, abs=0.1 * inner)
    assert added["fall"] == pytest.approx(inner, rel=0.1)


# SIDE STATES WITHOUT AN OUTPUT CHANGE

def test_a_run_that_switches_no_output_makes_no_table_entry():
    # A rising with B low leaves a NAND output high; VDD takes back the gate charge, and no table uses it.
    cell, run_, point = one_point("!(A&B)", ["A", "B"], "A", 1, (("B", 0),))
    assert run_.switching == ()
    timing.measured(cell, run_, corner("typ"), [point], figures(cell, run_, -2.3), "case")


NAND = {
    "toml": 'name = "nand_case_1"\nfamily = "static CMOS"\ninputs = ["A", "B"]\noutputs = ["X"]\n\n'
            '[function]\nX = "!(A&B)"\n',
    "cdl": ".SUBCKT nand_case_1 A B X VDD VSS\n*.PININFO A:I B:I X:O VDD:B VSS:B\n"
           "MN0 X A n1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1\n"
           "MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1\n"
           "MP0 X A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1\n"
           "MP1 X B VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1\n.ENDS\n",
    "spice": "* nand_case_1\n.subckt nand_case_1 A B X VDD VSS\n"
             "X0 X A n1 VSS sg13_lv_nmos w=0.74u l=0.13u\nX1 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"
             "X2 X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\nX3 X B VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n.ends\n",
    "lef": "VERSION 5.7 ;\nMACRO nand_case_1\n  CLASS CORE ;\n  ORIGIN 0 0 ;\n  SIZE 1.44 BY 3.78 ;\n"
           "  SITE CoreSite ;\nEND nand_case_1\nEND LIBRARY\n",
}


@pytest.fixture(scope="module")
def nand(tmp_path_factory):
    root = tmp_path_factory.mktemp("nand")
    name = "nand_case_1"
    (root / "cells" / name).mkdir(parents=True)
    for suffix in ("toml", "cdl"):
        (root / "cells" / name / f"{name}.{suffix}").write_text(NAND[suffix])
    for folder, suffix in (("extracted", "spice"), ("lef", "lef")):
        (root / "build" / folder).mkdir(parents=True)
        (root / "build" / folder / f"{name}.{suffix}").write_text(NAND[suffix])
    path, = flow.characterise([name], ["typ"], root, jobs=JOBS, say=lambda line: None)
    return root, path


def test_a_nand_gate_can_be_characterised(nand):
    # Every two-input gate other than an XOR has side states in which its output stays.
    _, path = nand
    arcs = read_cell(path, "nand_case_1").get_group("pin", "X").get_groups("timing")
    assert {(text(arc["related_pin"]), text(arc["when"])) for arc in arcs} == {("A", "B"), ("B", "A")}


QUIET_CYCLE = ("a cycle in which no output switches has no output entry to hold the pins' misfit, and A's "
               "capacitance is its charge with B high, the larger, so the sum over an A cycle with B low reads high")


@pytest.mark.xfail(strict=True, reason=QUIET_CYCLE)
def test_a_quiet_cycle_of_a_nand_gate_resimulates(nand, tmp_path):
    root, path = nand
    cell = cells.load("nand_case_1", root)
    side, row, column = (("B", 0),), 1, 0
    library = read_cell(path, cell.name)
    supplies = cycle(cell, root / "build" / "extracted" / "nand_case_1.spice", "typ", "A", side,
                     timing.SLEWS[row], output_load(library, cell, column), tmp_path)
    entries = stated(library, cell, VDD, "A", side, row, column)
    assert entries.total == pytest.approx(supplies.vdd + supplies.held + supplies.drivers, rel=0.05, abs=0)


# LOGS AND CACHE

def test_a_figure_that_is_not_a_number_is_refused():
    # nan and inf pass float(), and then the settling and negative energy checks as well.
    for figure in ("nan", "inf", "-inf"):
        with pytest.raises(CharError):
            parse(f"trpass p0.t_x {figure}\ntrpass done 1\n")


def fake_kit(root):
    folder = root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (folder / "models").mkdir(parents=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder)
    (folder / "models" / "cornerMOSlv.lib").write_text("* empty\n")
    return root


DECK = "\n".join([
    "* trpass cache case", ".lib cornerMOSlv.lib mos_tt", '.include "cell.spice"',
    "vvdd vdd 0 1.2", "vvss vss 0 0", "va a 0 0", "xdut a x vdd vss inv_weak_case_1",
    ".control", "set num_threads=1", "op", "let v_x = v(x)", "echo trpass v_x $&v_x",
    "echo trpass done 1", "quit", ".endc", ".end"]) + "\n"


def test_a_cached_run_is_not_reused_with_another_kit(tmp_path):
    # The cache compares the deck, the netlist and the .spiceinit text, which names the kit only as $PDK_ROOT.
    netlist = CASES / "inv_weak_case_1" / "inv_weak_case_1.spice"
    assert run(Setup(), tmp_path / "run", DECK, netlist).values["v_x"] == pytest.approx(VDD)
    other = Setup(pdk_root=fake_kit(tmp_path / "other"))
    with pytest.raises(CharError):
        run(other, tmp_path / "fresh", DECK, netlist)
    with pytest.raises(CharError):
        run(other, tmp_path / "run", DECK, netlist)


def fake_tool(folder, name, lines):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text("#!/bin/sh\n" + "".join(f'echo "{line}"\n' for line in lines))
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return folder


def test_an_ngspice_other_than_45_is_refused(tmp_path, monkeypatch):
    # Nothing reads the version, so any program called ngspice that prints the figures is taken.
    tools = fake_tool(tmp_path / "bin", "ngspice",
                      ["** ngspice-44 : Circuit level simulation program", "trpass v_x 1.2", "trpass done 1",
                       "ngspice-44 done"])
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    netlist = CASES / "inv_weak_case_1" / "inv_weak_case_1.spice"
    with pytest.raises(CharError):
        run(Setup(), tmp_path / "run", DECK, netlist)


def test_missing_ngspice_fails_with_a_message(tmp_path):
    # char does not look for ngspice as the other commands look for their tools, so Python's traceback is all.
    root = project(tmp_path / "project", "buf_case_1")
    empty = tmp_path / "empty"
    empty.mkdir()
    result = CliRunner().invoke(main, ["--root", str(root), "char", "buf_case_1", "--corner", "typ"],
                                env={"PATH": str(empty)})
    assert result.exit_code != 0
    assert "ngspice" in result.output


def test_a_library_is_not_written_with_an_old_area(buffers, tmp_path):
    # write() checks a model against its netlist only, so a LEF changed since leaves the old area in Liberty.
    root, _ = buffers
    copy = tmp_path / "copy"
    shutil.copytree(root, copy)
    lef = copy / "build" / "lef" / "buf_case_1.lef"
    lef.write_text(lef.read_text().replace("SIZE 1.44 BY 3.78", "SIZE 2.88 BY 3.78"))
    try:
        path = flow.write(corner("typ"), copy)
    except CharError:
        return
    assert float(read_cell(path, "buf_case_1")["area"]) == pytest.approx(2.88 * 3.78)


# MAX_CAPACITANCE SEARCH

def test_the_search_finds_a_steep_output():
    # At 200 ns/pF a 0.1 fF step moves the slew by 20 ps, more than the 12.5 ps window, so no step lands.
    def slew(load):
        return 0.21 + 200.0 * load

    history = [(timing.LOADS[-1], slew(timing.LOADS[-1]))]
    for step in range(1, timing.SEARCH_STEPS + 1):
        load = flow.next_load(history)
        history.append((load, slew(load)))
        if flow.reached(step, history[-1][1]):
            break
    assert flow.reached(step, history[-1][1])
    assert history[-1][0] == pytest.approx((timing.MAX_TRANSITION - 0.21) / 200.0, rel=0.01)
