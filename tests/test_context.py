import importlib.util
import math
import re
import tomllib
from pathlib import Path

import pytest

from trpass import ROOT, cells, spice
from trpass.char import runner

CASES = Path(__file__).parent / "cases" / "context"
BENCH = ROOT / "benches" / "context" / "run.py"

_spec = importlib.util.spec_from_file_location("context_bench", BENCH)
run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run)

VDD = 1.08
LOG = CASES / "chain_b_a1_slow.txt"                 # ngspice, chain, B switching with A = 1
REPORT = CASES / "chain_b_a1_slow_sta.txt"          # OpenSTA on the same net, no derate
KIT_SLOW = spice.kit_file("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_slow_1p08V_125C.lib")
LIBRARY = ROOT / "lib" / "trpass_slow_1p08V_125C.lib"
DERATE = ROOT / "lib" / "trpass_derate_slow_1p08V_125C.sdc"
PS = 1e-12


@pytest.fixture(scope="module")
def case(cell):
    return next(found for found in run.cell_cases(cell, ["chain"], ["B"]) if found.side == (("A", 1),))


def schematic_bench(cell):
    """A bench that writes decks from the schematic and runs nothing."""
    bench = run.Bench("slow", [], VDD, KIT_SLOW, LIBRARY, Path("unused"), identity="test")
    bench.netlists[cell.name] = cell.schematic
    return bench


@pytest.fixture(scope="module")
def probes(cell, case):
    return run.deck(schematic_bench(cell), cell, case)[1]


def fake_arc(case, spice_delay, latest, confirmed=None, index=0, output="X"):
    paths = [(case.pin, 40 * PS, latest - 40 * PS)]
    timing = run.Timing(paths, latest)
    arc = run.Arc(case, index, output, 1, spice_delay, {case.pin: 40 * PS, case.complement: 90 * PS},
                  False, timing)
    if confirmed is not None:
        arc.confirmed = run.Timing([(case.pin, 40 * PS, confirmed - 40 * PS)], confirmed)
    return arc


# BOUND

def test_error_just_past_the_bound_fails():
    assert not run.within(run.error(100 * PS, 89.99 * PS))
    assert run.within(run.error(100 * PS, 90.01 * PS))


def test_slower_sta_is_not_bounded():
    assert run.within(run.error(100 * PS, 180 * PS))


def test_error_is_negative_where_sta_is_faster():
    assert run.percent(run.error(229.9 * PS, 190.8 * PS)) == "-17.0"


def test_error_of_no_delay_fails():
    with pytest.raises(run.ContextError):
        run.error(0.0, 100 * PS)


# WORST

def test_summary_worst_in_either_order(case):
    faster = fake_arc(case, 100 * PS, 88 * PS, confirmed=97 * PS)
    slower = fake_arc(case, 100 * PS, 105 * PS, confirmed=115 * PS, output="X_N")
    rows = [run.summary_rows({("xor2_cpl_1", "slow"): (arcs, 1.10)})
            for arcs in ([faster, slower], [slower, faster])]
    assert rows[0] == rows[1] == [["xor2_cpl_1", "slow", "B", "-12.0", "+5.0", "1.10", "-3.0", "+15.0"]]


def test_worst_path_in_either_order():
    paths = [("B", 40 * PS, 100 * PS), ("B_N", 90 * PS, 60 * PS)]
    for order in (paths, paths[::-1]):
        timing = run.Timing(order, 150 * PS)
        assert timing.worst[0] == "B_N"
        assert timing.derated(1.5) == pytest.approx(190 * PS)


def test_derated_takes_the_latest_path_in_either_order():
    paths = [(40 * PS, 100 * PS), (90 * PS, 60 * PS)]
    assert run.derated(paths, 1.0) == run.derated(paths[::-1], 1.0) == pytest.approx(150 * PS)
    assert run.derated(paths, 2.0) == run.derated(paths[::-1], 2.0) == pytest.approx(240 * PS)


