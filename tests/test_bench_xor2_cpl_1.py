import importlib.util
import itertools
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "bench_xor2_cpl_1"

_spec = importlib.util.spec_from_file_location("xor2_cpl_1_bench",
                                               ROOT / "benches" / "xor2_cpl_1" / "run.py")
run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run)

VDD = 1.08
VM = 0.545

# Worked from the schematic table in doc/xor2_cpl_1_sizing.md:
# case -> fought node, pass device, pass source, restorer, trigger pin
FIGHTS = {
    "afall_b1": ("N_X", "MN0", "A", "MP0", "a"),
    "arise_b1": ("N_XN", "MN2", "A_N", "MP1", "an"),
    "afall_b0": ("N_XN", "MN3", "A", "MP1", "a"),
    "arise_b0": ("N_X", "MN1", "A_N", "MP0", "an"),
    "brise_a0": ("N_X", "MN0", "A", "MP0", "b"),
    "bfall_a0": ("N_XN", "MN3", "A", "MP1", "bn"),
    "brise_a1": ("N_XN", "MN2", "A_N", "MP1", "b"),
    "bfall_a1": ("N_X", "MN1", "A_N", "MP0", "bn"),
}

# 3 sigma from the hand calculation delvto_mm / sqrt(W L) with W and L in um
PASS_OFFSET = -3 * 0.0039 / math.sqrt(0.74 * 0.13)
RESTORER_OFFSET = -3 * 0.0022 / math.sqrt(0.20 * 0.13)
DRIVER_OFFSET = -3 * 0.0039 / math.sqrt(0.74 * 0.13)


@pytest.fixture(scope="module")
def cell():
    return run.Cell(run.CDL)


@pytest.fixture(scope="module")
def cases():
    return {case[0]: case for case in run.transitions()}


@pytest.fixture
def runs(monkeypatch, tmp_path):
    """Keep every run folder out of build/bench, where the full bench writes."""
    folder = tmp_path / "runs"
    monkeypatch.setattr(run, "RUNS", folder)
    monkeypatch.setattr(run, "FRESH", False)
    return folder


def params(lines):
    values = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0] == ".param":
            key, value = fields[1].split("=")
            values[key] = float(value)
    return values


def subckt_params(lines):
    return {key: float(value) for key, value in
            (field.split("=") for field in lines[0].split() if "=" in field)}


# NETLIST AND PASS-GATE RULE

def test_committed_cdl_meets_pass_gate_rule(cell):
    text, good = run.structure_report(cell)
    assert good
    assert text.rstrip().endswith("pass gate rule: met")
    assert [dev.name for dev in cell.pass_devices] == ["MN0", "MN1", "MN2", "MN3"]
    assert cell.pass_nodes == ["N_X", "N_XN"]
    assert {node: dev.name for node, dev in cell.restorers.items()} == {"N_X": "MP0", "N_XN": "MP1"}
    assert {node: (n.name, p.name) for node, (n, p) in cell.inverters.items()} == {
        "N_X": ("MN4", "MP2"), "N_XN": ("MN5", "MP3")}


def test_committed_cdl_sizes(cell):
    sizes = {dev.name: (dev.kind, dev.w, dev.l) for dev in cell.devices}
    assert sizes["MN0"] == ("n", pytest.approx(0.74), pytest.approx(0.13))
    assert sizes["MP0"] == ("p", pytest.approx(0.20), pytest.approx(0.13))
    assert sizes["MP2"] == ("p", pytest.approx(1.12), pytest.approx(0.13))
    assert cell.restorer_sizes() == [pytest.approx(0.20)]


def test_pass_node_on_pass_gate_is_violated():
    text, good = run.structure_report(run.Cell(CASES / "pass_node_on_pass_gate.cdl"))
    assert not good
    assert "MN2 (PASS GATE)" in text
    assert "VIOLATED by MN2" in text


def test_inner_node_on_pass_gate_is_violated():
    text, good = run.structure_report(run.Cell(CASES / "inner_node_on_pass_gate.cdl"))
    assert not good
    assert text.rstrip().endswith("VIOLATED by MN1")


def test_degraded_node_on_inverter_meets_rule():
    cell = run.Cell(CASES / "degraded_node_on_inverter.cdl")
    text, good = run.structure_report(cell)
    assert good, text
    assert cell.restorers == {}


def test_degraded_node_on_two_inverters_meets_rule():
    text, good = run.structure_report(run.Cell(CASES / "degraded_node_on_two_inverters.cdl"))
    assert good, text


@pytest.mark.parametrize("netlist", ["empty", "instance_devices.cdl"])
def test_netlist_without_transistors_fails(tmp_path, netlist):
    path = CASES / netlist
    if netlist == "empty":
        path = tmp_path / "empty.cdl"
        path.write_text("")
    try:
        text, good = run.structure_report(run.Cell(path))
    except (ValueError, KeyError):
        return
    assert not good, text


def test_missing_cdl_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run.Cell(tmp_path / "nokit.cdl")


