import copy
import dataclasses
import importlib.util
import math
import os
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np
import pytest

from trpass import ROOT, cells, spice
from trpass.cells import Cell
from trpass.netlist import Network, NetlistError, read_cdl
from trpass.template import KIT

CASES = Path(__file__).parent / "cases" / "write_margin"
BENCH = ROOT / "benches" / "write_margin" / "run.py"
EXTRACTED = CASES / "extracted_style.spice"

_spec = importlib.util.spec_from_file_location("write_margin_bench", BENCH)
run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run)

VDD = 1.08
VM = 0.545
TDRV = run.TEDGE + run.TRAMP / 2

# Worked from the device table of the xor2_cpl_1 sizing note (section Devices):
# case -> fought node, pass device, pass source, holder, pin that starts the write
FIGHTS = {
    "afall_b1": ("N_X", "MN0", "A", "MP0", "A"),
    "arise_b1": ("N_XN", "MN2", "A_N", "MP1", "A_N"),
    "afall_b0": ("N_XN", "MN3", "A", "MP1", "A"),
    "arise_b0": ("N_X", "MN1", "A_N", "MP0", "A_N"),
    "bfall_a1": ("N_X", "MN1", "A_N", "MP0", "B_N"),
    "brise_a1": ("N_XN", "MN2", "A_N", "MP1", "B"),
    "bfall_a0": ("N_XN", "MN3", "A", "MP1", "B_N"),
    "brise_a0": ("N_X", "MN0", "A", "MP0", "B"),
}

# 3 sigma from the hand calculation delvto_mm / sqrt(W L) with W and L in um
PASS_OFFSET = -3 * 0.0039 / math.sqrt(0.74 * 0.13)
HOLDER_OFFSET = -3 * 0.0022 / math.sqrt(0.20 * 0.13)
DRIVER_NMOS_OFFSET = -3 * 0.0039 / math.sqrt(0.74 * 0.13)
DRIVER_PMOS_OFFSET = 3 * 0.0022 / math.sqrt(1.12 * 0.13)
LATCH_NMOS_OFFSET = 3 * 0.0039 / math.sqrt(0.30 * 0.13)


@pytest.fixture(scope="module")
def fights(cell, network):
    return {fight.case.name: fight for fight in run.fights(cell, network)}


def latch_cell():
    return Cell(name="latch_pass_1", family="SRPL", inputs=["A", "A_N", "B", "B_N"],
                outputs=["X", "X_N"], function={"X": "!(A ^ B)", "X_N": "A ^ B"})


def chain_cell():
    return Cell(name="pass_chain_1", family="CPL", inputs=["A", "A_N", "B", "B_N", "C", "C_N"],
                outputs=["X", "X_N"],
                function={"X": "!(A ^ B) ^ C", "X_N": "!(!(A ^ B) ^ C)"})


def single_rail_cell():
    return Cell(name="mux2_cpl_1", family="CPL", inputs=["A", "B", "B_N", "C"],
                outputs=["X", "X_N"],
                function={"X": "!(A & B | C & !B)", "X_N": "!(C & B | A & !B)"})


def made_up(make, schematic):
    cell = make()
    return cell, Network.from_cell(cell, CASES / schematic)


def network_of(path):
    ports, pininfo, devices = read_cdl(path)
    return Network(ports, devices, [pin for pin in ports if pininfo[pin] == "I"],
                   [pin for pin in ports if pininfo[pin] == "O"])


def params(lines):
    values = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0] == ".param":
            key, value = fields[1].split("=")
            values[key] = float(value)
    return values


def subckt_params(line):
    return {key: float(value) for key, value in
            (field.split("=") for field in line.split() if "=" in field)}


def gate_ties(lines, network):
    """Devices whose offset source is not on their own gate net, and where it is."""
    gates = {dev.name: dev.g for dev in network.devices}
    ties = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0][1:] in gates and fields[1].startswith("g_"):
            if fields[2] != gates[fields[0][1:]]:
                ties[fields[0][1:]] = fields[2]
    return ties


def table_row(text, first):
    for line in text.splitlines():
        if line.startswith(f"| {first} |"):
            return [cell.strip() for cell in line.strip("|").split("|")]
    raise AssertionError(f"no row for {first}")


# STRUCTURE

def test_committed_cdl_structure(cell, network):
    text, good = run.structure_report(cell, network)
    assert good, text
    assert "pass gate rule: met" in text
    assert text.rstrip().endswith("every pass node held high: yes")
    assert table_row(text, "N_X")[1] == "MP0 (up)"


@pytest.mark.parametrize("name,fault", [("pass_node_on_pass_gate.cdl", "VIOLATED by MN2"),
                                        ("inner_node_on_pass_gate.cdl", "VIOLATED by MN1")])
def test_pass_gate_rule_violated(name, fault):
    text, good = run.structure_report(None, network_of(CASES / name))
    assert not good
    assert f"pass gate rule: {fault}" in text


@pytest.mark.parametrize("name,unheld", [("no_restorer.cdl", "N_X, N_XN"),
                                         ("degraded_node_on_inverter.cdl", "N_X"),
                                         ("degraded_node_on_two_inverters.cdl", "N_X")])
def test_node_without_pmos_holder_fails_structure(name, unheld):
    text, good = run.structure_report(None, network_of(CASES / name))
    assert not good
    assert "pass gate rule: met" in text
    assert f"every pass node held high: NO, not {unheld}" in text


def test_latch_on_outputs_meets_structure():
    cell, network = made_up(latch_cell, "latch_pass.cdl")
    text, good = run.structure_report(cell, network)
    assert good, text
    assert table_row(text, "X")[1] == "MN5 (down), MP5 (up)"


# extracted_style.spice holds one capacitor, 0.8 fF from n_x to VSS
def test_structure_gives_wiring_of_extracted_netlist(cell, network):
    text, good = run.structure_report(cell, network, CASES / "extracted_style.spice")
    assert good, text
    wiring = text.split("Wiring capacitance")[1]
    assert table_row(wiring, "N_X")[2] == "0.800"
    assert table_row(wiring, "VSS")[2] == "0.800"
    assert table_row(wiring, "N_XN")[2] == "none"
    assert "total wiring capacitance: 0.800 fF" in wiring


