import dataclasses
import importlib.util
import itertools
import re
from pathlib import Path

import pytest

from trpass import ROOT, cells, spice
from trpass.cells import Cell
from trpass.char import flow
from trpass.netlist import Network

CASES = Path(__file__).parent / "cases" / "fanout_sta"
LIBRARY = CASES / "xor2_cpl_1_slow.lib"
BENCH = ROOT / "benches" / "write_margin" / "run.py"

_spec = importlib.util.spec_from_file_location("write_margin_bench_sta", BENCH)
run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run)
sta = run.sta

KIT_SLOW = spice.kit_file(*run.KIT_LIB.split("/"))


@pytest.fixture(scope="module")
def fights(cell, network):
    return {fight.case.name: fight for fight in run.fanout_fights(cell, network)}


def library_with(tmp_path, old, new, count=None):
    text = LIBRARY.read_text()
    assert old in text
    path = tmp_path / "changed.lib"
    path.write_text(text.replace(old, new) if count is None else text.replace(old, new, count))
    return path


# NETLIST

def verilog_instances(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+) (\w+) \((.*)\);$", line)
        if match and match.group(1) != "module":
            found[match.group(2)] = (match.group(1), dict(re.findall(r"\.(\w+)\((\w+)\)",
                                                                     match.group(3))))
    return found


def deck_instances(lines, cell, network):
    """Instance, subcircuit and pin-to-net map of every X line of the bench's deck, supplies left out."""
    ports = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_inv_1_off": ["Y", "A", "VDD", "VSS"],
             cell.name: network.ports}
    found = {}
    for line in lines:
        if not line.startswith("X"):
            continue
        fields = [field for field in line.split() if "=" not in field]
        subckt = fields[-1]
        nets = dict(zip(ports[subckt], fields[1:-1]))
        found[fields[0]] = (subckt.replace("_off", ""),
                            {pin: net for pin, net in nets.items() if pin not in ("VDD", "VSS")})
    return found


@pytest.mark.parametrize("mode", ["chain", "pair"])
@pytest.mark.parametrize("count", [1, 3])
def test_netlist_is_the_bench_net(cell, network, fights, mode, count):
    fight = fights["afall_b1"]
    deck = run.dut_lines(cell, network, mode, fight, copies=count - 1, copy_offsets={})
    assert verilog_instances(sta.verilog(cell, count, mode)) == deck_instances(deck, cell, network)


@pytest.mark.parametrize("mode,inputs", [("chain", "a_in, b_in"),
                                         ("pair", "a_in, a_n_in, b_in, b_n_in")])
def test_netlist_ports(cell, mode, inputs):
    text = sta.verilog(cell, 3, mode)
    assert text.splitlines()[:3] == [f"module fanout_net ({inputs}, x, x_n);", f"  input {inputs};",
                                     "  output x, x_n;"]
    instances = verilog_instances(text)
    assert sum(kind == "xor2_cpl_1" for kind, pins in instances.values()) == 3
    assert sum(kind == "sg13g2_inv_1" for kind, pins in instances.values()) == 4 + 3 * 4
    assert [pins["A"] for kind, pins in instances.values() if kind == "xor2_cpl_1"] == ["a"] * 3


def test_netlist_of_another_arrangement_fails(cell):
    with pytest.raises(ValueError, match="no STA netlist for the 'ring'"):
        sta.verilog(cell, 2, "ring")
    with pytest.raises(ValueError, match="needs the written pin"):
        sta.verilog(cell, 2, "cell")
    with pytest.raises(ValueError, match="no input pair with C"):
        sta.verilog(cell, 2, "cell", "C")
    with pytest.raises(ValueError, match="fan-out of 0"):
        sta.verilog(cell, 0, "chain")


# CELL'S OWN OUTPUT AS THE DRIVER

def driving(cell, fight):
    pin = fight.case.pin
    return run.driving_cell(cell, fight.case.start[pin], fight.case.end[pin])


def cell_deck(cell, network, fight, count):
    return run.dut_lines(cell, network, "cell", fight, copies=count - 1, copy_offsets={},
                         driver_pin=driving(cell, fight).pin)


@pytest.mark.parametrize("name", ["afall_b1", "arise_b1"])
@pytest.mark.parametrize("count", [1, 3])
def test_cell_netlist_is_the_bench_net(cell, network, fights, name, count):
    deck = deck_instances(cell_deck(cell, network, fights[name], count), cell, network)
    assert verilog_instances(sta.verilog(cell, count, "cell", "A")) == deck
    assert deck["XDRV"] == ("xor2_cpl_1", {"A": "drv_a", "A_N": "drv_a_n", "B": "drv_b",
                                           "B_N": "drv_b_n", "X": "a", "X_N": "a_n"})
    assert [instance for instance in deck if instance.startswith(("XLDRV", "XDA"))] == []


def test_cell_netlist_ports(cell):
    text = sta.verilog(cell, 2, "cell", "A")
    assert text.splitlines()[:3] == ["module fanout_net (b_in, drv_a_in, drv_b_in, x, x_n);",
                                     "  input b_in, drv_a_in, drv_b_in;", "  output x, x_n;"]