@pytest.mark.parametrize("line", [
    "MN0 N_X B A VSS sg13_lv_nmos m=1 l=0.13u ng=1",
    "MN0 N_X B A VSS sg13_lv_nmos m=1 w=0.74um l=0.13u ng=1",
    "MN0 N_X B A VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=one",
])
def test_garbled_device_line_fails(tmp_path, line):
    text = (ROOT / "cells" / "xor2_cpl_1" / "xor2_cpl_1.cdl").read_text()
    path = tmp_path / "garbled.cdl"
    path.write_text("\n".join(line if row.startswith("MN0 ") else row for row in text.splitlines()))
    with pytest.raises((KeyError, ValueError)):
        run.Cell(path)


# SWITCH-LEVEL CASES AND DECK WIRING

def test_fight_of_every_transition(cell, cases):
    assert sorted(cases) == sorted(FIGHTS)
    for name, (node, device, source, restorer, trigger) in FIGHTS.items():
        found = run.fight_of(cell, *cases[name][2:])
        assert (found[0], found[1].name, found[2], found[3].name) == (node, device, source, restorer)


def test_fight_of_unchanged_vector_fails(cell):
    with pytest.raises(ValueError):
        run.fight_of(cell, (1, 1), (1, 1))


@pytest.fixture
def decks(monkeypatch, runs):
    captured = []

    def fake_run_deck(folder, deck, files):
        captured.append((folder, deck, files))
        return {"v(fought)": 0.1}

    monkeypatch.setattr(run, "run_deck", fake_run_deck)
    return captured


@pytest.mark.parametrize("name", sorted(FIGHTS))
@pytest.mark.parametrize("mode", ["chain", "pair"])
def test_write_deck_wiring(cell, cases, decks, name, mode):
    node, device, source, restorer, trigger = FIGHTS[name]
    bench = run.Bench(cell, jobs=1)
    bench.vm["slow"] = VM
    bench.write("slow", cases[name], mode)
    folder, deck, files = decks[0]
    assert deck == "write.sp" and folder.name == f"write_{name}_{mode}"

    case = params(files["case.spice"])
    assert {key: case[key] for key in ("sel_a", "sel_an", "sel_b", "sel_bn") if case[key]} \
        == {f"sel_{trigger}": 1}
    assert case["fsel"] == (node == "N_X")
    assert case["chain"] == (mode == "chain")
    assert case["vm"] == pytest.approx(VM)
    driven = "d_drv_a" if source == "A" else "d_drv_an"
    idle = "d_drv_an" if source == "A" else "d_drv_a"
    assert case[driven] == pytest.approx(DRIVER_OFFSET, abs=1e-6)
    assert case[idle] == 0

    offsets = subckt_params(files["cell.spice"])
    assert offsets.pop(f"d_{device.lower()}") == pytest.approx(PASS_OFFSET, abs=1e-6)
    assert offsets.pop(f"d_{restorer.lower()}") == pytest.approx(RESTORER_OFFSET, abs=1e-6)
    assert set(offsets.values()) == {0.0}
    assert not any(line.split()[2] == "VSS" for line in files["cell.spice"] if line.startswith("VM"))


@pytest.mark.parametrize("name", sorted(FIGHTS))
def test_fight_deck_holds_fought_restorer(cell, cases, decks, name):
    node, device, source, restorer, trigger = FIGHTS[name]
    assert run.Bench(cell, jobs=1).fight("slow", cases[name]) == 0.1
    folder, deck, files = decks[0]
    assert deck == "fight.sp" and folder.name == f"fight_{name}"
    held = [line.split()[0] for line in files["cell.spice"]
            if line.startswith("VM") and line.split()[2] == "VSS"]
    assert held == [f"V{restorer}"]
    end = cases[name][3]
    case = params(files["case.spice"])
    assert (case["a0"], case["b0"], case["a1"], case["b1"]) == (end[0], end[1], end[0], end[1])
    assert case["fsel"] == (node == "N_X")


@pytest.mark.parametrize("copy_mode,pass_sign,restorer_sign", [
    ("fight", 1, 1), ("load", -1, 1), ("nominal", 0, 0)])
def test_copy_offsets(cell, cases, decks, copy_mode, pass_sign, restorer_sign):
    bench = run.Bench(cell, jobs=1)
    bench.vm["slow"] = VM
    bench.write("slow", cases["afall_b1"], "chain", copies=2, copy_mode=copy_mode)
    folder, deck, files = decks[0]
    assert folder.name == "write_afall_b1_chain_n3"
    copies = [line for line in files["copies.spice"] if line.startswith("XC")]
    assert [line.split()[0] for line in copies] == ["XC2", "XC3"]
    for line in copies:
        offsets = subckt_params([line])
        assert offsets["d_mn0"] == pytest.approx(pass_sign * PASS_OFFSET, abs=1e-6)
        assert offsets["d_mp0"] == pytest.approx(restorer_sign * RESTORER_OFFSET, abs=1e-6)


def test_output_inverter_copies_cdl(cell):
    lines = run.output_inverter_subckt(cell)
    assert "sg13_lv_nmos w=0.74u l=0.13u" in lines[1]
    assert "sg13_lv_pmos w=1.12u l=0.13u" in lines[2]