def test_structure_with_garbled_netlist_fails(cell, network, tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text((CASES / "extracted_style.spice").read_text().replace("C0 n_x VSS 0.8f", "C0 n_x VSS"))
    with pytest.raises(NetlistError, match="not NAME NODE NODE VALUE"):
        run.structure_report(cell, network, path)


def test_network_without_pass_devices_fails_structure(cell, network):
    bare = Network(network.ports, [dev for dev in network.devices if dev.name in ("MN4", "MP2")],
                   network.inputs, network.outputs)
    assert not run.structure_report(cell, bare)[1]


# CASES AND FIGHTS

def test_transitions(cell):
    assert [case.name for case in run.transitions(cell)] == [
        "afall_b1", "arise_b1", "afall_b0", "arise_b0",
        "bfall_a1", "brise_a1", "bfall_a0", "brise_a0"]


def test_fight_of_every_transition(fights):
    assert sorted(fights) == sorted(FIGHTS)
    for name, (node, device, source, holder, trigger) in FIGHTS.items():
        fight = fights[name]
        assert (fight.node, fight.direction, [dev.name for dev in fight.devices], fight.source,
                fight.holder.name, fight.trigger) == (node, "fall", [device], source, holder,
                                                      trigger)
        assert fight.other == ("N_XN" if node == "N_X" else "N_X")
        x = fight.case.end["A"] ^ fight.case.end["B"]
        assert fight.settled == {"X": x, "X_N": 1 - x}
        assert fight.outputs == fight.settled
        assert fight.name == f"{name}_{node.lower()}"


def test_fanout_fights(cell, network):
    assert [fight.name for fight in run.fanout_fights(cell, network)] == [
        "afall_b1_n_x", "arise_b1_n_xn"]


def test_two_pass_level_fights():
    cell, network = made_up(chain_cell, "pass_chain.cdl")
    found = {fight.name: fight for fight in run.fights(cell, network)}
    fight = found["crise_a1b1_n2n"]
    assert ([dev.name for dev in fight.devices], fight.source, fight.trigger, fight.holder.name,
            fight.other) == (["MN2", "MN6"], "A_N", "C", "MP3", "N2")
    fight = found["afall_b1c1_n2"]
    assert ([dev.name for dev in fight.devices], fight.trigger) == (["MN0", "MN4"], "A")
    assert "afall_b1c1_n1" in found
    offsets = run.Bench(cell, network, "unused", jobs=1).offsets(found["crise_a1b1_n2n"])
    assert offsets == {"MN2": pytest.approx(PASS_OFFSET, abs=1e-6),
                       "MN6": pytest.approx(PASS_OFFSET, abs=1e-6),
                       "MP3": pytest.approx(HOLDER_OFFSET, abs=1e-6)}


def test_latch_fights_both_directions():
    cell, network = made_up(latch_cell, "latch_pass.cdl")
    found = {fight.name: fight for fight in run.fights(cell, network)}
    fall, rise = found["afall_b1_x"], found["afall_b1_x_n"]
    assert (fall.direction, fall.holder.name, fall.sign) == ("fall", "MP5", 1)
    assert (rise.direction, rise.holder.name, rise.sign) == ("rise", "MN4", -1)
    assert len(found) == 16


# DECK WIRING

Deck = namedtuple("Deck", "folder deck files")


@pytest.fixture
def decks(monkeypatch):
    captured = []

    def fake_run_deck(folder, deck, files, fresh=False):
        captured.append(Deck(Path(folder), deck, files))
        return {"vm": VM, "v(fought)": 0.1}

    monkeypatch.setattr(spice, "run_deck", fake_run_deck)
    return captured


@pytest.mark.parametrize("name", sorted(FIGHTS))
@pytest.mark.parametrize("mode", run.DRIVER_MODES)
def test_write_deck_wiring(cell, network, fights, decks, tmp_path, name, mode):
    node, device, source, holder, trigger = FIGHTS[name]
    fight = fights[name]
    result = run.Bench(cell, network, tmp_path, jobs=1).write("slow", fight, mode)
    assert result == {"peak": None, "flipped": False}
    vm_deck, write_deck = decks
    assert vm_deck.folder == tmp_path / "slow" / f"vm_{node.lower()}"
    assert write_deck.deck == "write.sp"
    assert write_deck.folder == tmp_path / "slow" / f"write_{name}_{node.lower()}_{mode}"
    assert write_deck.files["write.sp"] == (BENCH.parent / "write.sp").read_text()

    case = params(write_deck.files["case.spice"])
    start, end = fight.case.start, fight.case.end
    assert (case["a0"], case["b0"], case["a1"], case["b1"]) == (start["A"], start["B"],
                                                                end["A"], end["B"])
    assert case["vm"] == pytest.approx(VM)
    other_rail = "a" if source == "A_N" else "a_n"
    drivers = {key: value for key, value in case.items()
               if key.startswith(("dn_", "dp_")) and value}
    assert drivers == {f"dn_{source.lower()}": pytest.approx(DRIVER_NMOS_OFFSET, abs=1e-6),
                       f"dp_{other_rail}": pytest.approx(DRIVER_PMOS_OFFSET, abs=1e-6)}

    offsets = subckt_params(write_deck.files["cell.spice"][0])
    assert offsets.pop(f"d_{device.lower()}") == pytest.approx(PASS_OFFSET, abs=1e-6)
    assert offsets.pop(f"d_{holder.lower()}") == pytest.approx(HOLDER_OFFSET, abs=1e-6)
    assert set(offsets.values()) == {0.0}
    assert gate_ties(write_deck.files["cell.spice"], network) == {}

    dut = write_deck.files["dut.spice"]
    other = "N_XN" if node == "N_X" else "N_X"
    for line in [f"Bfought fought 0 v='v(x1.{node.lower()})'",
                 f"Bother other 0 v='v(x1.{other.lower()})'",
                 ".meas tran vpeak min v(fought) from={tedge} to={tstop}",
                 f".meas tran tdrv when v({fight.case.pin.lower()}_in)={{vdd/2}} cross=1 "
                 "td={tedge}",
                 f".meas tran tpin when v({trigger.lower()})={{vdd/2}} cross=1 td={{tedge}}",
                 ".meas tran tflip when v(fought)={vm} fall=1 td={tedge}",
                 ".meas tran trestore when v(other)={0.9*vdd} rise=1 td={tedge}",
                 ".meas tran v_x find v(x) at={tstop-1e-11}",
                 ".meas tran t_x_n when v(x_n)={vdd/2} cross=1 td={tedge}"]:
        assert line in dut
    assert sorted(line.split()[2] for line in dut if line.startswith(".meas")) == sorted(
        ["vpeak", "tdrv", "tpin", "tflip", "trestore", "v_x", "v_x_n", "t_x", "t_x_n"])
    complement = next(line.split() for line in dut if line.startswith("XDA_N "))
    assert complement[2] == ("a" if mode == "chain" else "a_n_in")
    assert complement[-2:] == ["dn={dn_a_n}", "dp={dp_a_n}"]


@pytest.mark.parametrize("name", sorted(FIGHTS))
def test_fight_deck_holds_fought_holder(cell, network, fights, decks, tmp_path, name):
    node, device, source, holder, trigger = FIGHTS[name]
    fight = fights[name]
    assert run.Bench(cell, network, tmp_path, jobs=1).fight("slow", fight) == 0.1
    (deck,) = decks
    assert deck.deck == "fight.sp"
    assert deck.folder == tmp_path / "slow" / f"fight_{name}_{node.lower()}"
    assert gate_ties(deck.files["cell.spice"], network) == {holder: "VSS"}
    case = params(deck.files["case.spice"])
    end = fight.case.end
    assert (case["a0"], case["b0"], case["a1"], case["b1"]) == (end["A"], end["B"],
                                                                end["A"], end["B"])
    other_rail = "a" if source == "A_N" else "a_n"
    assert {key: value for key, value in case.items()
            if key.startswith(("dn_", "dp_")) and value} == {
        f"dn_{source.lower()}": pytest.approx(DRIVER_NMOS_OFFSET, abs=1e-6),
        f"dp_{other_rail}": pytest.approx(DRIVER_PMOS_OFFSET, abs=1e-6)}
    assert deck.files["dut.spice"][-1] == f"Bfought fought 0 v='v(x1.{node.lower()})'"


def test_rising_write_fights_latch_nmos(decks, tmp_path):
    cell, network = made_up(latch_cell, "latch_pass.cdl")
    fight = next(fight for fight in run.fights(cell, network) if fight.name == "afall_b1_x_n")
    bench = run.Bench(cell, network, tmp_path, jobs=1)
    bench.fight("slow", fight)
    bench.write("slow", fight, "chain")
    fight_deck, vm_deck, write_deck = decks

    assert gate_ties(fight_deck.files["cell.spice"], network) == {"MN4": "VDD"}
    offsets = subckt_params(write_deck.files["cell.spice"][0])
    assert offsets.pop("d_mn2") == pytest.approx(PASS_OFFSET, abs=1e-6)
    assert offsets.pop("d_mn4") == pytest.approx(LATCH_NMOS_OFFSET, abs=1e-6)
    assert set(offsets.values()) == {0.0}
    case = params(write_deck.files["case.spice"])
    assert {key: value for key, value in case.items()
            if key.startswith(("dn_", "dp_")) and value} == {
        "dp_a_n": pytest.approx(DRIVER_PMOS_OFFSET, abs=1e-6),
        "dn_a": pytest.approx(DRIVER_NMOS_OFFSET, abs=1e-6)}

    dut = write_deck.files["dut.spice"]
    assert "Bfought fought 0 v='v(x_n)'" in dut and "Bother other 0 v='v(x)'" in dut
    assert ".meas tran vpeak max v(fought) from={tedge} to={tstop}" in dut
    assert ".meas tran tflip when v(fought)={vm} rise=1 td={tedge}" in dut
    assert ".meas tran trestore when v(other)={0.1*vdd} fall=1 td={tedge}" in dut


@pytest.mark.parametrize("copy_mode,pass_sign,holder_sign", [
    ("fight", 1, 1), ("load", -1, 1), ("nominal", 0, 0)])
def test_copy_offsets(cell, network, fights, decks, tmp_path, copy_mode, pass_sign, holder_sign):
    bench = run.Bench(cell, network, tmp_path, jobs=1)
    bench.write("slow", fights["afall_b1"], "chain", copies=2, copy_mode=copy_mode)
    write_deck = decks[-1]
    assert write_deck.folder.name == f"write_afall_b1_n_x_chain_{copy_mode}_n3"
    dut = write_deck.files["dut.spice"]
    copies = [line for line in dut if line.startswith("XC")]
    assert [line.split()[:9] for line in copies] == [
        [f"XC{index}", "a", "a_n", "b", "b_n", f"c{index}_x", f"c{index}_x_n", "vdd", "0"]
        for index in (2, 3)]
    for line in copies:
        offsets = subckt_params(line)
        assert offsets.pop("d_mn0") == pytest.approx(pass_sign * PASS_OFFSET, abs=1e-6)
        assert offsets.pop("d_mp0") == pytest.approx(holder_sign * HOLDER_OFFSET, abs=1e-6)
        assert set(offsets.values()) == {0.0}
    assert len([line for line in dut if line.startswith("XLC")]) == 8


def test_offsets_follow_holder_width(cell, network, fights):
    fight = fights["afall_b1"]
    bench = run.Bench(cell, network, "unused", jobs=1)
    assert bench.offsets(fight) == {"MN0": pytest.approx(PASS_OFFSET, abs=1e-6),
                                    "MP0": pytest.approx(HOLDER_OFFSET, abs=1e-6)}
    wide = run.Bench(cell, network, "unused", holder_w=0.4, jobs=1).offsets(fight)
    assert wide["MP0"] == pytest.approx(-3 * 0.0022 / math.sqrt(0.4 * 0.13), abs=1e-6)
    assert set(run.Bench(cell, network, "unused", jobs=1, sigmas=0).offsets(fight).values()) == {0}


def test_holder_width_in_netlist(cell, network):
    lines = run.cell_subckt(cell, network, {}, holder_w=0.4)
    widths = {line.split()[0]: line.split()[6] for line in lines if line.startswith("XM")}
    assert widths["XMP0"] == widths["XMP1"] == "w=0.4u"
    assert widths["XMN0"] == "w=0.74u" and widths["XMP2"] == "w=1.12u"


def test_inverter_copies_cdl(network):
    lines = run.inverter_subckt(network, "N_X")
    assert lines[0] == ".subckt node_inverter y a vdd vss"
    assert "sg13_lv_nmos w=0.74u l=0.13u" in lines[1]
    assert "sg13_lv_pmos w=1.12u l=0.13u" in lines[2]


def test_node_without_inverter_has_no_switching_level():
    cell, network = made_up(chain_cell, "pass_chain.cdl")
    with pytest.raises(NetlistError, match="no inverter on N1"):
        run.inverter_subckt(network, "N1")


def test_driver_offset_on_each_gate():
    kit = {line.split()[0]: line.split() for line in spice.stdcell_spice().read_text().split(
        ".subckt sg13g2_inv_1 ")[1].split(".ends")[0].splitlines()[1:]}
    lines = run.driver_subckt()
    assert lines[0] == ".subckt sg13g2_inv_1_off Y A VDD VSS dn=0 dp=0"
    assert lines[1:3] == ["VN an A dc {dn}", "VP ap A dc {dp}"]
    devices = {line.split()[0]: line.split() for line in lines[3:-1]}
    assert sorted(devices) == ["XN0", "XP0"]
    assert devices["XN0"] == kit["XN0"][:2] + ["an"] + kit["XN0"][3:]
    assert devices["XP0"] == kit["XP0"][:2] + ["ap"] + kit["XP0"][3:]
    assert lines[-1] == ".ends"


# The source's inv_1 is weakened against the write, and the inv_1 on the other rail
# of its pair in the direction that rail switches.
def test_driver_offset_fights_the_write(cell, network, fights):
    bench = run.Bench(cell, network, "unused", jobs=1)
    assert bench.driver_offsets(fights["afall_b1"]) == {
        "dn_a": pytest.approx(DRIVER_NMOS_OFFSET, abs=1e-6),
        "dp_a_n": pytest.approx(DRIVER_PMOS_OFFSET, abs=1e-6)}
    assert bench.driver_offsets(fights["arise_b1"]) == {
        "dn_a_n": pytest.approx(DRIVER_NMOS_OFFSET, abs=1e-6),
        "dp_a": pytest.approx(DRIVER_PMOS_OFFSET, abs=1e-6)}
    latch, latch_network = made_up(latch_cell, "latch_pass.cdl")
    rise = next(fight for fight in run.fights(latch, latch_network)
                if fight.name == "afall_b1_x_n")
    assert run.Bench(latch, latch_network, "unused", jobs=1).driver_offsets(rise) == {
        "dp_a_n": pytest.approx(DRIVER_PMOS_OFFSET, abs=1e-6),
        "dn_a": pytest.approx(DRIVER_NMOS_OFFSET, abs=1e-6)}


def single_rail_fight(name):
    cell, network = made_up(single_rail_cell, "single_rail.cdl")
    found = {fight.name: fight for fight in run.fights(cell, network)}
    return cell, network, found[name]


# A single-rail pin has no other rail, so only its own inv_1 takes an offset. The
# single-rail cell has no nMOS holder, so its rising write is its falling one turned.
@pytest.mark.parametrize("direction,expect", [
    ("fall", {"dn_a": DRIVER_NMOS_OFFSET}),
    ("rise", {"dp_a": DRIVER_PMOS_OFFSET}),
])
def test_driver_offset_of_single_rail_pin(direction, expect):
    cell, network, fight = single_rail_fight("afall_b1c1_n_x")
    assert (fight.source, fight.direction) == ("A", "fall")
    assert cell.rail_pairs == [("A", None), ("B", "B_N"), ("C", None)]
    fight = copy.copy(fight)
    fight.direction = direction
    offsets = run.Bench(cell, network, "unused", jobs=1).driver_offsets(fight)
    assert offsets == {key: pytest.approx(value, abs=1e-6) for key, value in expect.items()}


@pytest.mark.parametrize("mode", run.DRIVER_MODES)
def test_single_rail_write_deck(decks, tmp_path, mode):
    cell, network, fight = single_rail_fight("afall_b1c1_n_x")
    run.Bench(cell, network, tmp_path, jobs=1).write("slow", fight, mode)
    case = params(decks[-1].files["case.spice"])
    rails = sorted(key for key in case if key.startswith(("dn_", "dp_")) and "drv" not in key)
    assert rails == ["dn_a", "dn_b", "dn_b_n", "dn_c", "dp_a", "dp_b", "dp_b_n", "dp_c"]
    assert {key: value for key, value in case.items()
            if key.startswith(("dn_", "dp_")) and value} == {
        "dn_a": pytest.approx(DRIVER_NMOS_OFFSET, abs=1e-6)}
    drivers = [line.split()[0] for line in decks[-1].files["dut.spice"] if line.startswith("XD")]
    assert drivers == ["XDA", "XDB", "XDB_N", "XDC"]


def test_write_bound_is_kit_max_transition():
    assert run.write_bound() == pytest.approx(2.5074e-9, rel=1e-9, abs=0)


def test_write_bound_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError):
        run.write_bound()