def test_bench_times_the_cell_driver_from_its_inverter_input(cell, network, fights):
    deck = cell_deck(cell, network, fights["afall_b1"], 2)
    assert ".meas tran tdrv when v(drv_a_in)={vdd/2} cross=1 td={tedge}" in deck
    assert "XDDRV_A drv_a drv_a_in vdd 0 sg13g2_inv_1_off dn={dn_drv_a} dp={dp_drv_a}" in deck


# A made-up cell with a third output Y beside the pair X, X_N that drives the written pair.
def third_output_cell():
    made = Cell(name="xor2y_cpl_1", family="CPL", inputs=["A", "A_N", "B", "B_N"],
                outputs=["X", "X_N", "Y"],
                function={"X": "A ^ B", "X_N": "!(A ^ B)", "Y": "!(A ^ B)"})
    return made, Network.from_cell(made, CASES / "xor2y_cpl_1.cdl")


@pytest.mark.parametrize("count", [1, 2])
def test_cell_netlist_with_a_third_output(count):
    made, network = third_output_cell()
    fight = next(fight for fight in run.fanout_fights(made, network)
                 if fight.case.name == "afall_b1")
    deck = deck_instances(cell_deck(made, network, fight, count), made, network)
    assert verilog_instances(sta.verilog(made, count, "cell", "A")) == deck
    assert deck["XDRV"][1]["Y"] == "drv_y"
    assert deck["X1"][1]["Y"] == "y"
    assert {name: pins["A"] for name, (kind, pins) in deck.items()
            if name.startswith("XLDRV")} == {"XLDRVY0": "drv_y", "XLDRVY1": "drv_y"}


# EDGES

# The driver of a true rail inverts its ideal ramp, and in the pair arrangement the
# complement's ramp moves as the true pin does (run.py, ramp and driver_lines).
@pytest.mark.parametrize("name,mode,starts,ends,held", [
    ("afall_b1", "chain", [("a_in", "rise")], [("x", "rise"), ("x_n", "fall")], {"b_in": 0}),
    ("afall_b1", "pair", [("a_in", "rise"), ("a_n_in", "fall")], [("x", "rise"), ("x_n", "fall")],
     {"b_in": 0, "b_n_in": 1}),
    ("arise_b1", "chain", [("a_in", "fall")], [("x", "fall"), ("x_n", "rise")], {"b_in": 0}),
    ("arise_b1", "pair", [("a_in", "fall"), ("a_n_in", "rise")], [("x", "fall"), ("x_n", "rise")],
     {"b_in": 0, "b_n_in": 1}),
])
def test_stimulus(cell, fights, name, mode, starts, ends, held):
    assert sta.stimulus(cell, fights[name], mode) == (starts, ends, held)


# The driving copy makes X of X1's A: A falling comes from the copy's A rising with B high.
@pytest.mark.parametrize("name,starts,ends", [
    ("afall_b1", [("drv_a_in", "fall")], [("x", "rise"), ("x_n", "fall")]),
    ("arise_b1", [("drv_a_in", "rise")], [("x", "fall"), ("x_n", "rise")]),
])
def test_stimulus_of_cell_driver(cell, fights, name, starts, ends):
    fight = fights[name]
    assert sta.stimulus(cell, fight, "cell", driving(cell, fight)) == (
        starts, ends, {"b_in": 0, "drv_b_in": 0})


def test_stimulus_of_cell_driver_needs_its_transition(cell, fights):
    with pytest.raises(ValueError, match="needs the driving copy's transition"):
        sta.stimulus(cell, fights["afall_b1"], "cell")


def test_held_ports_of_cell_driver_match_bench_levels(cell, fights):
    for fight in fights.values():
        driver = driving(cell, fight)
        params = dict(line[len(".param "):].split("=") for line in run.case_lines(
            cell, fight.case.start, fight.case.end, driver_case=(driver.start, driver.end)))
        starts, ends, held = sta.stimulus(cell, fight, "cell", driver)
        assert held == {"b_in": 1 - int(float(params["b0"])),
                        "drv_b_in": 1 - int(float(params["drv_b0"]))}
        assert (params["b0"], params["drv_b0"]) == (params["b1"], params["drv_b1"])
        assert starts == [("drv_a_in", sta.edge(1 - int(float(params["drv_a0"])),
                                                1 - int(float(params["drv_a1"]))))]


def test_held_ports_match_bench_levels(cell, fights):
    fight = fights["afall_b1"]
    params = dict(line[len(".param "):].split("=") for line in
                  run.case_lines(cell, fight.case.start, fight.case.end))
    starts, ends, held = sta.stimulus(cell, fight, "pair")
    assert held == {"b_in": 1 - int(float(params["b0"])), "b_n_in": int(float(params["b0"]))}
    assert params["b0"] == params["b1"]


# READER

STARTS = [("a_in", "rise"), ("a_n_in", "fall")]
ENDS = [("x", "rise"), ("x_n", "fall")]
UNITS = [" time 1ps", " capacitance 1fF", " resistance 1kohm", " voltage 1v", " current 1uA",
         " power 1pW", " distance 1um"]
PATHS = ["path a_in rise x rise 348.052032", "path a_in rise x_n fall 306.245148",
         "path a_n_in fall x rise 250.5", "path a_n_in fall x_n fall 1.25e2"]


def report(*, units=UNITS, paths=PATHS, extra=()):
    return "\n".join([*units, *paths, *extra]) + "\n"