def test_driver_offset_only_on_pull_down():
    lines = run.driver_subckt()
    assert lines[1] == "VN an A dc {dn}"
    assert lines[2].split()[:4] == ["XN0", "Y", "an", "VSS"]
    assert lines[3].split()[:4] == ["XP0", "Y", "A", "VDD"]


# MISMATCH

def test_sigma_vth_by_hand():
    coefficients = run.mismatch_coefficients()
    assert coefficients == {"n": 0.0039, "p": 0.0022}
    assert run.sigma_vth("n", 0.74, 0.13) * 1e3 == pytest.approx(12.574, abs=1e-3)
    assert run.sigma_vth("p", 0.20, 0.13) * 1e3 == pytest.approx(13.644, abs=1e-3)
    assert run.sigma_vth("n", 0.74, 0.13, m=2) * 1e3 == pytest.approx(12.574 / math.sqrt(2), abs=1e-3)


def test_offsets_weaken_pass_and_strengthen_restorer(cell):
    bench = run.Bench(cell, jobs=1)
    devices = {dev.name: dev for dev in cell.devices}
    offsets = bench.offsets(devices["MN0"], devices["MP0"])
    assert offsets["MN0"] * 1e3 == pytest.approx(-37.72, abs=0.01)
    assert offsets["MP0"] * 1e3 == pytest.approx(-40.93, abs=0.01)
    assert bench.driver_offset() * 1e3 == pytest.approx(-37.72, abs=0.01)
    assert run.Bench(cell, restorer_w=0.4).offsets(devices["MN0"], devices["MP0"])["MP0"] \
        == pytest.approx(-3 * 0.0022 / math.sqrt(0.4 * 0.13))


def test_mismatch_file_missing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run.mismatch_coefficients(tmp_path / "nokit_mismatch.lib")


GARBLED = {
    "no_nmos": ".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n",
    "expression": ".param sg13g2_lv_nmos_delvto_mm  = {0.0039}\n"
                  ".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n",
    "no_value": ".param sg13g2_lv_nmos_delvto_mm  =\n.param sg13g2_lv_pmos_delvto_mm  = 0.0022\n",
}


@pytest.mark.parametrize("text", GARBLED.values(), ids=GARBLED.keys())
def test_mismatch_file_garbled_fails(tmp_path, text):
    path = tmp_path / "mismatch.lib"
    path.write_text(text)
    with pytest.raises(Exception):
        run.mismatch_coefficients(path)


@pytest.mark.parametrize("text", GARBLED.values(), ids=GARBLED.keys())
def test_mismatch_file_garbled_names_parameter(tmp_path, text):
    path = tmp_path / "mismatch.lib"
    path.write_text(text)
    with pytest.raises(Exception, match="delvto_mm"):
        run.mismatch_coefficients(path)


@pytest.mark.parametrize("value", ["0", "-0.0039"])
def test_mismatch_coefficient_not_positive_fails(tmp_path, value):
    path = tmp_path / "mismatch.lib"
    path.write_text(f".param sg13g2_lv_nmos_delvto_mm  = {value}\n"
                    ".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n")
    with pytest.raises(ValueError):
        run.mismatch_coefficients(path)


# WRITE JUDGEMENT

def measured(end, vlow=1e-6, delay=60e-12, restore=300e-12, x=None):
    x = end[0] ^ end[1] if x is None else x
    tpin = 1.1e-9
    return {"vlow": vlow, "tpin": tpin, "tflip": tpin + delay, "trestore": tpin + restore,
            "vx": VDD * x, "vxn": VDD * (1 - x)}


@pytest.mark.parametrize("start,end", [((1, 1), (0, 1)), ((0, 1), (1, 1))])
def test_judge_flip_at_switching_level(start, end):
    below = run.judge(measured(end, vlow=VM - 1e-4), VM, VDD, start, end)
    assert below["flipped"]
    assert below["margin"] == pytest.approx(1e-4)
    assert not run.judge(measured(end, vlow=VM + 1e-4), VM, VDD, start, end)["flipped"]
    assert not run.judge(measured(end, vlow=VM), VM, VDD, start, end)["flipped"]


def test_judge_times():
    result = run.judge(measured((0, 1), delay=67e-12, restore=340e-12), VM, VDD, (1, 1), (0, 1))
    assert result["delay"] == pytest.approx(67e-12)
    assert result["restore"] == pytest.approx(340e-12)
    assert result["from_edge"] == pytest.approx(1.1e-9 + 67e-12 - 1.05e-9)


@pytest.mark.parametrize("missing", ["vlow", "tflip", "vx", "vxn"])
def test_judge_missing_measure_is_no_flip(missing):
    values = measured((0, 1))
    del values[missing]
    assert not run.judge(values, VM, VDD, (1, 1), (0, 1))["flipped"]


@pytest.mark.parametrize("end", [(0, 1), (0, 0)])
def test_judge_wrong_rail_is_no_flip(end):
    start = (1 - end[0], end[1])
    x = end[0] ^ end[1]
    assert run.judge(measured(end), VM, VDD, start, end)["flipped"]
    assert not run.judge(measured(end, x=1 - x), VM, VDD, start, end)["flipped"]