def test_write_bound_garbled_fails(monkeypatch, tmp_path):
    path = tmp_path.joinpath(KIT, *run.KIT_LIB.split("/"))
    path.parent.mkdir(parents=True)
    path.write_text("library (sg13g2_stdcell_slow_1p08V_125C) {\n  default_max_transition : ;\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ValueError, match="default_max_transition"):
        run.write_bound()


# WRITE JUDGEMENT

def measured(fight, vdd=VDD, peak=None, from_edge=150e-12, delay=60e-12, restore=300e-12,
             output=250e-12):
    """The measures of write.sp for a write that flipped."""
    tflip = TDRV + from_edge
    tpin = tflip - delay
    if peak is None:
        peak = 0.0 if fight.direction == "fall" else vdd
    values = {"vpeak": peak, "tdrv": TDRV, "tpin": tpin, "tflip": tflip, "trestore": tpin + restore}
    values.update({f"v_{pin.lower()}": vdd * level for pin, level in fight.settled.items()})
    values.update({f"t_{pin.lower()}": TDRV + output for pin in fight.outputs})
    return values


def latch_fight(name):
    cell, network = made_up(latch_cell, "latch_pass.cdl")
    return next(fight for fight in run.fights(cell, network) if fight.name == name)


@pytest.mark.parametrize("direction", ["fall", "rise"])
def test_judge_flip_at_switching_level(fights, direction):
    fight = fights["afall_b1"] if direction == "fall" else latch_fight("afall_b1_x_n")
    beyond = -fight.sign * 1e-4
    assert run.judge(measured(fight, peak=VM + beyond), VM, VDD, fight)["flipped"]
    assert not run.judge(measured(fight, peak=VM - beyond), VM, VDD, fight)["flipped"]
    assert not run.judge(measured(fight, peak=VM), VM, VDD, fight)["flipped"]


def test_judge_times(fights):
    fight = fights["afall_b1"]
    result = run.judge(measured(fight, from_edge=140e-12, delay=67e-12, restore=340e-12,
                                output=290e-12), VM, VDD, fight)
    assert result["flipped"]
    assert result["from_edge"] == pytest.approx(140e-12, rel=1e-9, abs=0)
    assert result["delay"] == pytest.approx(67e-12, rel=1e-9, abs=0)
    assert result["restore"] == pytest.approx(340e-12, rel=1e-9, abs=0)
    assert result["to_output"] == pytest.approx(290e-12, rel=1e-9, abs=0)


def test_judge_takes_latest_output(fights):
    fight = fights["afall_b1"]
    for late in ("t_x", "t_x_n"):
        values = measured(fight, output=200e-12)
        values[late] = TDRV + 330e-12
        assert run.judge(values, VM, VDD, fight)["to_output"] == pytest.approx(330e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("missing", ["vpeak", "tflip", "v_x", "v_x_n"])
def test_judge_missing_level_is_no_flip(fights, missing):
    values = measured(fights["afall_b1"])
    del values[missing]
    assert not run.judge(values, VM, VDD, fights["afall_b1"])["flipped"]


@pytest.mark.parametrize("missing", ["tdrv", "tpin", "trestore", "t_x", "t_x_n"])
def test_judge_missing_time_of_flip_fails(fights, missing):
    values = measured(fights["afall_b1"])
    del values[missing]
    with pytest.raises(run.MeasureError, match=missing):
        run.judge(values, VM, VDD, fights["afall_b1"], "slow/write_afall_b1_n_x_chain")


@pytest.mark.parametrize("missing", ["tdrv", "tpin", "trestore", "t_x"])
def test_judge_missing_time_without_flip_is_no_flip(fights, missing):
    values = measured(fights["afall_b1"], peak=VM + 0.01)
    del values[missing]
    assert not run.judge(values, VM, VDD, fights["afall_b1"])["flipped"]


@pytest.mark.parametrize("name", ["afall_b1", "afall_b0"])
def test_judge_wrong_rail_is_no_flip(fights, name):
    fight = fights[name]
    values = measured(fight)
    assert run.judge(values, VM, VDD, fight)["flipped"]
    values["v_x"], values["v_x_n"] = values["v_x_n"], values["v_x"]
    assert not run.judge(values, VM, VDD, fight)["flipped"]


@pytest.mark.parametrize("output", ["v_x", "v_x_n"])
def test_judge_output_settling_limit(fights, output):
    fight = fights["afall_b1"]
    for step, flips in [(0.1 * VDD - 1e-4, True), (0.1 * VDD + 1e-4, False)]:
        values = measured(fight)
        values[output] += -step if values[output] > VDD / 2 else step
        assert run.judge(values, VM, VDD, fight)["flipped"] == flips


# CANNED LOGS

# write_ok.txt holds the measures of the slow afall_b1 write in the chain arrangement,
# from a run before the inv_1 on the other rail took its offset.
# Each write_NAME_failed.txt is that log with the line of NAME replaced by the two
# lines ngspice 45 prints for a measure that failed.
def canned_log(name):
    return spice.parse_log((CASES / f"write_{name}.txt").read_text())


def test_canned_write_flips(fights):
    result = run.judge(canned_log("ok"), 0.545008, VDD, fights["afall_b1"])
    assert result["flipped"]
    assert result["from_edge"] == pytest.approx(121.16e-12, abs=1e-15)
    assert result["delay"] == pytest.approx(62.78e-12, abs=1e-15)
    assert result["restore"] == pytest.approx(334.30e-12, abs=1e-15)
    assert result["to_output"] == pytest.approx(299.21e-12, abs=1e-15)


@pytest.mark.parametrize("name", ["tflip", "v_x"])
def test_canned_failed_level_is_no_flip(fights, name):
    assert not run.judge(canned_log(f"{name}_failed"), 0.545008, VDD,
                         fights["afall_b1"])["flipped"]


@pytest.mark.parametrize("name", ["tdrv", "tpin", "trestore", "t_x", "t_x_n"])
def test_canned_failed_time_fails(fights, name):
    with pytest.raises(run.MeasureError, match=f"{name} did not measure"):
        run.judge(canned_log(f"{name}_failed"), 0.545008, VDD, fights["afall_b1"], "canned")


# CANNED BENCH

VMS = {"slow": {"N_X": 0.545, "N_XN": 0.540}, "sf_hot": {"N_X": 0.581, "N_XN": 0.575}}
CORNERS = list(VMS)
ODD = {"first": ("slow", "afall_b1", "chain"), "last": ("slow", "brise_a0", "pair")}
ODD_WRITE = {"from_edge": 200e-12, "delay": 90e-12, "restore": 400e-12, "output": 300e-12}


class Canned:
    """Figures of a canned bench: every static level 0.1 V and every write quick, unless given."""

    def __init__(self, static=None, write=None, levels=None, vm=VMS):
        self.vm = vm
        self.static = static or (lambda bench, corner, fight: 0.1)
        self.write = write or (lambda bench, corner, fight, mode, copies: measured(fight))
        self.levels = levels or {}


def odd_one(odd, static=0.2, values=None, **write):
    """One fight with its own static level and one write with its own times or measures."""
    corner, name, mode = odd

    def static_of(bench, at, fight):
        return static if (at, fight.case.name) == (corner, name) else 0.1

    def write_of(bench, at, fight, how, copies):
        if (at, fight.case.name, how) != odd:
            return measured(fight)
        return values if values is not None else measured(fight, **{**ODD_WRITE, **write})

    return Canned(static=static_of, write=write_of)


class CannedBench(run.Bench):
    canned = Canned()
    made = []

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.made.append(self)

    def switching_level(self, corner, node):
        return self.canned.vm[corner][node]

    def fight(self, corner, fight):
        return self.canned.static(self, corner, fight)

    def write(self, corner, fight, mode, copies=0, copy_mode="load"):
        values = self.canned.write(self, corner, fight, mode, copies)
        return run.judge(values, self.switching_level(corner, fight.node), self.vdd(corner),
                         fight, f"canned {corner} {fight.name} {mode}")

    def levels(self, corner, vector):
        return self.canned.levels[(corner, tuple(vector.items()))]


def canned_bench(canned):
    return type("ThisCannedBench", (CannedBench,), {"canned": canned, "made": []})


@pytest.fixture
def canned_main(monkeypatch, tmp_path):
    """run.py's main with the bench replaced by a canned one; returns status, stdout and bench."""

    def call(canned, *argv, jobs=("--jobs", "2")):
        bench_class = canned_bench(canned)
        monkeypatch.setattr(run, "Bench", bench_class)
        status = run.main([*argv, "--cell", "xor2_cpl_1", "--runs", str(tmp_path / "runs"),
                           *jobs])
        return status, bench_class.made

    return call


def report_of(tmp_path, name, variant=""):
    return (tmp_path / "runs" / "xor2_cpl_1" / variant / f"report_{name}.md").read_text()


# WORST AND LEAST PICKS

@pytest.mark.parametrize("odd", ODD.values(), ids=ODD.keys())
def test_margin_takes_worst_case(cell, network, tmp_path, odd):
    bench = canned_bench(odd_one(odd))(cell, network, tmp_path, jobs=2)
    text, ok = run.margin(bench, CORNERS, run.write_bound())
    assert ok, text
    assert table_row(text, "slow") == ["slow", "0.545", "0.200", "+0.345", "yes", "200", "yes",
                                       "90", "400"]
    assert table_row(text, "sf_hot") == ["sf_hot", "0.575", "0.100", "+0.475", "yes", "150",
                                         "yes", "60", "300"]
    assert table_row(text, odd[1])[5:] == ["0.200 / 90", "0.100 / 60"]


@pytest.mark.parametrize("odd", ODD.values(), ids=ODD.keys())
@pytest.mark.parametrize("step,ok", [(-1e-4, True), (1e-4, False)])
def test_margin_static_at_switching_level(cell, network, tmp_path, odd, step, ok):
    bench = canned_bench(odd_one(odd, static=VMS["slow"]["N_X"] + step))(cell, network, tmp_path,
                                                                         jobs=2)
    text, good = run.margin(bench, CORNERS, run.write_bound())
    assert good == ok
    assert table_row(text, "slow")[3] == ("+0.000" if ok else "-0.000")


# A rising write is held by the latch nMOS, so its static level must stay above Vm.
@pytest.mark.parametrize("level,ok,worst", [(0.6, True, "+0.055"), (VM - 1e-4, False, "-0.000")])
def test_margin_rising_fight(tmp_path, level, ok, worst):
    cell, network = made_up(latch_cell, "latch_pass.cdl")

    def static_of(bench, corner, fight):
        if fight.name == "brise_a0_x_n":
            return level
        return 0.1 if fight.direction == "fall" else 0.9

    canned = Canned(static=static_of, vm={"slow": {"X": VM, "X_N": VM}})
    text, good = run.margin(canned_bench(canned)(cell, network, tmp_path, jobs=2), ["slow"],
                            run.write_bound())
    assert good == ok
    assert table_row(text, "slow")[1:4] == ["0.545", f"{level:.3f}", worst]


def test_margin_write_without_flip_fails(cell, network, tmp_path):
    bench = canned_bench(odd_one(ODD["last"], peak=VM + 1e-4))(cell, network, tmp_path, jobs=2)
    text, ok = run.margin(bench, CORNERS, run.write_bound())
    assert not ok
    assert table_row(text, "slow")[4:] == ["NO", "-", "NO", "-", "-"]
    assert table_row(text, "brise_a0")[5] == "0.200 / -"


# A flipped write whose times did not all measure once dropped out of the worst
# delay and restore. It must stop the margin instead.
@pytest.mark.parametrize("odd", ODD.values(), ids=ODD.keys())
@pytest.mark.parametrize("name", ["tdrv", "tpin", "trestore", "t_x", "t_x_n"])
def test_margin_missing_time_fails(cell, network, tmp_path, odd, name):
    canned = odd_one(odd, values=canned_log(f"{name}_failed"))
    bench = canned_bench(canned)(cell, network, tmp_path, jobs=2)
    with pytest.raises(run.MeasureError, match=name):
        run.margin(bench, CORNERS, run.write_bound())


@pytest.mark.parametrize("name", ["tflip", "v_x"])
def test_margin_missing_level_is_no_flip(cell, network, tmp_path, name):
    canned = odd_one(ODD["first"], values=canned_log(f"{name}_failed"))
    text, ok = run.margin(canned_bench(canned)(cell, network, tmp_path, jobs=2), CORNERS,
                          run.write_bound())
    assert not ok
    assert table_row(text, "slow")[4] == "NO"


@pytest.mark.parametrize("odd", ODD.values(), ids=ODD.keys())
def test_static_margin_takes_least(cell, network, fights, tmp_path, odd):
    bench = canned_bench(odd_one(odd, static=VMS["slow"]["N_X"] + 1e-4))(cell, network, tmp_path,
                                                                         jobs=2)
    chosen = list(fights.values())
    good, margins = run.statics_everywhere(bench, CORNERS, chosen)
    assert not good
    assert min(margins) == pytest.approx(-1e-4)
    names = [fight.case.name for fight in chosen]
    assert margins.index(min(margins)) == CORNERS.index(odd[0]) * len(chosen) + names.index(odd[1])


@pytest.mark.parametrize("odd", ODD.values(), ids=ODD.keys())
def test_sweep_takes_least_margin(cell, network, tmp_path, odd):
    bench_class = canned_bench(odd_one(odd))
    rows = run.sweep(lambda width: bench_class(cell, network, tmp_path, holder_w=width, jobs=2),
                     CORNERS, [0.2])
    assert rows == [("0.20", "yes", "+0.345", "yes", "90", "400")]


@pytest.mark.parametrize("odd", ODD.values(), ids=ODD.keys())
def test_sweep_static_fail(cell, network, tmp_path, odd):
    bench_class = canned_bench(odd_one(odd, static=VMS["slow"]["N_X"] + 1e-4))
    rows = run.sweep(lambda width: bench_class(cell, network, tmp_path, holder_w=width, jobs=2),
                     CORNERS, [0.2])
    assert rows[0][1:3] == ("no", "-0.000")


def test_sweep_write_fail(cell, network, tmp_path):
    bench_class = canned_bench(odd_one(ODD["last"], peak=VM + 1e-4))
    rows = run.sweep(lambda width: bench_class(cell, network, tmp_path, holder_w=width, jobs=2),
                     CORNERS, [0.2])
    assert rows == [("0.20", "yes", "+0.345", "no", "-", "-")]


FANOUT_ODD = {"first": ("afall_b1", "chain"), "last": ("arise_b1", "pair")}


def fanout_canned(late, never):
    """Two cells: late writes at slow, and no flip at sf_hot."""

    def write_of(bench, corner, fight, mode, copies):
        if copies == 1 and (corner, fight.case.name, mode) == ("slow", *late):
            return measured(fight, from_edge=500e-12, output=600e-12)
        if copies == 1 and (corner, fight.case.name, mode) == ("sf_hot", *never):
            return measured(fight, peak=VMS["sf_hot"][fight.node] + 0.01)
        return measured(fight, from_edge=130e-12)

    return Canned(write=write_of)


@pytest.mark.parametrize("late", FANOUT_ODD.values(), ids=FANOUT_ODD.keys())
@pytest.mark.parametrize("never", FANOUT_ODD.values(), ids=FANOUT_ODD.keys())
def test_fanout_table_takes_worst_time(cell, network, tmp_path, late, never):
    bench = canned_bench(fanout_canned(late, never))(cell, network, tmp_path, jobs=2)
    text = run.fanout_table(bench, CORNERS, [1, 2], run.DRIVER_MODES, "load", run.write_bound())
    assert table_row(text, "1") == ["1", "yes / 130 / 250", "yes / 130 / 250"]
    assert table_row(text, "2") == ["2", "yes / 500 / 600", "NO / - / -"]


@pytest.mark.parametrize("bound,mark", [(501e-12, ""), (499e-12, " (late)")])
def test_fanout_table_marks_late_write(cell, network, tmp_path, bound, mark):
    bench = canned_bench(fanout_canned(FANOUT_ODD["last"], ("none", "none")))(cell, network,
                                                                              tmp_path, jobs=2)
    text = run.fanout_table(bench, ["slow"], [2], run.DRIVER_MODES, "load", bound)
    assert table_row(text, "2") == ["2", f"yes / 500{mark} / 600"]


@pytest.mark.parametrize("threshold", range(-1, 11))
def test_largest_on_grid(threshold):
    found = run.largest(lambda value: value <= threshold + 1e-9, 0, 10, 1)
    assert found == (None if threshold < 0 else threshold)


# The holder limit in main bisects 0.15 um to 8 um on a 10 nm grid.
@pytest.mark.parametrize("threshold,expect", [
    (0.149, None), (0.15, 0.15), (0.155, 0.15), (0.48, 0.48), (7.99, 7.99), (8.0, 8.0),
    (9.0, 8.0)])
def test_holder_limit_grid(threshold, expect):
    found = run.largest(lambda width: round(width, 3) <= threshold + 1e-9, 0.15, 8.0, 0.01)
    assert found == (None if expect is None else pytest.approx(expect, abs=1e-9))


# 0.15 + 8 * 0.01 is 0.22999999999999998 and 0.15 + 14 * 0.01 is 0.29000000000000004
# unrounded, so the first passes an unrounded limit and the second fails it.
@pytest.mark.parametrize("threshold", [0.23, 0.29, 0.57, 7.01])
def test_largest_returns_grid_points(threshold):
    assert run.largest(lambda width: width <= threshold, 0.15, 8.0, 0.01) == threshold
    assert run.largest(lambda width: width < threshold, 0.15, 8.0, 0.01) == round(
        threshold - 0.01, 2)


@pytest.mark.parametrize("cap", [64, 50, 1])
def test_largest_count(cap):
    for threshold in range(0, cap + 3):
        found = run.largest_count(lambda count: count <= threshold, cap)
        assert found == (None if threshold < 1 else min(threshold, cap))


# A fan-out limit allows every count up to it, so one failing count below a passing one must
# bound it. xor2_cpl_1 with its own output as the driver passes at 1 and 4 to 16 cells and
# fails at 2 and 3, where the doubling happens to try 2 first.
@pytest.mark.xfail(strict=True, reason="the search doubles and then bisects, so it never tries a "
                                       "count that it jumps over and takes the predicate as falling "
                                       "once and for all")
@pytest.mark.parametrize("failing", [3, 5, 6, 7])
def test_largest_count_holds_at_every_count_below(failing):
    assert run.largest_count(lambda count: count != failing, 16) == failing - 1


# LEVELS

def canned_levels(cell, network, corners, vectors_of=None, key=None, value=None):
    """Every net at its rail, and the net key at value in the given vectors."""
    levels = {}
    for corner in corners:
        for vector in run.vectors(cell):
            pins = cell.pin_levels(vector)
            nets = dict(pins)
            nets.update({node: level for node, (level, dev, source)
                         in network.evaluate(pins).items()})
            nets.update({pin: run.evaluate_function(cell.function[pin], pins)
                         for pin in cell.outputs})
            found = {run.probe(network, node).lower(): VDD * level for node, level in nets.items()}
            if corner == "sf_hot" and vectors_of and tuple(vector.values()) in vectors_of:
                found[key] = value
            levels[(corner, tuple(vector.items()))] = found
    return levels


B_LOW = [(0, 0), (1, 0)]
N_X_HIGH = [(0, 0), (1, 1)]
N_X_LOW = [(0, 1), (1, 0)]


@pytest.mark.parametrize("key,vectors,value,ok", [
    ("b", B_LOW, 0.0099 * VDD, True),
    ("b", B_LOW, 0.0101 * VDD, False),
    ("b_n", B_LOW, 0.9901 * VDD, True),
    ("b_n", B_LOW, 0.9899 * VDD, False),
    ("b", [(1, 0)], 0.0101 * VDD, False),
    ("x1.n_x", N_X_HIGH, 0.9901 * VDD, True),
    ("x1.n_x", [(1, 1)], 0.9899 * VDD, False),
    ("x1.n_xn", N_X_HIGH, 0.0099 * VDD, True),
    ("x1.n_xn", [(0, 0)], 0.0101 * VDD, False),
    ("x", N_X_LOW, 0.9001 * VDD, True),
    ("x", [(0, 1)], 0.8999 * VDD, False),
    ("x_n", N_X_LOW, 0.0999 * VDD, True),
    ("x_n", [(1, 0)], 0.1001 * VDD, False),
    ("x", [(1, 0)], 0.0, False),
    ("x_n", [(0, 0)], 0.0, False),
])
def test_levels_limits(cell, network, tmp_path, key, vectors, value, ok):
    canned = Canned(levels=canned_levels(cell, network, CORNERS, vectors, key, value))
    text, good = run.levels_report(canned_bench(canned)(cell, network, tmp_path, jobs=2), CORNERS)
    assert good == ok, text
    assert text.count("\n- ") == (0 if ok else len(vectors))


def test_levels_missing_net_fails(cell, network, tmp_path):
    levels = canned_levels(cell, network, CORNERS)
    del levels[("slow", (("A", 1), ("B", 1)))]["x1.n_xn"]
    with pytest.raises(KeyError):
        run.levels_report(canned_bench(Canned(levels=levels))(cell, network, tmp_path, jobs=2),
                          CORNERS)


# The latch outputs are pass nodes, so they are held to 1 % and not to the 10 % of
# an output.
@pytest.mark.parametrize("key,value,ok", [
    ("x", 0.95 * VDD, False),
    ("x", 0.9901 * VDD, True),
    ("x", 0.9899 * VDD, False),
    ("x_n", 0.0099 * VDD, True),
    ("x_n", 0.0101 * VDD, False),
])
def test_levels_output_pass_node_within_one_percent(tmp_path, key, value, ok):
    cell, network = made_up(latch_cell, "latch_pass.cdl")
    levels = canned_levels(cell, network, CORNERS, [(0, 0)], key, value)
    text, good = run.levels_report(canned_bench(Canned(levels=levels))(cell, network, tmp_path,
                                                                       jobs=2), CORNERS)
    assert good == ok, text
    assert text.count("\n- ") == (0 if ok else 1)
    assert table_row(text, key.upper())[1] == "pass node"


# COMMAND LINE

RUN_LINE = re.compile(r"^Run: `benches/write_margin/run\.py .*`, \d+\.\d min on (\d+) workers\.$")


def levels_canned(cell, network):
    return Canned(levels=canned_levels(cell, network, ["slow"]))


@pytest.mark.parametrize("part,argv", [
    ("structure", ()),
    ("levels", ()),
    ("margin", ()),
    ("sweep", ("--widths", "0.15,0.2")),
    ("fanout", ()),
])
def test_report_ends_with_run_time(cell, network, tmp_path, capsys, canned_main, part, argv):
    status, made = canned_main(levels_canned(cell, network), part, "--corner", "slow", *argv)
    assert status == 0
    last = report_of(tmp_path, part).rstrip().splitlines()[-1]
    assert RUN_LINE.match(last).group(1) == "2"
    assert capsys.readouterr().out.rstrip().splitlines()[-1] == last


def test_default_jobs_follow_affinity(monkeypatch, cell, network, tmp_path, canned_main):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0})
    assert spice.workers() == 1
    assert run.Bench(cell, network, tmp_path).jobs == 1
    status, made = canned_main(Canned(), "margin", "--corner", "slow", jobs=())
    assert status == 0
    assert [bench.jobs for bench in made] == [1]
    assert RUN_LINE.match(report_of(tmp_path, "margin").rstrip().splitlines()[-1]).group(1) == "1"