def test_reader():
    found = sta.read_report(report(), STARTS, ENDS)
    assert found == {("a_in", "rise", "x", "rise"): pytest.approx(348.052032e-12, rel=1e-12),
                     ("a_in", "rise", "x_n", "fall"): pytest.approx(306.245148e-12, rel=1e-12),
                     ("a_n_in", "fall", "x", "rise"): pytest.approx(250.5e-12, rel=1e-12),
                     ("a_n_in", "fall", "x_n", "fall"): pytest.approx(125e-12, rel=1e-12)}


@pytest.mark.parametrize("text,message", [
    (report(extra=["Warning 198: fanout.v line 9, module xor2_cpl_1 not found. Creating black box "
                   "for X1."]), "unexpected line: Warning 198"),
    (report(extra=["Error: cannot read file nolib.lib."]), "unexpected line: Error"),
    (report(paths=PATHS[:3]), r"no delay from a_n_in \(fall\) to x_n \(fall\)"),
    (report(paths=PATHS[:3] + ["path a_n_in fall x_n fall none"]), "no timing path"),
    (report(paths=PATHS[:3] + ["path a_n_in fall x_n fall 1.2.5"]), "unexpected line"),
    (report(paths=PATHS[:3] + ["path a_n_in fall x_n fall"]), "unexpected line"),
    (report(paths=PATHS[:3] + ["path a_n_in fall x_n fall 125 ps"]), "unexpected line"),
    (report(paths=PATHS + ["path a_in rise x rise 348.052032"]), "twice"),
    (report(paths=PATHS + ["path b_in rise x rise 10"]), "not asked for"),
    (report(units=UNITS[1:]), "time unit is not reported"),
    (report(units=[" time 1ns", *UNITS[1:]]), "time unit is 1ns"),
    ("", "time unit is not reported"),
])
def test_garbled_report_fails(text, message):
    with pytest.raises(sta.StaError, match=message):
        sta.read_report(text, STARTS, ENDS)


# BOUND

@pytest.mark.parametrize("transistor,ok", [(1.0999, True), (1.1001, False), (0.9001, True),
                                           (0.8999, False), (1.0, True)])
def test_ten_percent_either_way(transistor, ok):
    assert sta.within(transistor * 400e-12, 400e-12) is ok


def test_error_against_sta():
    assert sta.error(440e-12, 400e-12) == pytest.approx(0.10, rel=1e-9, abs=0)
    assert sta.error(360e-12, 400e-12) == pytest.approx(-0.10, rel=1e-9, abs=0)
    with pytest.raises(sta.StaError, match="not a positive one"):
        sta.error(100e-12, 0.0)


# OPENSTA AGAINST A HAND CALCULATION

def bilinear(slew, load, slews, loads, values):
    """Linear in the slew and in the load between the two bracketing rows and columns."""
    (s0, s1), (c0, c1), ((v00, v01), (v10, v11)) = slews, loads, values
    assert s0 <= slew <= s1 and c0 <= load <= c1
    ts, tc = (slew - s0) / (s1 - s0), (load - c0) / (c1 - c0)
    return (v00 * (1 - ts) * (1 - tc) + v01 * (1 - ts) * tc + v10 * ts * (1 - tc)
            + v11 * ts * tc)


# sg13g2_inv_1 in the kit's slow library, rows 0.0186 and 0.0966 ns, columns 1 and 23.4 fF
INV_SLEWS, INV_LOADS = (0.0186, 0.0966), (0.001, 0.0234)
INV_CELL_FALL = ((0.0276288, 0.112744), (0.0547406, 0.162222))
INV_FALL_TRANSITION = ((0.0148732, 0.124282), (0.0315549, 0.131575))
INV_CELL_RISE = ((0.028213, 0.128115), (0.05553, 0.172195))
INV_RISE_TRANSITION = ((0.0179093, 0.15624), (0.0350609, 0.15931))
INV_A_RISE_MAX, INV_A_FALL_MAX = 0.00303269, 0.00297076   # ends of its capacitance ranges

# xor2_cpl_1 in the case library with B high, rows 0.02 and 0.2 ns, columns 1 and 10 fF
CASE_SLEWS, CASE_LOADS = (0.02, 0.2), (0.001, 0.01)
A_TO_X_RISE = ((0.1, 0.16), (0.2, 0.26))
A_N_TO_X_RISE = ((0.12, 0.18), (0.22, 0.28))
CASE_PIN_RISE, CASE_PIN_FALL = 0.0042, 0.0038


def test_delay_against_hand_calculation(cell, fights, tmp_path):
    """Chain arrangement, two cells, A falling with B high, to X rising.

    A falls, so each pin on it takes its fall capacitance, and the rising A_N and X
    take their rise capacitance. OpenSTA takes the upper end of a capacitance range.
    """
    load_a = 2 * CASE_PIN_FALL + INV_A_FALL_MAX
    to_a = bilinear(0.06, load_a, INV_SLEWS, INV_LOADS, INV_CELL_FALL)
    slew_a = bilinear(0.06, load_a, INV_SLEWS, INV_LOADS, INV_FALL_TRANSITION)
    load_x = 2 * INV_A_RISE_MAX
    through_a = to_a + bilinear(slew_a, load_x, CASE_SLEWS, CASE_LOADS, A_TO_X_RISE)

    load_a_n = 2 * CASE_PIN_RISE
    to_a_n = to_a + bilinear(slew_a, load_a_n, INV_SLEWS, INV_LOADS, INV_CELL_RISE)
    slew_a_n = bilinear(slew_a, load_a_n, INV_SLEWS, INV_LOADS, INV_RISE_TRANSITION)
    through_a_n = to_a_n + bilinear(slew_a_n, load_x, CASE_SLEWS, CASE_LOADS, A_N_TO_X_RISE)

    latest, outputs = sta.delay(cell, fights["afall_b1"], 2, "chain", [KIT_SLOW, LIBRARY],
                                tmp_path, run.TRAMP)
    assert through_a_n > through_a
    assert outputs["x"] == pytest.approx(through_a_n * 1e-9, rel=1e-4)
    assert latest == max(outputs.values())
    assert "set_input_transition 60 " in (tmp_path / "fanout.tcl").read_text()


