import importlib.util
import math

import pytest

from trpass import ROOT
from trpass import verilog as liberty

_spec = importlib.util.spec_from_file_location("pin_load_bench", ROOT / "benches" / "pin_load" / "run.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

FEMTO = 1e-15
PICO = 1e-12
LIBRARY = ROOT / "lib" / "trpass_slow_1p08V_125C.lib"


def counted(function):
    calls = []

    def delay(value):
        calls.append(value)
        return function(value)

    return delay, calls


def linear(value):
    return 5 * PICO + 4 * PICO * value / FEMTO


# SEARCH

def test_search_finds_a_linear_root():
    found = bench.search(linear, linear(3.7 * FEMTO), 0.0, 20 * FEMTO)
    assert found.value == pytest.approx(3.7 * FEMTO, rel=1e-6)


def test_search_finds_a_curved_root_within_the_tolerance():
    def curved(value):
        return 10 * PICO * math.sqrt(1 + value / FEMTO)

    found = bench.search(curved, curved(6.2 * FEMTO), 0.0, 40 * FEMTO)
    assert found.low <= 6.2 * FEMTO <= found.high
    assert found.high - found.low <= bench.TOLERANCE * found.low
    assert found.value == pytest.approx(6.2 * FEMTO, rel=bench.TOLERANCE)


def test_search_stops_at_a_bracket_just_inside_the_tolerance():
    delay, calls = counted(linear)
    found = bench.search(delay, linear(10.02 * FEMTO), 10 * FEMTO, 10.049 * FEMTO)
    assert len(calls) == 2 and found.evaluations == 2


def test_search_goes_on_at_a_bracket_just_past_the_tolerance():
    delay, calls = counted(linear)
    found = bench.search(delay, linear(10.02 * FEMTO), 10 * FEMTO, 10.051 * FEMTO)
    assert len(calls) > 2
    assert found.value == pytest.approx(10.02 * FEMTO, rel=1e-6)


def test_search_reads_the_bracket_in_either_order():
    forward = bench.search(linear, linear(3.1 * FEMTO), 1 * FEMTO, 9 * FEMTO)
    backward = bench.search(linear, linear(3.1 * FEMTO), 9 * FEMTO, 1 * FEMTO)
    assert forward.value == pytest.approx(backward.value, rel=1e-9)
    assert forward.evaluations == backward.evaluations


def test_search_refuses_a_delay_that_is_not_monotonic():
    # rises at both ends of the bracket, and dips below the lower end's delay in between
    def dipping(value):
        return linear(value) - (30 * PICO if 2 * FEMTO < value < 8 * FEMTO else 0)

    with pytest.raises(bench.BenchError, match="not monotonic"):
        bench.search(dipping, linear(5 * FEMTO), 1 * FEMTO, 10 * FEMTO)


def test_search_refuses_a_falling_delay():
    with pytest.raises(bench.BenchError, match="does not rise"):
        bench.search(lambda value: -linear(value), -linear(3 * FEMTO), 1 * FEMTO, 10 * FEMTO)


@pytest.mark.parametrize("target", [0.5, 11.0])
def test_search_refuses_a_bracket_that_does_not_hold(target):
    with pytest.raises(bench.BenchError, match="outside the bracket"):
        bench.search(linear, linear(target * FEMTO), 1 * FEMTO, 10 * FEMTO)


def test_search_fails_past_its_count_of_runs():
    def curved(value):
        return 10 * PICO * math.sqrt(1 + value / FEMTO)

    with pytest.raises(bench.BenchError, match="after 3 runs"):
        bench.search(curved, curved(6.2 * FEMTO), 0.0, 40 * FEMTO, evaluations=3)


@pytest.mark.parametrize("charge,stated,high", [(3.0, 5.0, 10.0), (5.0, 3.0, 10.0)])
def test_bracket_ends_at_twice_the_larger_of_charge_and_liberty(cell, tmp_path, charge, stated, high):
    runs = bench.Bench(cell, stub_netlist(tmp_path), tmp_path / "runs")
    tried = []
    runs.load_delay = lambda edge, pin, value, other, wave: tried.append(value) or linear(value)
    edge = bench.Edge("typ", 1, "pair", 1, 1)
    measured = bench.Measured({"A": linear(2 * FEMTO)}, {"A": charge * FEMTO * edge.vdd}, [])
    runs.equivalent(edge, "A", measured, stated * FEMTO)
    assert tried[:2] == [0.0, pytest.approx(high * FEMTO)]


def test_chain_refuses_a_negative_charge_on_the_complement(cell, tmp_path):
    runs = bench.Bench(cell, stub_netlist(tmp_path), tmp_path / "runs")
    runs.load_delay = lambda edge, pin, value, other, wave: linear(value)
    edge = bench.Edge("typ", 1, "chain", 1, 0)
    measured = bench.Measured({"A": linear(2 * FEMTO)}, {"A": 9 * FEMTO, "A_N": -0.1 * FEMTO}, [])
    with pytest.raises(bench.BenchError, match="give back"):
        runs.equivalent(edge, "A", measured, 9.3 * FEMTO)


# LOGS

GOOD_LOG = """Measurements for Transient Analysis
t_a_in              =  1.10000e-10
t_a                 =  1.43749e-10
q_a                 =  -1.04908e-14 from=  1.00000e-10 to=  3.10000e-09
pin_load end
ngspice-45 done
"""
NAMES = ["q_a", "t_a", "t_a_in"]


def test_read_measures_of_a_good_log():
    values = bench.read_measures(GOOD_LOG, NAMES, "case")
    assert values == {"t_a_in": 1.1e-10, "t_a": 1.43749e-10, "q_a": -1.04908e-14}


@pytest.mark.parametrize("old,new,message", [
    ("1.43749e-10", "1.43.749e-10", "a garbled figure"),
    ("1.43749e-10", "abc", "not a number: 'abc'"),
    ("1.43749e-10", "nan", "t_a is nan"),
    ("t_a                 =  1.43749e-10\n", "", "t_a did not measure"),
    ("pin_load end\n", "", "stops before its end"),
    ("Measurements", "Error: no such vector a_in\nMeasurements", "no such vector"),
    ("q_a ", "t_a = 1.5e-10\nq_a ", "printed twice"),
])
def test_read_measures_refuses_a_garbled_log(old, new, message):
    assert old in GOOD_LOG
    with pytest.raises(bench.BenchError, match=message):
        bench.read_measures(GOOD_LOG.replace(old, new), NAMES, "case")


def test_read_wave(tmp_path):
    path = tmp_path / "a_wave"
    path.write_text("".join(f" {index * 1e-12:.8e}  {1.08 - index * 0.01:.8e} \n" for index in range(20)))
    wave = bench.read_wave(path)
    assert len(wave) == 20 and wave[3] == (3e-12, pytest.approx(1.05))


@pytest.mark.parametrize("text,message", [
    ("".join(f"{index}e-12 1.0\n" for index in range(20)) + "2e-12 1.0\n", "backwards"),
    ("".join(f"{index}e-12 1.0\n" for index in range(20)) + "3e-11 volts\n", "not a time"),
    ("0 1.0\n1e-12 1.0\n", "only 2 points"),
])
def test_read_wave_refuses_a_garbled_file(tmp_path, text, message):
    path = tmp_path / "a_wave"
    path.write_text(text)
    with pytest.raises(bench.BenchError, match=message):
        bench.read_wave(path)


def test_read_wave_refuses_a_missing_file(tmp_path):
    with pytest.raises(bench.BenchError, match="no recorded waveform"):
        bench.read_wave(tmp_path / "a_wave")


# NETLISTS AND DECKS

def stub_netlist(tmp_path, ports="A A_N B B_N X X_N VDD VSS"):
    path = tmp_path / "xor2_cpl_1.spice"
    path.write_text(f"* stub\n.subckt xor2_cpl_1 {ports}\n.ends\n")
    return path


def test_missing_netlist_fails(cell, tmp_path):
    with pytest.raises(bench.BenchError, match="no netlist"):
        bench.Bench(cell, tmp_path / "xor2_cpl_1.spice", tmp_path / "runs")


def test_netlist_without_the_cell_fails(cell, tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt nokit_cell A Y\n.ends\n")
    with pytest.raises(bench.BenchError, match="no subcircuit"):
        bench.Bench(cell, path, tmp_path / "runs")


def test_netlist_with_other_ports_fails(cell, tmp_path):
    with pytest.raises(bench.BenchError, match="has ports"):
        bench.Bench(cell, stub_netlist(tmp_path, "A_N A B B_N X X_N VDD VSS"), tmp_path / "runs")


def test_missing_library_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no library"):
        bench.main(["--netlist", str(stub_netlist(tmp_path)), "--lib-dir", str(tmp_path),
                    "--runs", str(tmp_path / "runs"), "--no-sta"])


def instances(deck):
    return {line.split()[0]: line.split()[1:] for line in deck.splitlines() if line[:1] in "XV"}


def test_chain_feeds_the_complement_inverter_from_a(cell):
    found = instances(bench.edge_deck(cell, bench.Edge("slow", 4, "chain", 1, 0)))
    assert found["XDAN"][:2] == ["a_n", "a"]
    assert "VANIN" not in found
    assert [found[f"XC{index}"][:4] for index in range(1, 5)] == [["a_pins", "a_n_pins", "b", "b_n"]] * 4
    assert "XC5" not in found
    assert found["VQA"] == ["a", "a_pins", "0"] and found["VQAN"] == ["a_n", "a_n_pins", "0"]


def test_pair_ramps_the_complement_the_other_way_at_the_same_moment(cell):
    found = instances(bench.edge_deck(cell, bench.Edge("typ", 1, "pair", 0, 1)))
    assert found["XDAN"][:2] == ["a_n", "a_n_in"]
    assert " ".join(found["VAIN"]) == "a_in 0 pwl(0 1.2 1e-10 1.2 1.2e-10 0)"
    assert " ".join(found["VANIN"]) == "a_n_in 0 pwl(0 0 1e-10 0 1.2e-10 1.2)"
    assert found["VBIN"][-1] == "1.2" and found["VBNIN"][-1] == "0"


def test_copies_settle_as_the_function_says(cell):
    assert bench.copy_outputs(cell, bench.Edge("typ", 1, "chain", 1, 1)) == {"X": 0, "X_N": 1}
    assert bench.copy_outputs(cell, bench.Edge("typ", 1, "chain", 0, 1)) == {"X": 1, "X_N": 0}


# TRIAL LIBRARY

def read_pins(path):
    library = liberty.Library(path)
    group = library.cell("xor2_cpl_1")
    return {pin: {key: liberty.number(liberty.subgroup(group, "pin", "", pin), key, "")
                  for key in ("capacitance", "rise_capacitance", "fall_capacitance")}
            for pin in ("A", "A_N", "B", "B_N")}


def test_lowered_library_divides_only_the_fall_capacitance(tmp_path):
    path = tmp_path / "lowered.lib"
    path.write_text(bench.lowered_library(LIBRARY.read_text(), "xor2_cpl_1", ("A", "A_N"), 1.30))
    before, after = read_pins(LIBRARY), read_pins(path)
    for pin in ("A", "A_N"):
        assert after[pin]["fall_capacitance"] == pytest.approx(before[pin]["fall_capacitance"] / 1.30, rel=1e-5)
        assert after[pin]["rise_capacitance"] == before[pin]["rise_capacitance"]
        assert after[pin]["capacitance"] == pytest.approx(
            (after[pin]["rise_capacitance"] + after[pin]["fall_capacitance"]) / 2, rel=1e-5)
    for pin in ("B", "B_N"):
        assert after[pin] == before[pin]
    changed = [pair for pair in zip(LIBRARY.read_text().splitlines(), path.read_text().splitlines())
               if pair[0] != pair[1]]
    assert len(changed) == 4


def test_lowered_library_refuses_a_missing_pin():
    with pytest.raises(bench.BenchError, match="no pin C"):
        bench.lowered_library(LIBRARY.read_text(), "xor2_cpl_1", ("A", "C"), 1.30)


def test_lowered_library_refuses_a_missing_cell():
    with pytest.raises(bench.BenchError, match="no cell nokit_1"):
        bench.lowered_library(LIBRARY.read_text(), "nokit_1", ("A",), 1.30)


def test_sta_lowered_fall_capacitance_speeds_only_the_falling_stage(cell, tmp_path):
    kit = bench.kit_library("slow")
    lowered = tmp_path / "lowered.lib"
    lowered.write_text(bench.lowered_library(LIBRARY.read_text(), "xor2_cpl_1", ("A", "A_N"), 1.30))
    for level in (0, 1):
        stated = bench.sta_stages(cell, 1, level, [kit, LIBRARY], tmp_path / f"stated{level}")
        edge = bench.sta_stages(cell, 1, level, [kit, lowered], tmp_path / f"lowered{level}")
        assert all(value > 0 for value in [*stated.values(), *edge.values()])
        if level:
            assert edge["A"] == pytest.approx(stated["A"], abs=1e-14)
        else:
            assert edge["A"] < stated["A"] - 1 * PICO


# SECOND CALCULATION

@pytest.mark.parametrize("arrangement,level", [("chain", 0), ("pair", 1)])
def test_plain_capacitor_comes_back_as_itself(cell, tmp_path, arrangement, level):
    # 10 fF in place of the pins on both nets; chain times A_N from the recorded waveform of A
    plain = 10 * FEMTO
    runs = bench.Bench(cell, stub_netlist(tmp_path), tmp_path / "runs", jobs=1)
    edge = bench.Edge("typ", 1, arrangement, 1, level)
    measured = runs.edge(edge, stand_in=plain)
    for pin in bench.PINS:
        assert measured.charge[pin] / edge.vdd == pytest.approx(plain, rel=0.02), pin
        found = runs.equivalent(edge, pin, measured, 9.3 * FEMTO)
        assert found.value == pytest.approx(plain, rel=0.02), pin