# The margin table gives the write from the driver's input to Vm against the
# kit's max_transition.
@pytest.mark.parametrize("step,status,within", [(-1e-12, 0, "yes"), (1e-12, 1, "NO")])
def test_margin_write_bound(tmp_path, capsys, canned_main, step, status, within):
    from_edge = run.write_bound() + step
    canned = odd_one(ODD["last"], static=0.1, from_edge=from_edge)
    assert canned_main(canned, "margin", "--corner", "slow")[0] == status
    text = report_of(tmp_path, "margin")
    assert "within 2507 ps" in text
    assert table_row(text, "slow")[5:7] == [f"{from_edge * 1e12:.0f}", within]


def test_margin_missing_time_stops_main(canned_main):
    canned = odd_one(ODD["first"], values=canned_log("tpin_failed"))
    with pytest.raises(run.MeasureError, match="tpin"):
        canned_main(canned, "margin", "--corner", "slow")


def fanout_in_bound(limit, step=0.0):
    """Writes up to limit cells in time, past it no flip; with a step, just inside and just
    past the bound instead."""

    def write_of(bench, corner, fight, mode, copies):
        if step:
            late = copies + 1 > limit
            return measured(fight, from_edge=run.write_bound() + (step if late else -step))
        if copies + 1 <= limit:
            return measured(fight)
        return measured(fight, peak=VMS["slow"][fight.node] + 0.01)

    return Canned(write=write_of)