@pytest.mark.parametrize("mode", ["chain", "pair"])
@pytest.mark.parametrize("name", ["afall_b1", "arise_b1"])
def test_delay_grows_with_count(cell, fights, tmp_path, mode, name):
    delays = [sta.delay(cell, fights[name], count, mode, [KIT_SLOW, LIBRARY], tmp_path / str(count),
                        run.TRAMP)[0] for count in (1, 2, 3)]
    assert 0 < delays[0] < delays[1] < delays[2]


# The cell arrangement at one cell, A of X1 falling: the driving copy's A rises with B high.
# Columns 1 and 10 fF of the case library's rows 0.02, 0.2 and 2 ns, for B high
CASE_ROWS = (0.02, 0.2, 2.0)
CELL_A_X_RISE = ((0.1, 0.16), (0.2, 0.26), (0.9, 0.96))
CELL_A_N_X_RISE = ((0.12, 0.18), (0.22, 0.28), (0.92, 0.98))
CELL_A_X_FALL = ((0.08, 0.12), (0.18, 0.22), (0.8, 0.84))
CELL_A_N_X_FALL = ((0.09, 0.13), (0.19, 0.23), (0.81, 0.85))
CELL_RISE_TRANSITION = ((0.05, 0.1), (0.1, 0.15), (0.5, 0.55))
CELL_FALL_TRANSITION = ((0.04, 0.08), (0.08, 0.12), (0.4, 0.45))
LOW_B_TRANSITION = ((0.5, 0.6), (0.6, 0.7), (1.0, 1.1))     # every arc of B low, both edges


def case_lookup(slew, load, values):
    upper = 1 if slew <= CASE_ROWS[1] else 2
    return bilinear(slew, load, CASE_ROWS[upper - 1:upper + 1], CASE_LOADS,
                    values[upper - 1:upper + 1])


def cell_driver_by_hand(low_b_slews):
    """Arrivals at X (rising) and X_N (falling) of X1, in ns.

    The driving copy's A and A_N move one after the other, so each output of the copy
    arrives by the later of its two arcs. Its output slew is the worst of its arcs, and
    with low_b_slews also of the arcs for B low, fed by the opposite edges of A and A_N.
    """
    ramp = 0.06
    to_a = bilinear(ramp, CASE_PIN_RISE + INV_A_RISE_MAX, INV_SLEWS, INV_LOADS, INV_CELL_RISE)
    slew_a = bilinear(ramp, CASE_PIN_RISE + INV_A_RISE_MAX, INV_SLEWS, INV_LOADS,
                      INV_RISE_TRANSITION)
    slew_a_other = bilinear(ramp, CASE_PIN_FALL + INV_A_FALL_MAX, INV_SLEWS, INV_LOADS,
                            INV_FALL_TRANSITION)
    to_a_n = to_a + bilinear(slew_a, CASE_PIN_FALL, INV_SLEWS, INV_LOADS, INV_CELL_FALL)
    slew_a_n = bilinear(slew_a, CASE_PIN_FALL, INV_SLEWS, INV_LOADS, INV_FALL_TRANSITION)
    slew_a_n_other = bilinear(slew_a_other, CASE_PIN_RISE, INV_SLEWS, INV_LOADS,
                              INV_RISE_TRANSITION)

    # the copy's X falls onto X1's A, its X_N rises onto X1's A_N
    to_x1_a = max(to_a + case_lookup(slew_a, CASE_PIN_FALL, CELL_A_X_FALL),
                  to_a_n + case_lookup(slew_a_n, CASE_PIN_FALL, CELL_A_N_X_FALL))
    to_x1_a_n = max(to_a + case_lookup(slew_a, CASE_PIN_RISE, CELL_A_X_RISE),
                    to_a_n + case_lookup(slew_a_n, CASE_PIN_RISE, CELL_A_N_X_RISE))

    def slew(load, table):
        found = [case_lookup(slew_a, load, table), case_lookup(slew_a_n, load, table)]
        if low_b_slews:
            found += [case_lookup(slew_a_other, load, LOW_B_TRANSITION),
                      case_lookup(slew_a_n_other, load, LOW_B_TRANSITION)]
        return max(found)

    slew_x1_a, slew_x1_a_n = slew(CASE_PIN_FALL, CELL_FALL_TRANSITION), slew(CASE_PIN_RISE,
                                                                            CELL_RISE_TRANSITION)
    load_x, load_x_n = 2 * INV_A_RISE_MAX, 2 * INV_A_FALL_MAX
    x = max(to_x1_a + case_lookup(slew_x1_a, load_x, CELL_A_X_RISE),
            to_x1_a_n + case_lookup(slew_x1_a_n, load_x, CELL_A_N_X_RISE))
    x_n = max(to_x1_a + case_lookup(slew_x1_a, load_x_n, CELL_A_X_FALL),
              to_x1_a_n + case_lookup(slew_x1_a_n, load_x_n, CELL_A_N_X_FALL))
    return x, x_n