# OPENSTA REPORT

def read(cell, case, text):
    starts, _ = run.stimulus(cell, case)
    through, latest = run.read_report(text, case, starts)
    return run.timings(case, starts, through, latest)


def test_sta_report(cell, case):
    found = read(cell, case, REPORT.read_text())
    assert set(found) == {(0, "X"), (0, "X_N"), (1, "X"), (1, "X_N")}
    timing = found[(1, "X")]
    assert timing.latest == pytest.approx(186.831024 * PS)
    assert timing.worst[0] == "B_N"
    assert timing.arrival("B") == pytest.approx(44.115406 * PS)
    assert timing.arrival("B_N") == pytest.approx(87.303635 * PS)


@pytest.mark.parametrize("change", [
    ("latest b_in rise x rise 186.831024\n", ""),
    ("through b_in fall x fall B_N 93.614159 306.303711\n", ""),
    ("186.831024", "186.83.1024"),
    ("186.831024", "nan"),
    (" time 1ps\n", ""),
    (" time 1ps\n", " time 1ns\n"),
    ("latest b_in rise x rise 186.831024", "latest b_in rise x rise none"),
    ("latest b_in rise x rise 186.831024", "latest b_in rise x rise 190.0"),
    ("latest b_in rise x rise 186.831024\n",
     "latest b_in rise x rise 186.831024\nlatest b_in rise x rise 186.831024\n"),
    (" distance 1um\n", " distance 1um\nWarning: net.v line 3, module sg13g2_inv_2 not found.\n"),
])
def test_garbled_sta_report_fails(cell, case, change):
    text = REPORT.read_text()
    assert change[0] in text
    with pytest.raises(run.sta.StaError):
        read(cell, case, text.replace(change[0], change[1], 1))


def test_missing_sta_report_fails(cell, case):
    with pytest.raises(run.sta.StaError):
        read(cell, case, "")


# NGSPICE LOG

def test_log(case, probes):
    edges = run.read_log(LOG.read_text(), case, probes, VDD)
    assert edges[1].outputs["X"] == pytest.approx(226.44 * PS)
    assert edges[1].pins["B_N"] == pytest.approx(82.31 * PS)
    assert edges[0].outputs["X_N"] == pytest.approx(197.883 * PS)
    assert edges[0].glitches == edges[1].glitches == []


@pytest.mark.parametrize("change", [
    ("tout_x_last_1       =   2.33644e-09\n", ""),
    ("v_x1_n_x_1          =  1.353737e-06\n", ""),
    ("2.33644e-09", "2.33.644e-09"),
    ("tout_x_last_1       =   2.33644e-09",
     "Error: measure  tout_x_last_1  when(WHEN) : out of interval"),
    ("\nngspice-45 done", ""),
    ("Initial Transient Solution", "Error: unknown subckt: x1 a a_n\nInitial Transient Solution"),
    ("vdd_1               =  1.080000e+00", "vdd_1               =  1.200000e+00"),
])
def test_garbled_log_fails(case, probes, change):
    text = LOG.read_text()
    assert change[0] in text
    with pytest.raises(run.ContextError):
        run.read_log(text.replace(change[0], change[1], 1), case, probes, VDD)


def test_missing_log_fails(case, probes):
    with pytest.raises(run.ContextError):
        run.read_log("", case, probes, VDD)


@pytest.mark.parametrize("level,settled", [(0.0107, True), (0.0109, False)])
def test_node_just_past_one_percent_fails(case, probes, level, settled):
    text = LOG.read_text().replace("v_x1_n_x_1          =  1.353737e-06",
                                   f"v_x1_n_x_1          =  {level:e}")
    if settled:
        run.read_log(text, case, probes, VDD)
    else:
        with pytest.raises(run.ContextError, match="x1.n_x"):
            run.read_log(text, case, probes, VDD)