@pytest.mark.parametrize("output", ["vx", "vxn"])
def test_judge_output_settling_limit(output):
    end = (0, 1)
    for step, flips in [(0.1 * VDD - 1e-4, True), (0.1 * VDD + 1e-4, False)]:
        values = measured(end)
        values[output] += -step if values[output] > VDD / 2 else step
        assert run.judge(values, VM, VDD, (1, 1), end)["flipped"] == flips


# LOG PARSING

def ngspice_in(folder, deck, env=None):
    result = subprocess.run(["ngspice", deck], cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, check=False, env=env)
    return result.stdout + result.stderr


def test_parse_log_reads_measures():
    values = run.parse_log((CASES / "write_ok.txt").read_text())
    assert values == {"vlow": 1.555074e-06, "tpin": 1.10838e-09, "tflip": 1.17116e-09,
                      "trestore": 1.44268e-09, "vfought": 1.585038e-06, "vx": 1.08,
                      "vxn": 6.728639e-07}
    result = run.judge(values, 0.545008, VDD, (1, 1), (0, 1))
    assert result["flipped"]
    assert result["delay"] == pytest.approx(62.78e-12)


def test_parse_log_raises_on_ngspice_error(tmp_path):
    (tmp_path / "missing_include.sp").write_text((CASES / "missing_include.sp").read_text())
    log = ngspice_in(tmp_path, "missing_include.sp")
    with pytest.raises(RuntimeError, match="nofile.spice"):
        run.parse_log(log)
    with pytest.raises(RuntimeError, match="unknown subckt"):
        run.parse_log("Error: unknown subckt: x1 a b nosub\nv(a) = 1.0\n")


def test_failed_measure_is_missing(tmp_path):
    (tmp_path / "measure_fail.sp").write_text((CASES / "measure_fail.sp").read_text())
    log = ngspice_in(tmp_path, "measure_fail.sp")
    assert "tbad" in log and "failed" in log
    values = run.parse_log(log)
    assert "tgood" in values and "tbad" not in values


# write_tflip_failed.txt is write_ok.txt with the tflip line replaced by the two
# lines ngspice prints for a measure that fails (as in measure_fail.sp).
def test_failed_tflip_is_no_flip():
    values = run.parse_log((CASES / "write_tflip_failed.txt").read_text())
    assert "tflip" not in values
    result = run.judge(values, 0.545008, VDD, (1, 1), (0, 1))
    assert not result["flipped"] and "delay" not in result


@pytest.mark.parametrize("line", ["tflip               =  failed",
                                  "tflip               =",
                                  "tflip               =  1.17116e-09.3",
                                  "tflip               =  1.17116e"])
def test_garbled_tflip_is_no_flip(line):
    text = (CASES / "write_ok.txt").read_text().replace(
        "tflip               =   1.17116e-09", line)
    try:
        values = run.parse_log(text)
    except ValueError:
        return
    assert not run.judge(values, 0.545008, VDD, (1, 1), (0, 1))["flipped"]


def test_value_with_trailing_letters_is_missing():
    values = run.parse_log("vx                  =  1.080000e+00x\n")
    assert "vx" not in values


# write_aborted.txt is composed from the messages ngspice prints for a timestep
# failure. None of the bench decks could be made to fail this way here.
def test_parse_log_raises_on_aborted_run():
    with pytest.raises(RuntimeError):
        run.parse_log((CASES / "write_aborted.txt").read_text())


# RUN FOLDERS