def cell_driver_delay(cell, fights, tmp_path, library=LIBRARY, count=1, name="afall_b1"):
    fight = fights[name]
    return sta.delay(cell, fight, count, "cell", [KIT_SLOW, library], tmp_path, run.TRAMP,
                     driving(cell, fight))


# OpenSTA 3.1.0 takes the slew at the copy's outputs as the worst of all its arcs, the arcs
# that case analysis disables by their when condition included. In the case library these
# are the slow arcs of B low, so they set X1's input slew here.
def test_cell_driver_delay_against_hand_calculation(cell, fights, tmp_path):
    x, x_n = cell_driver_by_hand(low_b_slews=True)
    latest, outputs = cell_driver_delay(cell, fights, tmp_path)
    assert outputs["x"] == pytest.approx(x * 1e-9, rel=1e-4)
    assert outputs["x_n"] == pytest.approx(x_n * 1e-9, rel=1e-4)
    assert latest == outputs["x"]
    assert "set_input_transition 60 [get_ports {drv_a_in}]" in (tmp_path / "fanout.tcl").read_text()


@pytest.mark.xfail(strict=True, reason="OpenSTA 3.1.0 merges the slew of arcs disabled by their "
                                       "when condition into the slew at the driving copy's outputs")
def test_cell_driver_slew_only_from_enabled_arcs(cell, fights, tmp_path):
    x, x_n = cell_driver_by_hand(low_b_slews=False)
    latest, outputs = cell_driver_delay(cell, fights, tmp_path)
    assert outputs["x"] == pytest.approx(x * 1e-9, rel=1e-4)


def without_low_b_arcs(text, name):
    """The library with the timing groups for B low of one cell taken out."""
    start = text.index(f"cell ({name})")
    last = group_end(text, start)
    kept, position = [text[:start]], start
    while True:
        found = text.find("timing () {", position)
        if found < 0 or found > last:
            break
        end = group_end(text, found)
        kept.append(text[position:found])
        if 'when : "!B";' not in text[found:end]:
            kept.append(text[found:end])
        position = end
    kept.append(text[position:])
    return "".join(kept)


def group_end(text, start):
    depth = 0
    for index in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return index + 1
    raise ValueError("unbalanced group")


# The merged slew moves nothing in our own library, whose arcs for B low are as quick as
# those for B high. This guards the figures of the cell driver against a library in which
# they are not.
@pytest.mark.parametrize("name", ["afall_b1", "arise_b1"])
def test_arcs_of_b_low_move_no_delay_in_our_library(cell, fights, tmp_path, name):
    ours = ROOT / "lib" / "trpass_slow_1p08V_125C.lib"
    text = ours.read_text()
    stripped = tmp_path / "high_b.lib"
    stripped.write_text(without_low_b_arcs(text, "xor2_cpl_1"))
    assert stripped.read_text().count("timing () {") < text.count("timing () {")
    both = cell_driver_delay(cell, fights, tmp_path / "ours", ours, 2, name)[1]
    high = cell_driver_delay(cell, fights, tmp_path / "high", stripped, 2, name)[1]
    assert both.keys() == high.keys() == {"x", "x_n"}
    assert all(abs(both[end] - high[end]) < 0.1e-12 for end in both)


# FAILURES OF THE STA RUN

def test_missing_library_fails(cell, fights, tmp_path):
    with pytest.raises(sta.StaError, match="no library"):
        sta.delay(cell, fights["afall_b1"], 1, "chain", [KIT_SLOW, tmp_path / "nolib.lib"],
                  tmp_path, run.TRAMP)