def test_glitch_is_marked(case, probes):
    text = LOG.read_text().replace("tout_x_1_1          =   2.33644e-09",
                                   "tout_x_1_1          =   2.30000e-09")
    edges = run.read_log(text, case, probes, VDD)
    assert edges[1].glitches == ["X"]
    assert edges[1].outputs["X"] == pytest.approx(226.44 * PS)


def test_every_net_and_driven_inner_node_is_probed(probes):
    assert {probe.net for probe in probes} == {
        "a", "a_in", "a_n", "b", "b_in", "b_n", "x", "x_n", "l_x0", "l_x1", "l_x_n0", "l_x_n1",
        "x1.n_x", "x1.n_xn"}


def test_missing_netlist_fails(cell, case, tmp_path):
    bench = schematic_bench(cell)
    bench.netlists[cell.name] = tmp_path / "none.spice"
    with pytest.raises(run.NetlistError):
        run.deck(bench, cell, case)


# NETLIST

def spice_instances(lines, orders):
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("X"):
            pins = dict(zip(orders[fields[-1]], fields[1:-1]))
            found[fields[0]] = (fields[-1], {pin: net for pin, net in pins.items()
                                             if pin not in ("VDD", "VSS")})
    return found


@pytest.mark.parametrize("arrangement", ["chain", "pair"])
def test_deck_is_the_sta_net(cell, arrangement):
    case = run.cell_cases(cell, [arrangement], ["A"])[0]
    files, _ = run.deck(schematic_bench(cell), cell, case)
    orders = {cell.name: cell.ports, run.DRIVER: ["Y", "A", "VDD", "VSS"]}
    verilog = {name: (kind, pins) for kind, name, pins in
               run.instances(run.sta.verilog(cell, 1, arrangement))[0]}
    assert spice_instances(files["context.sp"], orders) == verilog


def test_pair_arrangement_ramps_both_rails_and_holds_the_other_pair(cell):
    case = next(found for found in run.cell_cases(cell, ["pair"], ["A"]) if found.side == (("B", 1),))
    lines = run.deck(schematic_bench(cell), cell, case)[0]["context.sp"]
    sources = {line.split()[1]: line for line in lines if line.startswith("V") and "_in " in line}
    assert sources["a_in"].startswith("VA_IN a_in 0 pwl(0 {vdd} 1e-10 {vdd} 1.2e-10 0 ")
    assert sources["a_n_in"].startswith("VA_N_IN a_n_in 0 pwl(0 0 1e-10 0 1.2e-10 {vdd} ")
    assert sources["b_in"] == "VB_IN b_in 0 dc 0"
    assert sources["b_n_in"] == "VB_N_IN b_n_in 0 dc {vdd}"


def test_single_rail_cell_runs_once():
    cell = cells.load("xor2_cmos_1")
    assert run.arrangements(cell) == ("single",)
    assert len(run.cell_cases(cell)) == 4 * len(run.LOADS)
    assert len(run.cell_cases(cell, loads=(2,))) == 4


# DERATE

def arc_needing(factor, stage=100 * PS, arrival=50 * PS):
    """An arc that just meets the bound at the given factor."""
    spice_delay = (arrival + factor * stage) / (1 + run.BOUND)
    return spice_delay, [(arrival, stage)]


def test_factor_in_either_order():
    arcs = [arc_needing(1.065), arc_needing(1.025)]
    assert run.choose_factor(arcs) == run.choose_factor(arcs[::-1]) == 1.07


def test_factor_one_step_short_fails():
    spice_delay, paths = arc_needing(1.065)
    assert run.choose_factor([(spice_delay, paths)]) == 1.07
    assert not run.within(run.error(spice_delay, run.derated(paths, 1.06)))


def test_arc_needing_no_derate_leaves_the_factor():
    within = (100 * PS, [(20 * PS, 85 * PS)])
    assert run.choose_factor([within, arc_needing(1.115)]) == run.choose_factor([arc_needing(1.115)]) == 1.12
    assert run.choose_factor([within]) == 1.0