@pytest.fixture
def fake_ngspice(monkeypatch, tmp_path):
    """An ngspice on PATH that counts its runs and prints one figure."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text('#!/bin/sh\necho run >> "$COUNT_FILE"\necho "vm = 0.5"\n'
                      'echo "ngspice-45 done"\nexit "${EXIT_STATUS:-0}"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("COUNT_FILE", str(tmp_path / "count"))
    return tmp_path / "count"


def count(path):
    return len(path.read_text().split()) if path.exists() else 0


def test_run_deck_reuses_unchanged_folder(monkeypatch, tmp_path, fake_ngspice):
    monkeypatch.setattr(run, "FRESH", False)
    folder = tmp_path / "vm"
    files = {"corner.spice": run.corner_lines("slow")}
    assert run.run_deck(folder, "vm.sp", files) == {"vm": 0.5}
    assert run.run_deck(folder, "vm.sp", files) == {"vm": 0.5}
    assert count(fake_ngspice) == 1

    assert run.run_deck(folder, "vm.sp", {"corner.spice": run.corner_lines("cold")})
    assert count(fake_ngspice) == 2

    (folder / "ngspice.log").write_text("vm = 0.5\n")
    run.run_deck(folder, "vm.sp", {"corner.spice": run.corner_lines("cold")})
    assert count(fake_ngspice) == 3

    monkeypatch.setattr(run, "FRESH", True)
    run.run_deck(folder, "vm.sp", {"corner.spice": run.corner_lines("cold")})
    assert count(fake_ngspice) == 4


def test_run_deck_without_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        run.run_deck(tmp_path / "vm", "vm.sp", {})


def test_run_deck_fails_on_exit_status(monkeypatch, tmp_path, fake_ngspice):
    monkeypatch.setattr(run, "FRESH", True)
    monkeypatch.setenv("EXIT_STATUS", "139")
    with pytest.raises(RuntimeError):
        run.run_deck(tmp_path / "vm", "vm.sp", {})


# WORST AND LEAST PICKS

class CannedBench(run.Bench):
    def __init__(self, cell, vm, fights=None, writes=None, levels=None, restorer_w=None, tag=""):
        super().__init__(cell, restorer_w=restorer_w, jobs=1, tag=tag)
        self.canned_vm = vm
        self.fights = fights or {}
        self.writes = writes or {}
        self.canned_levels = levels or {}

    def switching_level(self, corner):
        self.vm[corner] = self.canned_vm[corner]
        return self.vm[corner]

    def fight(self, corner, case):
        return self.fights[(corner, case[0])]

    def write(self, corner, case, mode, copies=0, copy_mode="fight"):
        values = self.writes[(corner, case[0], mode, copies + 1)]
        return run.judge(values, self.vm[corner], VDD, case[2], case[3])

    def levels(self, corner, vector):
        return self.canned_levels[(corner, vector)]


CORNER_VM = {"slow": 0.545, "sf_hot": 0.581}
ODD_CASE = {"first": ("afall_b1", "chain"), "last": ("bfall_a1", "pair")}


def canned_margin(cases, odd, fight=0.1, vlow=1e-6, delay=60e-12, restore=300e-12,
                  odd_fight=0.2, odd_vlow=0.05, odd_delay=90e-12, odd_restore=400e-12,
                  count=1):
    fights, writes = {}, {}
    for corner in CORNER_VM:
        for name, case in cases.items():
            fights[(corner, name)] = odd_fight if (corner, name) == ("slow", odd[0]) else fight
            for mode in run.DRIVER_MODES:
                if (corner, name, mode) == ("slow", *odd):
                    values = measured(case[3], odd_vlow, odd_delay, odd_restore)
                else:
                    values = measured(case[3], vlow, delay, restore)
                writes[(corner, name, mode, count)] = values
    return fights, writes


def summary_row(text, corner):
    for line in text.splitlines():
        if line.startswith(f"| {corner} |"):
            return [cell.strip() for cell in line.strip("|").split("|")]
    raise AssertionError(f"no row for {corner}")


@pytest.mark.parametrize("odd", ODD_CASE.values(), ids=ODD_CASE.keys())
def test_margin_takes_worst_case(cell, cases, odd):
    fights, writes = canned_margin(cases, odd)
    bench = CannedBench(cell, CORNER_VM, fights, writes)
    text, ok = run.margin(bench, list(CORNER_VM))
    assert ok
    assert summary_row(text, "slow") == ["slow", "0.545", "0.200", "+0.345", "0.050", "+0.495",
                                         "yes", "90", "400"]
    assert summary_row(text, "sf_hot") == ["sf_hot", "0.581", "0.100", "+0.481", "0.000",
                                           "+0.581", "yes", "60", "300"]
    assert summary_row(text, odd[0])[4] == "0.200 / 90"


@pytest.mark.parametrize("step,ok", [(-1e-4, True), (1e-4, False)])
def test_margin_fight_at_switching_level(cell, cases, step, ok):
    fights, writes = canned_margin(cases, ODD_CASE["last"], odd_fight=CORNER_VM["slow"] + step)
    assert run.margin(CannedBench(cell, CORNER_VM, fights, writes), list(CORNER_VM))[1] == ok


def test_margin_write_without_flip_fails(cell, cases):
    fights, writes = canned_margin(cases, ODD_CASE["first"], odd_vlow=CORNER_VM["slow"] + 1e-4)
    text, ok = run.margin(CannedBench(cell, CORNER_VM, fights, writes), list(CORNER_VM))
    assert not ok
    assert summary_row(text, "slow")[6] == "NO"
    assert summary_row(text, "slow")[5] == "-0.000"


def test_margin_missing_delay_shows_dash(cell, cases):
    fights, writes = canned_margin(cases, ODD_CASE["first"])
    del writes[("slow", "afall_b1", "pair", 1)]["tpin"]
    text = run.margin(CannedBench(cell, CORNER_VM, fights, writes), list(CORNER_VM))[0]
    assert summary_row(text, "afall_b1")[4] == "0.200 / -"


def canned_levels(corners, change=None):
    levels = {}
    for corner in corners:
        for a, b in itertools.product((0, 1), repeat=2):
            x = a ^ b
            levels[(corner, (a, b))] = {
                "v(a)": VDD * a, "v(a_n)": VDD * (1 - a), "v(b)": VDD * b, "v(b_n)": VDD * (1 - b),
                "v(x1.n_x)": VDD * (1 - x), "v(x1.n_xn)": VDD * x,
                "v(x)": VDD * x, "v(x_n)": VDD * (1 - x)}
    if change:
        corner, vectors, net, value = change
        for vector in vectors:
            levels[(corner, vector)][net] = value
    return levels


# The report takes the lowest and highest level of a pass gate over the four
# vectors, so a gate level is moved in both vectors where B is low.
@pytest.mark.parametrize("net,vectors,value,ok", [
    ("v(b)", [(0, 0), (1, 0)], 0.0099 * VDD, True),
    ("v(b)", [(0, 0), (1, 0)], 0.0101 * VDD, False),
    ("v(b_n)", [(0, 0), (1, 0)], 0.9901 * VDD, True),
    ("v(b_n)", [(0, 0), (1, 0)], 0.9899 * VDD, False),
    ("v(b)", [(1, 0)], 0.0101 * VDD, True),
    ("v(x)", [(1, 0)], 0.0, False),
    ("v(x_n)", [(0, 0)], 0.0, False),
])
def test_levels_limits(cell, net, vectors, value, ok):
    corners = list(CORNER_VM)
    bench = CannedBench(cell, CORNER_VM, levels=canned_levels(corners, ("sf_hot", vectors, net, value)))
    text, good = run.levels_report(bench, corners)
    assert good == ok, text


def test_levels_missing_net_fails(cell):
    corners = list(CORNER_VM)
    levels = canned_levels(corners)
    del levels[("slow", (1, 1))]["v(b_n)"]
    with pytest.raises(KeyError):
        run.levels_report(CannedBench(cell, CORNER_VM, levels=levels), corners)


@pytest.mark.parametrize("odd", ODD_CASE.values(), ids=ODD_CASE.keys())
def test_sweep_takes_least_margin(monkeypatch, cell, cases, odd):
    fights, writes = canned_margin(cases, odd)

    def canned_bench(cell, restorer_w=None, jobs=None, tag=""):
        return CannedBench(cell, CORNER_VM, fights, writes, restorer_w=restorer_w, tag=tag)

    monkeypatch.setattr(run, "Bench", canned_bench)
    rows = run.sweep(cell, list(CORNER_VM), [0.2], 1)
    assert rows == [("0.20", "yes", "+0.345", "yes", "+0.495", "90", "400")]


@pytest.mark.parametrize("odd", ODD_CASE.values(), ids=ODD_CASE.keys())
def test_sweep_static_fail(monkeypatch, cell, cases, odd):
    fights, writes = canned_margin(cases, odd, odd_fight=CORNER_VM["slow"] + 1e-4)
    monkeypatch.setattr(run, "Bench", lambda cell, restorer_w=None, jobs=None, tag="":
                        CannedBench(cell, CORNER_VM, fights, writes, restorer_w=restorer_w))
    assert run.sweep(cell, list(CORNER_VM), [0.2], 1)[0][1:3] == ("no", "-0.000")


@pytest.mark.parametrize("late", ["afall_b1", "arise_b1"])
def test_fanout_table_takes_worst_time(monkeypatch, cell, cases, late):
    writes = {}
    for corner in CORNER_VM:
        for name in run.FANOUT_CASES:
            for mode in run.DRIVER_MODES:
                for count in (1, 2):
                    delay = 500e-12 if (corner, name, mode, count) == ("slow", late, "chain", 2) else 80e-12
                    late_write = (corner, name, mode, count) == ("sf_hot", late, "pair", 2)
                    vlow = CORNER_VM[corner] + 0.01 if late_write else 1e-6
                    writes[(corner, name, mode, count)] = measured(cases[name][3], vlow, delay)
    monkeypatch.setattr(run, "fanout_bench", lambda cell, jobs, copy_mode:
                        CannedBench(cell, CORNER_VM, writes=writes))
    text = run.fanout_table(cell, list(CORNER_VM), 1, [1, 2], "load")
    rows = [line.strip("|").split("|") for line in text.splitlines()[2:]]
    rows = [[cell.strip() for cell in row] for row in rows]
    # 80 ps after tpin is 130 ps after the middle of the input ramp
    assert rows[0] == ["1", "130", "130", "130", "130"]
    assert rows[1] == ["2", "550", "130", "130", "no flip"]


@pytest.mark.parametrize("threshold", range(-1, 11))
def test_largest_on_grid(threshold):
    found = run.largest(lambda value: value <= threshold + 1e-9, 0, 10, 1)
    assert found == (None if threshold < 0 else threshold)


@pytest.mark.parametrize("threshold,expect", [
    (0.149, None), (0.15, 0.15), (0.155, 0.15), (0.48, 0.48), (7.99, 7.99), (8.0, 8.0), (9.0, 8.0)])
def test_restorer_limit(monkeypatch, cell, threshold, expect):
    monkeypatch.setattr(run, "statics_everywhere",
                        lambda bench, corners, cases: (bench.restorer_w <= threshold + 1e-9, []))
    found = run.restorer_limit(cell, ["slow"], 1)
    assert found == (None if expect is None else pytest.approx(expect, abs=1e-9))


@pytest.mark.parametrize("cap", [64, 50, 1])
def test_largest_count(cap):
    for threshold in range(0, cap + 3):
        found = run.largest_count(lambda count: count <= threshold, cap)
        assert found == (None if threshold < 1 else min(threshold, cap))


LIMIT_ORDERS = list(itertools.permutations((31, 28, 22)))


@pytest.mark.parametrize("order", LIMIT_ORDERS + [(31, None, 22)])
def test_fanout_table_mode_has_least_limit(monkeypatch, tmp_path, order):
    limits = dict(zip(run.COPY_MODES, order))
    tables = []
    monkeypatch.setattr(run, "fanout_limit", lambda cell, corners, jobs, mode, cap: limits[mode])
    monkeypatch.setattr(run, "fanout_table", lambda cell, corners, jobs, counts, mode:
                        tables.append((counts, mode)) or "table")
    monkeypatch.setattr(run, "RUNS", tmp_path)
    for name in ("FRESH", "SIGMAS", "WINDOW", "VARIANT"):
        monkeypatch.setattr(run, name, getattr(run, name))
    monkeypatch.setattr(sys, "argv", ["run.py", "fanout", "--corner", "slow"])
    run.main()
    counts, mode = tables[0]
    least = min(limits, key=lambda name: limits[name] or 0)
    assert mode == least
    if limits[least]:
        assert counts == [1, 2, 4, 8, 16, 22, 23]
    else:
        assert counts == [1, 2, 4, 8, 16]
    report = (tmp_path / "report_fanout.md").read_text()
    assert f"'{least}' mode" in report


# SECOND SIMULATION AT THE SLOW CORNER

def simulate(folder, deck, text, files):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(run.SPICEINIT.read_text())
    for name, lines in files.items():
        (folder / name).write_text("\n".join(lines) + "\n")
    (folder / deck).write_text(text)
    env = dict(os.environ, PDK_ROOT=run.PDK_ROOT, PDK=run.PDK)
    log = ngspice_in(folder, deck, env)
    (folder / Path(deck).with_suffix(".log")).write_text(log)
    return run.parse_log(log)


RAMP_DECK = """xor2_cpl_1 output inverter on a slow input ramp
.include corner.spice
.include cell.spice