def test_unreadable_library_fails(cell, fights, tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("library (empty) {\n")
    with pytest.raises(sta.StaError, match="exited with status"):
        sta.delay(cell, fights["afall_b1"], 1, "chain", [KIT_SLOW, path], tmp_path, run.TRAMP)


def test_cell_absent_from_library_fails(cell, fights, tmp_path):
    path = library_with(tmp_path, "cell (xor2_cpl_1)", "cell (xor2_cpl_2)")
    with pytest.raises(sta.StaError, match="module xor2_cpl_1 not found"):
        sta.delay(cell, fights["afall_b1"], 1, "chain", [KIT_SLOW, path], tmp_path, run.TRAMP)


def test_kit_library_left_out_fails(cell, fights, tmp_path):
    with pytest.raises(sta.StaError, match="sg13g2_inv_1 not found"):
        sta.delay(cell, fights["afall_b1"], 1, "chain", [LIBRARY], tmp_path, run.TRAMP)


def test_missing_arc_fails(cell, fights, tmp_path):
    path = library_with(tmp_path, 'related_pin : "A";', 'related_pin : "B";')
    path.write_text(path.read_text().replace('related_pin : "A_N";', 'related_pin : "B_N";'))
    with pytest.raises(sta.StaError, match="no timing path from a_in"):
        sta.delay(cell, fights["afall_b1"], 1, "chain", [KIT_SLOW, path], tmp_path, run.TRAMP)


def test_missing_pin_fails(cell, fights, tmp_path):
    path = library_with(tmp_path, "pin (A_N)", "pin (AN)")
    path.write_text(path.read_text().replace('related_pin : "A_N";', 'related_pin : "AN";'))
    with pytest.raises(sta.StaError, match="unexpected line"):
        sta.delay(cell, fights["afall_b1"], 1, "chain", [KIT_SLOW, path], tmp_path, run.TRAMP)


def test_missing_tool_fails(cell, fights, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sta.StaError, match="not on PATH"):
        sta.delay(cell, fights["afall_b1"], 1, "chain", [KIT_SLOW, LIBRARY], tmp_path, run.TRAMP)


def test_missing_arc_of_cell_driver_fails(cell, fights, tmp_path):
    text = LIBRARY.read_text()
    split = text.index("pin (X_N)")
    tail = text[split:].replace('related_pin : "A";', 'related_pin : "B";')
    path = tmp_path / "no_x_n.lib"
    path.write_text(text[:split] + tail.replace('related_pin : "A_N";', 'related_pin : "B_N";'))
    with pytest.raises(sta.StaError, match=r"no timing path from drv_a_in \(fall\) to x_n \(fall\)"):
        cell_driver_delay(cell, fights, tmp_path, path)


def fake_sta(tmp_path, lines):
    """An sta on PATH that prints the given report whatever it is asked."""
    folder = tmp_path / "bin"
    folder.mkdir()
    tool = folder / "sta"
    tool.write_text("#!/bin/sh\ncat <<'END'\n" + "\n".join(lines) + "\nEND\n")
    tool.chmod(0o755)
    return folder


CELL_PATHS = ["path drv_a_in fall x rise 670.354126", "path drv_a_in fall x_n fall 612.87738"]


@pytest.mark.parametrize("paths,message", [
    (CELL_PATHS, None),
    ([CELL_PATHS[0], "path drv_a_in fall x_n fall 612.87738 ps"], "unexpected line"),
    ([CELL_PATHS[0], "Warning: fanout.tcl line 7, port 'a_in' not found.", CELL_PATHS[1]],
     "unexpected line: Warning"),
    (CELL_PATHS[:1], r"no delay from drv_a_in \(fall\) to x_n \(fall\)"),
    ([*CELL_PATHS, "path a_in rise x_n fall 612.87738"], "not asked for"),
    ([*CELL_PATHS, "path drv_a_in rise x_n fall 612.87738"], "not asked for"),
])
def test_garbled_report_of_cell_driver_fails(cell, fights, tmp_path, monkeypatch, paths, message):
    monkeypatch.setenv("PATH", f"{fake_sta(tmp_path, [*UNITS, *paths])}:/usr/bin:/bin")
    if message is None:
        assert cell_driver_delay(cell, fights, tmp_path / "run")[0] == pytest.approx(670.354126e-12,
                                                                                     rel=1e-9)
        return
    with pytest.raises(sta.StaError, match=message):
        cell_driver_delay(cell, fights, tmp_path / "run")


@pytest.mark.parametrize("old,new,message", [
    ("nom_voltage : 1.08;", "nom_voltage : 1.2;", "nom_voltage is 1.2, the corner's is 1.08"),
    ("nom_temperature : 125;", "nom_temperature : 25;", "nom_temperature is 25"),
    ("nom_voltage : 1.08;", "", "no nom_voltage"),
])
def test_library_of_another_corner_fails(tmp_path, old, new, message):
    sta.check_corner(LIBRARY, 1.08, 125)
    with pytest.raises(sta.StaError, match=message):
        sta.check_corner(library_with(tmp_path, old, new), 1.08, 125)


# MAX FANOUT IN OPENSTA

def fanout_load(count):
    return flow.fanout_load(cells.Cell("x_1", "CPL", [], [], {}, fanout={"limit": count}))


NETS = {
    "chain": ("XD/Y", "  sg13g2_inv_1 XD (.A(a_in), .Y(a));\n  sg13g2_inv_1 XC (.A(a), .Y(a_n));\n", "A"),
    "pair": ("XD/Y", "  sg13g2_inv_1 XD (.A(a_in), .Y(a));\n", "A_N"),
    "carry": ("XDRV/X", "  xor2_cpl_1 XDRV (.A(a_in), .A_N(a_in_n), .B(b), .B_N(b_n), .X(a), .X_N(x_drv_n));\n", "A"),
}


def max_fanout_check(tmp_path, count, pins, net="pair"):
    """OpenSTA's max_fanout row of the driver of one net holding `pins` pass-fed pins.

    chain: an inv_1 drives A of every cell and the inv_1 that makes A_N; pair: an inv_1
    drives A_N alone; carry: X of another xor2_cpl_1 drives A, and our library's
    default_max_fanout is the limit.
    """
    path = library_with(tmp_path, "fanout_load : 2.666;", f"fanout_load : {fanout_load(count):.3f};")
    driver, head, pin = NETS[net]
    other = "A_N" if pin == "A" else "A"
    loads = "".join(f"  xor2_cpl_1 X{index} (.{pin}(a), .{other}(o{index}), .B(b), .B_N(b_n), "
                    f".X(x{index}), .X_N(x_n{index}));\n" for index in range(pins))
    netlist = f"module fanout_net (a_in, a_in_n, b, b_n);\n  input a_in, a_in_n, b, b_n;\n{head}{loads}endmodule\n"
    script = (f"read_liberty {{{KIT_SLOW}}}\nread_liberty {{{path}}}\nread_verilog fanout.v\n"
              "link_design fanout_net\nreport_check_types -max_fanout\n")
    text = sta.run_sta(tmp_path / f"fanout_{net}_{pins}", script, netlist)
    rows = [line for line in text.splitlines() if line.startswith(driver)]
    assert len(rows) == 1, text
    match = re.match(rf"^{re.escape(driver)}\s+8\s+\d+\s+\S*\s+\((MET|VIOLATED)\)$", rows[0])
    assert match, rows[0]
    return match.group(1)


def found_limit():
    return run.stated_limit(cells.load("xor2_cpl_1"))


@pytest.mark.parametrize("net", NETS)
@pytest.mark.parametrize("count", range(1, 7))
def test_max_fanout_of_pass_fed_pins(tmp_path, count, net):
    assert max_fanout_check(tmp_path, count, count, net) == "MET"
    assert max_fanout_check(tmp_path, count, count + 1, net) == "VIOLATED"


def test_stated_limit_is_within_the_rule():
    assert 1 <= found_limit() <= flow.FANOUT_RULE_LIMIT


# The case library's pins carry 2.666, which would flag three pins and the complement
# inverter; the substitution above must have taken effect.
def test_max_fanout_reads_the_substituted_load(tmp_path):
    assert max_fanout_check(tmp_path, 2, 3, "chain") == "VIOLATED"
    assert max_fanout_check(tmp_path, 3, 3, "chain") == "MET"


# SEARCH AGAINST STA

SEARCH_ODD = {"first": ("afall_b1", "chain"), "last": ("arise_b1", "pair")}


def sta_of(count):
    return 200e-12 + 20e-12 * count


def canned_delay(cell, fight, count, mode, libraries, folder, ramp, driver=None):
    if (mode == "cell") != (driver is not None):
        raise ValueError(f"{mode} arrangement with driver {driver}")
    return sta_of(count), {"x": sta_of(count)}


class CannedBench(run.Bench):
    """Every write flips in time; the output time is STA's times one plus `error(...)`."""

    error = staticmethod(lambda corner, name, mode, count: 0.05)
    flips = staticmethod(lambda corner, name, mode, count: True)
    calls = []

    def switching_level(self, corner, node):
        return 0.545

    def write(self, corner, fight, mode, copies=0, copy_mode="load"):
        count = copies + 1
        self.calls.append((corner, count))
        if not self.flips(corner, fight.case.name, mode, count):
            return {"peak": 0.9, "flipped": False}
        to_output = sta_of(count) * (1 + self.error(corner, fight.case.name, mode, count))
        return {"peak": 0.0, "flipped": True, "from_edge": 100e-12, "delay": 50e-12,
                "restore": 200e-12, "to_output": to_output}


@pytest.fixture
def canned_search(monkeypatch, tmp_path):
    """run.py's main on the fan-out part against a canned bench and a canned STA."""

    def call(error=None, flips=None, stated=3, extra=()):
        bench_class = type("ThisBench", (CannedBench,), {"calls": []})
        if error:
            bench_class.error = staticmethod(error)
        if flips:
            bench_class.flips = staticmethod(flips)
        monkeypatch.setattr(run, "Bench", bench_class)
        monkeypatch.setattr(run.sta, "delay", canned_delay)
        load = cells.load
        monkeypatch.setattr(run.cells, "load", lambda name, root=ROOT: dataclasses.replace(
            load(name, root), fanout={"limit": stated, "basis": "delay against STA"}))
        status = run.main(["fanout", "--cell", "xor2_cpl_1", "--runs", str(tmp_path / "runs"),
                           "--jobs", "2", "--fanout-cap", "8", "--against-sta", str(LIBRARY),
                           *extra])
        text = (tmp_path / "runs" / "xor2_cpl_1" / "report_fanout.md").read_text()
        return status, text, bench_class.calls

    return call


def search_line(found, stated):
    return (f"whose delay at slow is within 10 % of STA's: {found}, "
            f"stated in the cell's description: {stated}\n")


def odd_error(odd, limit, past):
    def error(corner, name, mode, count):
        return past if (name, mode) == odd and count > limit else 0.05
    return error


@pytest.mark.parametrize("past", [0.1001, -0.1001])
@pytest.mark.parametrize("odd", SEARCH_ODD.values(), ids=SEARCH_ODD.keys())
@pytest.mark.parametrize("limit", [1, 3, 5, 7])
def test_search_takes_every_write(canned_search, odd, limit, past):
    status, text, calls = canned_search(odd_error(odd, limit, past), stated=min(limit, 3))
    assert status == 0
    assert search_line(limit, min(limit, 3)) in text
    assert "compared with STA at the slow corner only" in text


@pytest.mark.parametrize("odd", SEARCH_ODD.values(), ids=SEARCH_ODD.keys())
def test_search_just_inside_reaches_cap(canned_search, odd):
    status, text, calls = canned_search(odd_error(odd, 0, 0.0999))
    assert status == 0
    assert search_line("8 (cap reached)", 3) in text


def test_search_below_stated_limit_fails(canned_search):
    status, text, calls = canned_search(odd_error(SEARCH_ODD["last"], 2, 0.2), stated=3)
    assert status == 1
    assert search_line(2, 3) in text


@pytest.mark.parametrize("corner", ["cold", "sf_cold"])
@pytest.mark.parametrize("odd", SEARCH_ODD.values(), ids=SEARCH_ODD.keys())
def test_search_keeps_flip_at_every_corner(canned_search, odd, corner):
    def flips(at, name, mode, count):
        return not ((at, name, mode) == (corner, *odd) and count > 4)

    status, text, calls = canned_search(flips=flips)
    assert search_line(4, 3) in text


def test_search_failing_sta_costs_no_other_corner(cell, network, tmp_path, monkeypatch):
    bench_class = type("ThisBench", (CannedBench,), {"calls": []})
    bench_class.error = staticmethod(odd_error(SEARCH_ODD["last"], 1, 0.5))
    monkeypatch.setattr(run.sta, "delay", canned_delay)
    bench = bench_class(cell, network, tmp_path, jobs=2)
    assert not run.fanout_by_delay(bench, run.CORNERS, 2, run.DRIVER_MODES, "load", 1e-9, LIBRARY)
    assert bench.calls == [("slow", 2)] * 4
    assert run.fanout_by_delay(bench, run.CORNERS, 1, run.DRIVER_MODES, "load", 1e-9, LIBRARY)
    assert sorted(set(bench.calls[4:])) == sorted((corner, 1) for corner in run.CORNERS)


def test_search_table(canned_search):
    status, text, calls = canned_search(odd_error(SEARCH_ODD["last"], 3, -0.25))
    rows = {tuple(line.split(" | ")[:3]): line for line in text.splitlines()
            if line.startswith("| 4 | ")}
    assert rows[("| 4", "pair", "arise_b1")] == "| 4 | pair | arise_b1 | 280 | 210 | -25.0 % | NO |"
    assert rows[("| 4", "chain", "afall_b1")] == "| 4 | chain | afall_b1 | 280 | 294 | +5.0 % | yes |"


def test_search_no_flip_at_slow_is_outside(canned_search):
    status, text, calls = canned_search(flips=lambda at, name, mode, count: at != "slow" or count < 3)
    assert search_line(2, 3) in text
    assert "| 3 | chain | afall_b1 | 260 | - | - | NO |" in text


def test_search_needs_slow(canned_search, capsys):
    with pytest.raises(SystemExit):
        canned_search(extra=["--corner", "cold"])
    assert "not among the corners" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["afall_b1", "arise_b1"])