def test_factor_out_of_reach_fails():
    with pytest.raises(run.ContextError):
        run.choose_factor([(200 * PS, [(150 * PS, 0.0)])])


def test_derate_file_format():
    text = run.derate_text("trpass_slow_1p08V_125C", {"xor2_cpl_1": 1.1, "xor2_cmos_1": 1.0,
                                                      "fa_cpl_1": 1.234})
    assert text == (
        "# generated by `make context` (benches/context/run.py); do not edit\n"
        "set_timing_derate -late -cell_delay 1.23 [get_lib_cells trpass_slow_1p08V_125C/fa_cpl_1]\n"
        "set_timing_derate -late -cell_delay 1.10 [get_lib_cells trpass_slow_1p08V_125C/xor2_cpl_1]\n")


def test_cell_within_the_bound_has_no_line(tmp_path):
    text = run.derate_text("trpass_typ_1p20V_25C", {"xor2_cmos_1": 1.0})
    assert text.splitlines() == [run.DERATE_HEADER]
    path = tmp_path / "derate.sdc"
    path.write_text(text)
    assert run.derate_in(path, "trpass_typ_1p20V_25C", "xor2_cmos_1") == 1.0


@pytest.mark.parametrize("text", [
    "set_timing_derate -late -cell_delay 1.10 [get_lib_cells trpass_slow_1p08V_125C/xor2_cpl_1]\n",
    "# header\nset_timing_derate -late -cell_delay 1.1 [get_lib_cells trpass_slow_1p08V_125C/xor2_cpl_1]\n",
    "# header\nset_timing_derate -early -cell_delay 1.10 [get_lib_cells trpass_slow_1p08V_125C/xor2_cpl_1]\n",
    "# header\nset_timing_derate -late -cell_delay 1.10 [get_lib_cells trpass_typ_1p20V_25C/xor2_cpl_1]\n",
])
def test_garbled_derate_file_fails(tmp_path, text):
    path = tmp_path / "derate.sdc"
    path.write_text(text)
    with pytest.raises(run.ContextError):
        run.derate_in(path, "trpass_slow_1p08V_125C", "xor2_cpl_1")


def test_confirm_refuses_a_moved_driver_and_a_wrong_scale(case):
    def fresh():
        arc = fake_arc(case, 100 * PS, 88 * PS)
        arc.timing = run.Timing([("B", 40 * PS, 48 * PS), ("B_N", 90 * PS, -2 * PS)], 88 * PS)
        return arc

    good = run.Timing([("B", 40 * PS, 52.8 * PS), ("B_N", 90 * PS, -2.2 * PS)], 92.8 * PS)
    run.confirm([fresh()], {(0, "X"): good}, 1.10)
    moved = run.Timing([("B", 41 * PS, 52.8 * PS), ("B_N", 90 * PS, -2.2 * PS)], 93.8 * PS)
    with pytest.raises(run.ContextError, match="moved"):
        run.confirm([fresh()], {(0, "X"): moved}, 1.10)
    with pytest.raises(run.ContextError, match="not"):
        run.confirm([fresh()], {(0, "X"): good}, 1.20)


# SECOND CALCULATION OF ONE STAGE

def kit_table(name):
    """A table of sg13g2_inv_1 from the kit's slow Liberty: slew index, load index, rows (ns, pF)."""
    text = KIT_SLOW.read_text()
    cell = text[text.index("cell (sg13g2_inv_1)"):text.index("cell (sg13g2_inv_16)")]
    block = cell[cell.index(f"{name} ("):]
    block = block[:block.index("}")]
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]+)"', block)]
    return rows[0], rows[1], rows[2:]