VDD vdd 0 {vdd}
VIN in 0 pwl(0 0 10u {vdd})
X1 out in vdd 0 xor2_cpl_1_outinv

.tran 2n 10u
.meas tran tcross when v(out)=v(in)
.meas tran vcross find v(in) when v(out)=v(in)

.control
set num_threads=1
run
quit
.endc
.end
"""


def test_switching_level_against_slow_ramp(cell, runs, tmp_path):
    """Vm from the DC sweep of vm.sp, against the input level where the output of the same
    inverter crosses its input on a 10 us ramp, where the inverter's own charge is negligible."""
    bench = run.Bench(cell, jobs=1)
    vm = bench.switching_level("slow")
    values = simulate(tmp_path / "ramp", "ramp.sp", RAMP_DECK, bench.common("slow", {}))
    assert values["vcross"] == pytest.approx(vm, abs=3e-3)
    assert values["tcross"] / 10e-6 * VDD == pytest.approx(values["vcross"], abs=1e-3)


# The fought node of afall_b1 forced by VN. The driver pull-down of A, the pass
# device MN0 and the held restorer MP0 are written out in this deck with the sizes of
# the schematic table, and the level is where VN carries no current.
BALANCE_DECK = """pull-down path of afall_b1 against its held restorer
.include corner.spice

VDD vdd 0 {{vdd}}

* DRIVER OF A, INPUT HIGH
VGD gd 0 {{vdd{driver:+.6f}}}
XDN a gd 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XDP a vdd vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* PASS DEVICE, GATE ON B HIGH
VGP gp 0 {{vdd{pass_device:+.6f}}}
XPASS n gp a 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* RESTORER, GATE HELD AT VSS
VGR gr 0 {restorer:.6f}
XREST n gr vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1

VN n 0 0
.dc VN 0 {{vdd}} 0.5m
.meas dc vbalance find v(n) when i(vn)=0

.control
set num_threads=1
run
quit
.endc
.end
"""