@pytest.mark.parametrize("past", [0.1001, -0.1001])
def test_search_with_cell_driver(canned_search, name, past):
    status, text, calls = canned_search(odd_error((name, "cell"), 2, past),
                                        extra=["--fanout-driver", "cell"])
    assert status == 1
    assert search_line(2, 3) in text
    assert f"| 3 | cell | {name} | 260 | {260 * (1 + past):.0f} | {past * 100:+.1f} % | NO |" in text
    assert "| 2 | cell | afall_b1 | 240 | 252 | +5.0 % | yes |" in text
    assert "| 2 | chain |" not in text and "| 2 | pair |" not in text


def test_search_without_library_fails(tmp_path, capsys):
    with pytest.raises(SystemExit):
        run.main(["fanout", "--cell", "xor2_cpl_1", "--runs", str(tmp_path),
                  "--against-sta", str(tmp_path / "nolib.lib")])
    assert "no library" in capsys.readouterr().err


def test_search_with_typ_library_fails(tmp_path):
    path = library_with(tmp_path, "nom_voltage : 1.08;", "nom_voltage : 1.2;")
    with pytest.raises(sta.StaError, match="nom_voltage is 1.2"):
        run.main(["fanout", "--cell", "xor2_cpl_1", "--runs", str(tmp_path),
                  "--against-sta", str(path)])