def bilinear(table, slew, load):
    slews, loads, rows = table
    i = next(index for index in range(len(slews) - 1) if slews[index] <= slew <= slews[index + 1])
    j = next(index for index in range(len(loads) - 1) if loads[index] <= load <= loads[index + 1])
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def test_inv_1_stage_against_the_kit_liberty(tmp_path):
    ramp, load = 100 * PS, 10e-15
    lines = ["inv_1 stage into a capacitor", ".include corner.spice", ".include cells.spice",
             runner.OPTIONS, "VDD vdd 0 {vdd}", run.source("VIN", "in", 1, True, ramp),
             "XINV out in vdd 0 sg13g2_inv_1", f"CLOAD out 0 {load:g}"]
    for index, (window, edge) in enumerate(zip(run.windows(), ("rise", "fall"))):
        lines.append(run.crossing(f"tin_{index}", "in", "fall" if edge == "rise" else "rise", window, 1))
        lines.append(run.crossing(f"tout_{index}", "out", edge, window, 1))
        for share in (20, 80):
            lines.append(f".meas tran t{share}_{index} when v(out)={{{share / 100}*vdd}} {edge}=1 "
                         f"from={window.start:.6g} to={window.end:.6g}")
    lines += [f".tran {run.STEP:.6g} {run.windows()[1].end:.6g} 0 {run.STEP:.6g}",
              ".control", "set num_threads=1", "run", "quit", ".endc", ".end"]
    values = spice.run_deck(tmp_path, "stage.sp", {"stage.sp": lines,
                                                   "corner.spice": spice.corner_lines("slow"),
                                                   "cells.spice": run.driver_subckt()})
    slew, load_pf = run.sta.SLEW_SPAN * ramp * 1e9, load * 1e12
    delays = [(values[f"tout_{index}"] - values[f"tin_{index}"]) * 1e9 for index in (0, 1)]
    slews = [abs(values[f"t80_{index}"] - values[f"t20_{index}"]) * 1e9 for index in (0, 1)]
    liberty = [bilinear(kit_table(name), slew, load_pf) for name in ("cell_rise", "cell_fall")]
    transitions = [bilinear(kit_table(name), slew, load_pf)
                   for name in ("rise_transition", "fall_transition")]

    for measured, expected in zip(delays, liberty):
        assert measured == pytest.approx(expected, rel=0.15)

    # inv_1's delays are too even to tell the edges apart, its transitions are not
    assert transitions[0] / transitions[1] > 1.15
    assert (slews[0] / slews[1]) == pytest.approx(transitions[0] / transitions[1], rel=0.15)


# THE CASE

@pytest.fixture(scope="module")
def chain_b_slow(tmp_path_factory):
    """Every arc of the case, timed without the derate and with it."""
    case = tomllib.loads((CASES / "xor2_cpl_1_chain_slow_b.toml").read_text())
    netlist = ROOT / "build" / "extracted" / f"{case['cell']}.spice"
    if not netlist.is_file():
        pytest.fail(f"no extracted netlist {netlist}; `make extracted` writes it")
    if not DERATE.is_file():
        pytest.fail(f"no derate file {DERATE}; `make context` writes it")
    cell = cells.load(case["cell"])
    bench = run.corner_bench(case["corner"], LIBRARY.parent, tmp_path_factory.mktemp("context"),
                             fresh=True)
    bench.netlists[cell.name] = netlist
    items = [(bench, cell, found) for found in
             run.cell_cases(cell, [case["arrangement"]], [case["pair"]])]
    arcs = run.measure(items, 2)
    factor = run.derate_in(DERATE, bench.library_name, cell.name)
    run.confirm_all(items, arcs, [(DERATE, factor)] * len(items), 2)
    found = [arc for case_list in arcs for arc in case_list]
    assert len(found) == 8 * len(run.LOADS)
    return found


def test_chain_b_slow_within_the_bound_with_the_derate(chain_b_slow):
    past = [f"{arc.case.name} {arc.output}: {run.percent(arc.derated_error)} %"
            for arc in chain_b_slow if not run.within(arc.derated_error)]
    assert not past