@pytest.fixture
def stated(monkeypatch):
    """The committed description with its [fanout] table replaced."""
    load = cells.load

    def state(table):
        monkeypatch.setattr(run.cells, "load",
                            lambda name, root=ROOT: dataclasses.replace(load(name, root),
                                                                        fanout=table))

    return state


def search_line(found, stated):
    return (f"within the bound at every corner: {found}, "
            f"stated in the cell's description: {stated}\n")


@pytest.mark.parametrize("limit,step,status,found", [
    (0, 0.0, 1, "none"),
    (0, 1e-12, 1, "none"),
    (3, 0.0, 0, "3"),
    (3, 1e-12, 0, "3"),
    (10, 0.0, 0, "4 (cap reached)"),
])
def test_fanout_search_status(tmp_path, canned_main, stated, limit, step, status, found):
    stated({"limit": 3, "basis": "interim"})
    assert canned_main(fanout_in_bound(limit, step), "fanout", "--corner", "slow",
                       "--fanout-cap", "4")[0] == status
    assert search_line(found, 3) in report_of(tmp_path, "fanout")


# The committed description states the limit, and a found limit below it fails.
@pytest.mark.parametrize("step", [0.0, 1e-12], ids=["no_flip", "late"])
@pytest.mark.parametrize("offset,status", [(-1, 1), (0, 0), (1, 0)],
                         ids=["below", "equal", "above"])