# One real search step on the canned bench: OpenSTA and the case library, no ngspice.
def test_comparison_with_real_sta(cell, network, tmp_path, monkeypatch):
    bench = type("ThisBench", (CannedBench,), {"calls": []})(cell, network, tmp_path, jobs=2)
    rows = run.against_sta(bench, 2, run.DRIVER_MODES, "load", LIBRARY)
    assert [(row.fight.case.name, row.mode) for row in rows] == list(
        itertools.product(["afall_b1", "arise_b1"], run.DRIVER_MODES))
    assert rows[0].sta_delay == pytest.approx(348.052e-12, rel=1e-5)
    assert all(row.transistor == pytest.approx(sta_of(2) * 1.05, rel=1e-9, abs=0) for row in rows)
    assert (tmp_path / "slow" / "sta_afall_b1_n_x_chain_n2" / "sta.log").is_file()


def test_comparison_of_cell_driver_with_real_sta(cell, network, fights, tmp_path):
    bench = type("ThisBench", (CannedBench,), {"calls": []})(cell, network, tmp_path, jobs=2)
    rows = run.against_sta(bench, 1, ("cell",), "load", LIBRARY)
    assert [(row.fight.case.name, row.mode) for row in rows] == [("afall_b1", "cell"),
                                                                 ("arise_b1", "cell")]
    x, x_n = cell_driver_by_hand(low_b_slews=True)
    assert rows[0].sta_delay == pytest.approx(max(x, x_n) * 1e-9, rel=1e-4)
    assert "drv_a_in rise" in (tmp_path / "slow" / "sta_arise_b1_n_xn_cell_n1" / "sta.log").read_text()