@pytest.mark.xfail(strict=True, reason="STA with our Liberty alone is up to 17.5 % faster than "
                   "ngspice on these arcs, because a B edge draws the inner node's charge through "
                   "the pass device from A's driver, which the Liberty holds ideal "
                   "(miss:context_without_derate on the pending list)")
def test_chain_b_slow_within_the_bound_without_a_derate(chain_b_slow):
    past = [f"{arc.case.name} {arc.output}: {run.percent(arc.error)} %"
            for arc in chain_b_slow if not run.within(arc.error)]
    assert not past


# TWO CORNERS IN ONE SESSION

def two_corner_arrival(tmp_path, derate):
    """OpenSTA's arrival from B to X of one xor2_cpl_1 at each corner of a typ and slow session."""
    kit = {corner: spice.kit_file("libs.ref", "sg13g2_stdcell", "lib", f"sg13g2_stdcell_{name}.lib")
           for corner, name in (("typ", "typ_1p20V_25C"), ("slow", "slow_1p08V_125C"))}
    ours = {"typ": ROOT / "lib" / "trpass_typ_1p20V_25C.lib", "slow": LIBRARY}
    lines = ["define_corners typ slow"]
    for corner in ("typ", "slow"):
        lines += [f"read_liberty -corner {corner} {{{kit[corner]}}}",
                  f"read_liberty -corner {corner} {{{ours[corner]}}}"]
    lines += ["read_verilog fanout.v", "link_design fanout_net",
              "set_input_transition 50 [all_inputs]"]
    if derate:
        lines.append(f"source {{{derate}}}")
    lines += ["foreach corner {typ slow} {",
              "  set path [lindex [find_timing_paths -unconstrained -from [get_ports b] "
              "-to [get_ports x] -corner $corner -path_delay max] 0]",
              '  puts "arrival $corner [get_property [lindex [get_property $path points] end] arrival]"',
              "}"]
    netlist = ("module fanout_net (a, a_n, b, b_n, x);\n  input a, a_n, b, b_n;\n  output x;\n"
               "  xor2_cpl_1 X1 (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .X(x), .X_N(x_n));\nendmodule\n")
    text = run.sta.run_sta(tmp_path / ("none" if derate is None else derate.stem), "\n".join(lines) + "\n",
                           netlist)
    found = dict(re.findall(r"^arrival (typ|slow) ([-+0-9.eE]+)$", text, re.MULTILINE))
    assert set(found) == {"typ", "slow"}, text
    return {corner: float(value) for corner, value in found.items()}


# OpenSTA 3.1.0 binds each instance to the first corner's library cell, so a derate named
# for the slow library's cell matches nothing, and one named for the typ library's cell
# applies at both corners.
@pytest.mark.xfail(strict=True, reason="in one OpenSTA session with both corners the slow derate file "
                   "matches no instance and moves nothing, with no warning "
                   "(miss:derate_two_corner_session on the pending list)")
def test_slow_derate_in_a_two_corner_session(tmp_path):
    plain = two_corner_arrival(tmp_path, None)
    derated = two_corner_arrival(tmp_path, DERATE)
    assert derated["slow"] > plain["slow"] * 1.05


def test_typ_derate_in_a_two_corner_session_moves_both_corners(tmp_path):
    plain = two_corner_arrival(tmp_path, None)
    derated = two_corner_arrival(tmp_path, ROOT / "lib" / "trpass_derate_typ_1p20V_25C.sdc")
    assert derated["typ"] > plain["typ"] * 1.05
    assert derated["slow"] > plain["slow"] * 1.05


# SUMMARY AND DERATE FILE