def test_fanout_against_stated_limit(cell, tmp_path, canned_main, step, offset, status):
    limit = cell.fanout["limit"]
    found = canned_main(fanout_in_bound(limit + offset, step), "fanout", "--corner", "slow")
    assert found[0] == status
    assert search_line(limit + offset or "none", limit) in report_of(tmp_path, "fanout")


def test_fanout_cap_below_stated_limit_fails(tmp_path, canned_main, stated):
    limit = 3
    stated({"limit": limit, "basis": "delay against STA"})
    cap = limit - 1
    assert canned_main(fanout_in_bound(64), "fanout", "--corner", "slow", "--fanout-cap",
                       str(cap))[0] == 1
    assert search_line(f"{cap} (cap reached)", limit) in report_of(tmp_path, "fanout")


# The search stands against a stated limit, so a description that states none, or states
# no count of at least one cell, stops the run before any simulation.
@pytest.mark.parametrize("table", [{}, {"basis": "interim"}, {"limit": "eleven"}, {"limit": 0},
                                   {"limit": -1}, {"limit": 2.5}, {"limit": True}],
                         ids=["no_table", "no_limit", "text", "zero", "negative", "fraction",
                              "boolean"])
def test_fanout_without_good_stated_limit_fails(canned_main, stated, table):
    stated(table)
    with pytest.raises(ValueError, match="must be a count of at least 1"):
        canned_main(fanout_in_bound(3), "fanout", "--corner", "slow", "--fanout-cap", "4")


