import dataclasses
import importlib.util
import itertools
import re
from pathlib import Path

import pytest

from trpass import ROOT, cells, spice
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
def cell():
    return cells.load("xor2_cpl_1")


@pytest.fixture(scope="module")
def network(cell):
    return Network.from_cell(cell)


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
    with pytest.raises(ValueError, match="cell"):
        sta.verilog(cell, 2, "cell")
    with pytest.raises(ValueError, match="fan-out of 0"):
        sta.verilog(cell, 0, "chain")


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


def max_fanout_check(tmp_path, count, pins, complement=False):
    """OpenSTA's max_fanout row of one inv_1 driving the A pin of `pins` cells, and the
    inv_1 that makes A_N in the chain arrangement where asked."""
    path = library_with(tmp_path, "fanout_load : 2.666;", f"fanout_load : {fanout_load(count):.3f};",
                        count=1)
    loads = "\n".join(f"  xor2_cpl_1 X{index} (.A(a), .A_N(a_n{index}), .B(b), .B_N(b_n), "
                      f".X(x{index}), .X_N(x_n{index}));" for index in range(pins))
    if complement:
        loads += "\n  sg13g2_inv_1 XC (.A(a), .Y(a_n));"
    netlist = f"module fanout_net (a_in);\n  input a_in;\n  sg13g2_inv_1 XD (.A(a_in), .Y(a));\n{loads}\nendmodule\n"
    script = (f"read_liberty {{{KIT_SLOW}}}\nread_liberty {{{path}}}\nread_verilog fanout.v\n"
              "link_design fanout_net\nreport_check_types -max_fanout\n")
    text = sta.run_sta(tmp_path / f"fanout_{pins}", script, netlist)
    rows = [line for line in text.splitlines() if line.startswith("XD/Y")]
    assert len(rows) == 1, text
    match = re.match(r"^XD/Y\s+8\s+\d+\s+\S*\s+\((MET|VIOLATED)\)$", rows[0])
    assert match, rows[0]
    return match.group(1)


def found_limit():
    return run.stated_limit(cells.load("xor2_cpl_1"))


@pytest.mark.parametrize("count", [3, found_limit()], ids=["three", "stated"])
def test_max_fanout_of_pass_fed_pins(tmp_path, count):
    assert max_fanout_check(tmp_path, count, count) == "MET"
    assert max_fanout_check(tmp_path, count, count + 1) == "VIOLATED"


# 8 / 10 rounded down to three decimals is 0.8 exactly, and OpenSTA sums the pins'
# loads in single precision, so ten of them come to just over 8.
@pytest.mark.xfail(strict=True, reason="ten pins of fanout_load 0.800 sum past max_fanout 8 in "
                                       "OpenSTA 3.1.0, so the rule lets fewer than N pins fit")
def test_max_fanout_of_ten_pins(tmp_path):
    assert max_fanout_check(tmp_path, 10, 10) == "MET"


# The limit was found in the chain arrangement too, where the net also holds the input of the
# inv_1 that makes A_N, and that pin carries the kit's default fanout_load of 1.
@pytest.mark.xfail(strict=True, reason="N pins of 8 / N and the complement inverter's input sum to 9 "
                                       "against max_fanout 8, so STA flags the chain net at the stated N")
def test_max_fanout_of_the_chain_net(tmp_path):
    count = found_limit()
    assert max_fanout_check(tmp_path, count, count, complement=True) == "MET"


# SEARCH AGAINST STA

SEARCH_ODD = {"first": ("afall_b1", "chain"), "last": ("arise_b1", "pair")}


def sta_of(count):
    return 200e-12 + 20e-12 * count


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
        monkeypatch.setattr(run.sta, "delay", lambda cell, fight, count, mode, libraries, folder,
                            ramp: (sta_of(count), {"x": sta_of(count)}))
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
    monkeypatch.setattr(run.sta, "delay", lambda cell, fight, count, mode, libraries, folder,
                        ramp: (sta_of(count), {"x": sta_of(count)}))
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


@pytest.mark.parametrize("argv,message", [
    (["--corner", "cold"], "not among the corners"),
    (["--fanout-driver", "cell"], "needs the inv_1 driver"),
])
def test_search_needs_slow_and_inv_1(canned_search, capsys, argv, message):
    with pytest.raises(SystemExit):
        canned_search(extra=argv)
    assert message in capsys.readouterr().err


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