@pytest.mark.parametrize("value, fastest, slowest", [
    (-0.1004, "-10.1", "-10.0"),
    (-0.0970, "-9.7", "-9.7"),
    (-0.097000001, "-9.8", "-9.7"),
    (0.0971, "+9.7", "+9.8"),
])
def test_summary_rounds_toward_the_worse_side(value, fastest, slowest):
    assert run.percent_toward(value, math.floor) == fastest
    assert run.percent_toward(value, math.ceil) == slowest


def test_arc_just_past_the_bound_reads_past_in_the_summary():
    assert not run.within(-0.1004)
    assert float(run.percent_toward(-0.1004, math.floor)) < run.BOUND * 100


@pytest.mark.parametrize("lines, message", [
    (["set_timing_derate -late -cell_delay 1.19 [get_lib_cells trpass_slow_1p08V_125C/xor2_cpl_1]",
      "set_timing_derate -late -cell_delay 1.01 [get_lib_cells trpass_slow_1p08V_125C/xor2_cpl_1]"],
     "derated twice"),
    (["set_timing_derate -late -cell_delay 1.19 [get_lib_cells trpass_typ_1p20V_25C/xor2_cpl_1]"],
     "not trpass_slow_1p08V_125C"),
    (["set_timing_derate -late -cell_delay 1.2 [get_lib_cells trpass_slow_1p08V_125C/xor2_cpl_1]"],
     "an unexpected line"),
])
def test_derate_file_naming_a_cell_twice_or_another_library_fails(tmp_path, lines, message):
    path = tmp_path / "derate.sdc"
    path.write_text("\n".join([run.DERATE_HEADER, *lines]) + "\n")
    with pytest.raises(run.ContextError, match=message):
        run.derate_in(path, "trpass_slow_1p08V_125C", "xor2_cpl_1")


def test_derate_of_another_cell_leaves_this_one_at_one(tmp_path):
    path = tmp_path / "derate.sdc"
    path.write_text(run.DERATE_HEADER + "\nset_timing_derate -late -cell_delay 1.19 "
                    "[get_lib_cells trpass_slow_1p08V_125C/xor2_cmos_1]\n")
    assert run.derate_in(path, "trpass_slow_1p08V_125C", "xor2_cpl_1") == 1.0
    assert run.derate_in(path, "trpass_slow_1p08V_125C", "xor2_cmos_1") == 1.19


# TWO CELLS ON THE SAME DRIVERS

# The derate is fitted with one cell on each driver. xor2_cpl_1 allows two pass-fed pins on
# one driver, and where both cells also take the same B edge, each draws its inner node's
# charge from A's driver at once.
@pytest.mark.xfail(strict=True, reason="two xor2_cpl_1 on the same A, A_N, B and B_N drivers leave "
                   "STA about 23 % faster than ngspice on the B arcs at slow with the committed derate "
                   "(miss:derate_shared_drivers on the pending list)")
def test_committed_derate_holds_with_two_cells_on_the_same_drivers(tmp_path, monkeypatch):
    netlist = ROOT / "build" / "extracted" / "xor2_cpl_1.spice"
    if not netlist.is_file():
        pytest.fail(f"no extracted netlist {netlist}; `make extracted` writes it")
    plain = run.sta.verilog
    monkeypatch.setattr(run.sta, "verilog", lambda cell, count, mode, written=None, loads=2:
                        plain(cell, 2, mode, written, loads))
    cell = cells.load("xor2_cpl_1")
    bench = run.corner_bench("slow", LIBRARY.parent, tmp_path, fresh=True)
    bench.netlists[cell.name] = netlist
    items = [(bench, cell, case) for case in run.cell_cases(cell, pins=["B"], loads=(2,))]
    arcs = run.measure(items, 2)
    factor = run.derate_in(DERATE, bench.library_name, cell.name)
    run.confirm_all(items, arcs, [(DERATE, factor)] * len(items), 2)
    past = [f"{arc.case.name} {arc.output}: {run.percent(arc.derated_error)} %"
            for found in arcs for arc in found if not run.within(arc.derated_error)]
    assert not past