def test_fanout_counts_gate_nothing(cell, tmp_path, canned_main):
    assert canned_main(fanout_in_bound(0), "fanout", "--corner", "slow",
                       "--fanout-counts", "1,2")[0] == 0
    text = report_of(tmp_path, "fanout")
    assert "largest fan-out" not in text
    assert table_row(text, "1") == ["1", "NO / - / -"]
    assert table_row(text, "2") == ["2", "NO / - / -"]


def sweep_canned(threshold, flips_up_to=40.0):
    """Static levels below Vm up to the threshold holder width, writes flipping up to another."""

    def static_of(bench, corner, fight):
        return 0.1 if bench.holder_w <= threshold + 1e-9 else 0.6

    def write_of(bench, corner, fight, mode, copies):
        if bench.holder_w <= flips_up_to + 1e-9:
            return measured(fight)
        return measured(fight, peak=VMS["slow"][fight.node] + 0.01)

    return Canned(static=static_of, write=write_of)


@pytest.mark.parametrize("threshold,flips_up_to,status", [
    (0.2, 40.0, 0),
    (0.19, 40.0, 1),
    (0.5, 0.15, 1),
    (0.5, 0.2, 0),
])
def test_sweep_status(tmp_path, canned_main, threshold, flips_up_to, status):
    assert canned_main(sweep_canned(threshold, flips_up_to), "sweep", "--corner", "slow",
                       "--widths", "0.15,0.2,0.25")[0] == status
    text = report_of(tmp_path, "sweep")
    assert f"at every corner: {threshold:.2f} um (chosen 0.20 um)" in text


def test_sweep_limit_equal_to_chosen_holder(tmp_path, canned_main):
    schematic = CASES / "holder_023.cdl"
    status, made = canned_main(sweep_canned(0.23), "sweep", "--corner", "slow", "--widths",
                               "0.15,0.23", "--schematic", str(schematic))
    assert "0.23 um (chosen 0.23 um)" in report_of(tmp_path, "sweep", "holder_023")
    assert status == 0


@pytest.mark.parametrize("argv", [
    ["nopart", "--cell", "xor2_cpl_1"],
    ["structure", "--cell", "nocell_1"],
    ["structure", "--cell", "xor2_cpl_1", "--corner", "nocorner"],
    ["structure", "--cell", "xor2_cpl_1", "--schematic", "nocell_1.cdl"],
    ["margin", "--cell", "xor2_cpl_1", "--netlist", "nocell_1.spice"],
])
def test_command_line_errors(tmp_path, argv):
    with pytest.raises(SystemExit) as error:
        run.main([*argv, "--runs", str(tmp_path)])
    assert error.value.code == 2


def test_error_exits_with_status_2(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(EXTRACTED.read_text().replace("X3 A__s0 B__g", "X3 A__s0 X__g"))
    result = subprocess.run([sys.executable, str(BENCH), "margin", "--cell", "xor2_cpl_1",
                             "--corner", "slow", "--netlist", str(broken), "--runs",
                             str(tmp_path / "runs"), "--jobs", "1"],
                            capture_output=True, text=True, check=False, cwd=ROOT)
    assert result.returncode == 2, result.stderr
    assert result.stderr.startswith("run.py: ")
    assert "X3 matches 0 schematic devices" in result.stderr


# RESTORED LEVEL AT THE SLOW CORNER

# no_restorer.cdl once passed the structure and levels parts with exit status 0
# while N_X settled a threshold below VDD.
def run_levels(tmp_path, part, schematic=None):
    argv = [part, "--cell", "xor2_cpl_1", "--corner", "slow", "--runs", str(tmp_path),
            "--jobs", "2"]
    if schematic:
        argv += ["--schematic", str(schematic)]
    return run.main(argv)


def test_no_restorer_fails_structure(tmp_path, capsys):
    assert run_levels(tmp_path, "structure", CASES / "no_restorer.cdl") != 0
    assert "every pass node held high: NO, not N_X, N_XN" in capsys.readouterr().out


def test_no_restorer_fails_levels(tmp_path, capsys):
    assert run_levels(tmp_path, "levels", CASES / "no_restorer.cdl") != 0
    out = capsys.readouterr().out
    assert "at every corner: NO" in out
    high = [float(value) for value in re.findall(r"^- N_X at ([0-9.]+) V for", out, re.MULTILINE)]
    assert len(high) == 2
    assert all(0.85 < value < 0.95 for value in high)


def test_committed_cell_passes_structure_and_levels(tmp_path, capsys):
    assert run_levels(tmp_path, "structure") == 0
    assert run_levels(tmp_path, "levels") == 0
    assert "at every corner: yes" in capsys.readouterr().out


# SECOND SIMULATION AT THE SLOW CORNER

def simulate(folder, deck, text, files):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit().read_text())
    for name, lines in files.items():
        (folder / name).write_text("\n".join(lines) + "\n")
    (folder / deck).write_text(text)
    env = dict(os.environ, PDK_ROOT=str(spice.pdk_root()), PDK=KIT)
    result = subprocess.run(["ngspice", deck], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, check=False)
    log = result.stdout + result.stderr
    (folder / Path(deck).with_suffix(".log")).write_text(log)
    assert result.returncode == 0, log
    return spice.parse_log(log)