def test_static_fight_against_current_balance(cell, cases, runs, monkeypatch, tmp_path):
    """fight.sp's operating point of the whole cell with its drivers, against the level where the
    pull-down current of A's driver and MN0 equals the current of the held MP0, with and
    without the 3 sigma offsets."""
    levels = {}
    for sigmas in (3.0, 0.0):
        monkeypatch.setattr(run, "SIGMAS", sigmas)
        bench = run.Bench(cell, jobs=1, tag=f"sigma{sigmas:g}")
        level = bench.fight("slow", cases["afall_b1"])
        scale = sigmas / 3
        deck = BALANCE_DECK.format(driver=scale * DRIVER_OFFSET, pass_device=scale * PASS_OFFSET,
                                   restorer=scale * RESTORER_OFFSET)
        balance = simulate(tmp_path / f"balance{sigmas:g}", "balance.sp", deck,
                           {"corner.spice": run.corner_lines("slow")})["vbalance"]
        assert level == pytest.approx(balance, abs=2e-3)
        levels[sigmas] = level

    # the offsets weaken the pull-down, so they must raise the level
    assert levels[3.0] - levels[0.0] > 0.01


# Worked from the schematic table: the falling pass source or the rising pass
# gate, the fought node and the other node of each case.
WAVE_CASES = {
    ("arise_b0", "chain"): ("v(a_n)", -1, "v(x1.n_x)", "v(x1.n_xn)"),
    ("bfall_a0", "pair"): ("v(b_n)", 1, "v(x1.n_xn)", "v(x1.n_x)"),
}


def crossing(time, wave, level, after, sense):
    """First time after `after` that wave passes level, rising for sense 1 and falling for -1."""
    above = sense * (wave - level) > 0
    for index in range(1, len(time)):
        if time[index] > after and above[index] and not above[index - 1]:
            fraction = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise AssertionError(f"no crossing of {level} V")