RAMP_DECK = """switching level of the node inverter on a slow input ramp
.include corner.spice
.include cell.spice

VDD vdd 0 {vdd}
VIN in 0 pwl(0 0 10u {vdd})
X1 out in vdd 0 node_inverter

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


def test_switching_level_against_slow_ramp(cell, network, tmp_path):
    """Vm from the DC sweep of vm.sp, against the input level where the output of the same
    inverter crosses its input on a 10 us ramp, where the inverter's own charge is negligible."""
    bench = run.Bench(cell, network, tmp_path / "runs", jobs=1)
    vm = bench.switching_level("slow", "N_X")
    files = {"corner.spice": spice.corner_lines("slow"),
             "cell.spice": run.inverter_subckt(network, "N_X")}
    values = simulate(tmp_path / "ramp", "ramp.sp", RAMP_DECK, files)
    assert values["vcross"] == pytest.approx(vm, abs=3e-3)
    assert values["tcross"] / 10e-6 * VDD == pytest.approx(values["vcross"], abs=1e-3)


# The fought node of afall_b1 forced by VN. The pull-down of A's inv_1, the pass
# device MN0 and the held holder MP0 are written out with the sizes of the device
# table, and the level is where VN carries no current.
BALANCE_DECK = """pull-down path of afall_b1 against its held holder
.include corner.spice

VDD vdd 0 {{vdd}}

* DRIVER OF A, INPUT HIGH
VGD gd 0 {{vdd{driver:+.6f}}}
XDN a gd 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XDP a vdd vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* PASS DEVICE, GATE ON B HIGH
VGP gp 0 {{vdd{pass_device:+.6f}}}
XPASS n gp a 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* HOLDER, GATE HELD AT VSS
VGR gr 0 {holder:.6f}
XHOLD n gr vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 m=1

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


def test_static_fight_against_current_balance(cell, network, fights, tmp_path):
    """fight.sp's operating point of the whole cell with its drivers, against the level where
    the pull-down current of A's driver and MN0 equals the current of the held MP0, with and
    without the 3 sigma offsets."""
    levels = {}
    for sigmas in (3.0, 0.0):
        bench = run.Bench(cell, network, tmp_path / f"sigma{sigmas:g}", jobs=1, sigmas=sigmas)
        level = bench.fight("slow", fights["afall_b1"])
        scale = sigmas / 3
        deck = BALANCE_DECK.format(driver=scale * DRIVER_NMOS_OFFSET,
                                   pass_device=scale * PASS_OFFSET, holder=scale * HOLDER_OFFSET)
        balance = simulate(tmp_path / f"balance{sigmas:g}", "balance.sp", deck,
                           {"corner.spice": spice.corner_lines("slow")})["vbalance"]
        assert level == pytest.approx(balance, abs=2e-3)
        levels[sigmas] = level

    # the offsets weaken the pull-down, so they must raise the level
    assert levels[3.0] - levels[0.0] > 0.01


# Worked from the device table: the driver input, the pin that starts the write with
# its edge, the fought node and the other node of each case.
WAVE_CASES = {
    ("arise_b0", "chain"): (("v(a_in)", -1), ("v(a_n)", -1), "v(x1.n_x)", "v(x1.n_xn)"),
    ("bfall_a0", "pair"): (("v(b_in)", 1), ("v(b_n)", 1), "v(x1.n_xn)", "v(x1.n_x)"),
}
PROBES = ["v(a_in)", "v(b_in)", "v(a_n)", "v(b_n)", "v(x1.n_x)", "v(x1.n_xn)", "v(x)", "v(x_n)"]


def crossing(time, wave, level, after, sense):
    """First time after `after` that wave passes level, rising for sense 1 and falling for -1."""
    above = sense * (wave - level) > 0
    for index in range(1, len(time)):
        if time[index] > after and above[index] and not above[index - 1]:
            fraction = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise AssertionError(f"no crossing of {level} V")


@pytest.mark.parametrize("name,mode", WAVE_CASES)
def test_write_measures_against_waveform(cell, network, fights, tmp_path, name, mode):
    """The .meas figures of write.sp, as judge reports them, against the crossings found in
    the waveform of the same deck, written out with wrdata and read by numpy."""
    (driver, driver_sense), (pin, sense), fought, other = WAVE_CASES[(name, mode)]
    fight = fights[name]
    bench = run.Bench(cell, network, tmp_path / "runs", jobs=1)
    vm = bench.switching_level("slow", fight.node)
    result = bench.write("slow", fight, mode)

    folder = bench.folder("slow", f"write_{fight.name}_{mode}")
    deck = (folder / "write.sp").read_text().replace(
        "\nrun\n", "\nrun\nset wr_singlescale\nset wr_vecnames\n"
        f"wrdata wave.txt {' '.join(PROBES)}\n")
    assert "wrdata" in deck
    simulate(folder, "wave.sp", deck, {})
    data = np.loadtxt(folder / "wave.txt", skiprows=1)
    time = data[:, 0]
    wave = dict(zip(PROBES, data[:, 1:].T))

    tedge, tstop = run.TEDGE, run.TEDGE + run.WINDOW
    tdrv = crossing(time, wave[driver], VDD / 2, tedge, driver_sense)
    tpin = crossing(time, wave[pin], VDD / 2, tedge, sense)
    tflip = crossing(time, wave[fought], vm, tedge, -1)
    trestore = crossing(time, wave[other], 0.9 * VDD, tedge, 1)
    end = np.searchsorted(time, tstop - 1e-11)
    x = fight.case.end["A"] ^ fight.case.end["B"]
    outputs = [crossing(time, wave[probe], VDD / 2, tedge, 1 if level else -1)
               for probe, level in (("v(x)", x), ("v(x_n)", 1 - x))]

    assert result["flipped"]
    assert tdrv == pytest.approx(TDRV, abs=1e-12)
    assert result["from_edge"] == pytest.approx(tflip - tdrv, abs=1e-12)
    assert result["delay"] == pytest.approx(tflip - tpin, abs=1e-12)
    assert result["restore"] == pytest.approx(trestore - tpin, abs=1e-12)
    assert result["to_output"] == pytest.approx(max(outputs) - tdrv, abs=1e-12)
    assert result["peak"] == pytest.approx(wave[fought][time >= tedge].min(), abs=1e-3)
    assert abs(wave["v(x)"][end] - VDD * x) < 0.1 * VDD
    assert abs(wave["v(x_n)"][end] - VDD * (1 - x)) < 0.1 * VDD


# EXTRACTED NETLIST

def test_extracted_devices_take_schematic_offsets(cell, network):
    lines = run.extracted_subckt(EXTRACTED, cell, network, {"MN0": -0.0377, "MP0": -0.0409})
    text = "\n".join(lines)

    # MN0 is X3 (gate B, channel A and N_X), MP0 is X1 (holder of N_X)
    assert "VX3 g_x3 B__g dc {d_mn0}" in text
    assert "X3 A__s0 g_x3 n_x__d1 VSS__w sg13_lv_nmos w=0.74u l=0.13u" in text
    assert "VX1 g_x1 n_xn dc {d_mp0}" in text
    header = subckt_params(lines[0])
    assert (header["d_mn0"], header["d_mp0"], header["d_mn1"]) == (-0.0377, -0.0409, 0)

    # both fingers of MP2 take its offset, and R and C lines pass through
    assert text.count("dc {d_mp2}") == 2
    assert "Rw0 A A__s0 9.65" in text and "C0 n_x VSS 0.8f" in text


def test_extracted_held_holder_is_tied_to_vss(cell, network):
    held = next(dev for dev in network.devices if dev.name == "MP0")
    text = "\n".join(run.extracted_subckt(EXTRACTED, cell, network, {}, held=held))
    assert "VX1 g_x1 VSS dc {d_mp0}" in text
    assert "VX0 g_x0 n_x dc {d_mp1}" in text


def test_extracted_netlist_in_bench(cell, network, fights):
    bench = run.Bench(cell, network, "unused", netlist=EXTRACTED, jobs=1)
    lines = bench.files("slow", bench.offsets(fights["afall_b1"]))["cell.spice"]
    assert "VX3 g_x3 B__g dc {d_mn0}" in lines
    assert subckt_params(lines[0])["d_mn0"] == pytest.approx(PASS_OFFSET, abs=1e-6)


def test_extracted_netlist_has_no_holder_sweep(cell, network):
    bench = run.Bench(cell, network, "unused", netlist=EXTRACTED, holder_w=0.3, jobs=1)
    with pytest.raises(ValueError, match="own holder width"):
        bench.files("slow", {})