@pytest.mark.parametrize("name,mode", WAVE_CASES)
def test_write_measures_against_waveform(cell, cases, runs, name, mode):
    """The .meas figures of write.sp, as judge reports them, against the crossings found in
    the waveform of the same run, written out with wrdata and read by numpy."""
    pin, sense, fought, other = WAVE_CASES[(name, mode)]
    bench = run.Bench(cell, jobs=1)
    vm = bench.switching_level("slow")
    result = bench.write("slow", cases[name], mode)

    folder = runs / "slow" / f"write_{name}_{mode}"
    probes = ["v(a)", "v(a_n)", "v(b)", "v(b_n)", "v(x1.n_x)", "v(x1.n_xn)", "v(x)", "v(x_n)"]
    deck = (folder / "write.sp").read_text().replace(
        "\nrun\n", "\nrun\nset wr_singlescale\nset wr_vecnames\n"
        f"wrdata wave.txt {' '.join(probes)}\n")
    assert "wrdata" in deck
    simulate(folder, "wave.sp", deck, {})
    data = np.loadtxt(folder / "wave.txt", skiprows=1)
    time = data[:, 0]
    wave = dict(zip(probes, data[:, 1:].T))

    tedge, tstop = run.TEDGE, run.TEDGE + run.WINDOW
    tpin = crossing(time, wave[pin], VDD / 2, tedge, sense)
    tflip = crossing(time, wave[fought], vm, tedge, -1)
    trestore = crossing(time, wave[other], 0.9 * VDD, tedge, 1)
    vlow = wave[fought][time >= tedge].min()
    end = np.searchsorted(time, tstop - 1e-11)
    x = cases[name][3][0] ^ cases[name][3][1]

    assert result["flipped"]
    assert result["delay"] == pytest.approx(tflip - tpin, abs=1e-12)
    assert result["restore"] == pytest.approx(trestore - tpin, abs=1e-12)
    assert result["from_edge"] == pytest.approx(tflip - tedge - run.TRAMP / 2, abs=1e-12)
    assert result["margin"] == pytest.approx(vm - vlow, abs=1e-3)
    assert abs(wave["v(x)"][end] - VDD * x) < 0.1 * VDD
    assert abs(wave["v(x_n)"][end] - VDD * (1 - x)) < 0.1 * VDD


# EXTRACTED NETLIST
EXTRACTED = CASES / "extracted_style.spice"


def test_extracted_devices_map_to_the_schematic(cell, tmp_path):
    lines = run.extracted_subckt(EXTRACTED, cell, {"MN0": -0.0377, "MP0": -0.0409}, held=None)
    text = "\n".join(lines)

    # MN0 is X3 (gate B, channel A and N_X), MP0 is X1 (restorer of N_X)
    assert "VX3 g_x3 B__g dc {d_mn0}" in text
    assert "X3 A__s0 g_x3 n_x__d1 VSS__w sg13_lv_nmos" in text
    assert "VX1 g_x1 n_xn dc {d_mp0}" in text
    assert "d_mn0=-0.0377" in lines[0] and "d_mp0=-0.0409" in lines[0] and "d_mn1=0" in lines[0]

    # both fingers of MP2 take its offset, and R and C lines pass through
    assert text.count("dc {d_mp2}") == 2
    assert "Rw0 A A__s0 9.65" in text and "C0 n_x VSS 0.8f" in text


def test_extracted_held_restorer_is_tied_to_vss(cell):
    held = next(dev for dev in cell.devices if dev.name == "MP0")
    text = "\n".join(run.extracted_subckt(EXTRACTED, cell, {}, held=held))
    assert "VX1 g_x1 VSS dc {d_mp0}" in text
    assert "VX0 g_x0 n_x dc {d_mp1}" in text


def _without_x9(text):
    return "\n".join(line for line in text.splitlines() if not line.startswith("X9 "))


# an unknown gate net, a schematic device left out, another cell's name
BROKEN = {
    "unknown_device": (lambda text: text.replace("X3 A__s0 B__g", "X3 A__s0 X__g"),
                       "X3 matches 0 schematic devices"),
    "missing_device": (_without_x9, "no extracted device for MN5"),
    "wrong_subckt": (lambda text: text.replace(".subckt xor2_cpl_1", ".subckt xor2_cmos_1"),
                     "subcircuit xor2_cmos_1"),
}


@pytest.mark.parametrize("edit,message", BROKEN.values(), ids=BROKEN.keys())
def test_extracted_netlist_broken_fails(cell, tmp_path, edit, message):
    path = tmp_path / "broken.spice"
    path.write_text(edit(EXTRACTED.read_text()))
    with pytest.raises(ValueError, match=message):
        run.extracted_subckt(path, cell, {})


def test_extracted_netlist_has_no_restorer_sweep(cell, monkeypatch):
    monkeypatch.setattr(run, "NETLIST", EXTRACTED)
    bench = run.Bench(cell, restorer_w=0.3, jobs=1)
    with pytest.raises(ValueError, match="own restorer width"):
        bench.common("slow", {})
