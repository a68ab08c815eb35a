import itertools
from pathlib import Path

import pytest

from trpass import ROOT, cells
from trpass.netlist import (Network, NetlistError, evaluate_function, extracted_devices, wiring_capacitance,
                            read_cdl, to_um)

CASES = Path(__file__).parent / "cases" / "write_margin"
CDL = ROOT / "cells" / "xor2_cpl_1" / "xor2_cpl_1.cdl"
EXTRACTED = CASES / "extracted_style.spice"


def network_of(path):
    ports, pininfo, devices = read_cdl(path)
    inputs = [pin for pin in ports if pininfo.get(pin) == "I"]
    outputs = [pin for pin in ports if pininfo.get(pin) == "O"]
    return Network(ports, devices, inputs, outputs)


def levels(**pins):
    return dict(pins)


def rails(**pins):
    """Levels of true pins, each complement pin the inverse of its true pin."""
    found = {}
    for pin, level in pins.items():
        found[pin] = level
        found[f"{pin}_N"] = 1 - level
    return found


def names(devices):
    return [dev.name for dev in devices]


def fight_rows(found):
    return [(node, direction, names(devices), source, holder.name)
            for node, direction, devices, source, holder in found]


@pytest.fixture(scope="module")
def xor2():
    return network_of(CDL)


# READING

def test_committed_cdl_sizes(xor2):
    sizes = {dev.name: (dev.kind, dev.w, dev.l, dev.m, dev.ng) for dev in xor2.devices}
    assert sizes["MN0"] == ("n", pytest.approx(0.74), pytest.approx(0.13), 1, 1)
    assert sizes["MP0"] == ("p", pytest.approx(0.20), pytest.approx(0.13), 1, 1)
    assert sizes["MP2"] == ("p", pytest.approx(1.12), pytest.approx(0.13), 1, 1)
    assert names(xor2.devices) == ["MN0", "MN1", "MN2", "MN3", "MP0", "MP1",
                                   "MN4", "MP2", "MN5", "MP3"]


def test_read_cdl_ports_and_pins():
    ports, pininfo, devices = read_cdl(CDL)
    assert ports == ["A", "A_N", "B", "B_N", "X", "X_N", "VDD", "VSS"]
    assert pininfo == {"A": "I", "A_N": "I", "B": "I", "B_N": "I", "X": "O", "X_N": "O",
                       "VDD": "B", "VSS": "B"}
    first = devices[0]
    assert (first.d, first.g, first.s, first.b, first.model) == ("N_X", "B", "A", "VSS",
                                                                 "sg13_lv_nmos")


@pytest.mark.parametrize("text,um", [("0.74u", 0.74), ("740.00n", 0.74), ("7.4e-07", 0.74),
                                     ("130n", 0.13)])
def test_to_um(text, um):
    assert to_um(text) == pytest.approx(um)


@pytest.mark.parametrize("netlist", ["empty", "instance_devices.cdl"])
def test_netlist_without_transistors_fails(tmp_path, netlist):
    path = CASES / netlist
    if netlist == "empty":
        path = tmp_path / "empty.cdl"
        path.write_text("")
    with pytest.raises(NetlistError, match="no M device lines"):
        read_cdl(path)


def test_missing_cdl_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_cdl(tmp_path / "nocell_1.cdl")


@pytest.mark.parametrize("line,error", [
    ("MN0 N_X B A VSS sg13_lv_nmos m=1 l=0.13u ng=1", KeyError),
    ("MN0 N_X B A VSS sg13_lv_nmos m=1 w=0.74um l=0.13u ng=1", ValueError),
    ("MN0 N_X B A VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=one", ValueError),
    ("MN0 N_X B A VSS sg13_hv_nmos m=1 w=0.74u l=0.13u ng=1", NetlistError),
    ("MN0 N_X B A VSS", NetlistError),
    ("MN0 N_X B A VSS sg13_lv_nmos m=1 w=0.74u l 0.13u ng=1", ValueError),
], ids=["no_width", "unit", "fingers", "model", "short", "no_equals"])
def test_garbled_device_line_fails(tmp_path, line, error):
    path = tmp_path / "garbled.cdl"
    path.write_text("\n".join(line if row.startswith("MN0 ") else row
                              for row in CDL.read_text().splitlines()))
    with pytest.raises(error):
        read_cdl(path)


def test_second_subcircuit_in_file_fails():
    with pytest.raises(NetlistError, match="more than one subcircuit"):
        read_cdl(CASES / "two_subckts.cdl")


def test_network_needs_every_pin_as_port():
    ports, pininfo, devices = read_cdl(CDL)
    with pytest.raises(NetlistError, match="no port C"):
        Network(ports, devices, ["A", "A_N", "B", "B_N", "C"], ["X", "X_N"])
    with pytest.raises(NetlistError, match="no port VSS"):
        Network(ports[:-1], devices, ["A", "A_N", "B", "B_N"], ["X", "X_N"])


def test_from_cell_checks_port_order(tmp_path):
    cell = cells.load("xor2_cpl_1")
    assert names(Network.from_cell(cell).devices) == names(network_of(CDL).devices)
    swapped = tmp_path / "swapped.cdl"
    swapped.write_text(CDL.read_text().replace("A A_N B B_N X X_N", "A_N A B B_N X X_N", 1))
    with pytest.raises(NetlistError, match="ports"):
        Network.from_cell(cell, swapped)


# STRUCTURE

def test_committed_cdl_structure(xor2):
    assert names(xor2.pass_devices) == ["MN0", "MN1", "MN2", "MN3"]
    assert xor2.pass_nodes == ["N_X", "N_XN"]
    assert {node: {side: dev.name for side, dev in pair.items()}
            for node, pair in xor2.holders.items()} == {"N_X": {"up": "MP0"},
                                                        "N_XN": {"up": "MP1"}}
    assert {node: names(pair) for node, pair in xor2.inverters.items()} == {
        "N_X": ["MN4", "MP2"], "N_XN": ["MN5", "MP3"]}
    assert xor2.pass_fed_pins == ["A", "A_N"]
    assert xor2.restored_nodes() == ["N_X", "N_XN"]
    assert xor2.gate_loads("N_X") == [("MP1", "holder of N_XN"), ("MN4", "inverter to X"),
                                      ("MP2", "inverter to X")]
    assert xor2.pass_gate_faults() == []


def test_pass_node_on_pass_gate_is_a_fault():
    network = network_of(CASES / "pass_node_on_pass_gate.cdl")
    assert ("MN2", "PASS GATE") in network.gate_loads("N_X")
    assert network.pass_gate_faults() == ["MN2"]


def test_inner_node_on_pass_gate_is_a_fault():
    network = network_of(CASES / "inner_node_on_pass_gate.cdl")
    assert network.pass_nodes == ["N_X"]
    assert network.pass_gate_faults() == ["MN1"]


@pytest.mark.parametrize("name", ["degraded_node_on_inverter.cdl",
                                  "degraded_node_on_two_inverters.cdl", "no_restorer.cdl"])
def test_unheld_node_meets_pass_gate_rule(name):
    network = network_of(CASES / name)
    assert network.pass_gate_faults() == []
    assert network.holders == {}
    assert network.restored_nodes() == []


def test_unheld_node_has_no_fight():
    network = network_of(CASES / "no_restorer.cdl")
    assert network.fights(rails(A=1, B=1), rails(A=0, B=1)) == []


def test_holder_written_source_first():
    network = network_of(CASES / "holder_source_first.cdl")
    assert {node: pair["up"].name for node, pair in network.holders.items()} == {
        "N_X": "MP0", "N_XN": "MP1"}


def test_inverter_written_source_first():
    network = network_of(CASES / "inverter_source_first.cdl")
    assert {node: names(pair) for node, pair in network.inverters.items()} == {
        "N_X": ["MN4", "MP2"], "N_XN": ["MN5", "MP3"]}
    assert network.pass_gate_faults() == []


@pytest.mark.parametrize("name,node,expect", [
    ("holder_source_first.cdl", "N_XN", ("MP0", "holder of N_X")),
    ("inverter_source_first.cdl", "N_X", ("MN4", "inverter to X")),
    ("inverter_source_first.cdl", "N_X", ("MP2", "inverter to X")),
])
def test_gate_load_names_driven_node_written_source_first(name, node, expect):
    assert expect in network_of(CASES / name).gate_loads(node)


# SWITCH-LEVEL VALUES

def test_xor2_values_on_every_vector(xor2):
    for a, b in itertools.product((0, 1), repeat=2):
        values = xor2.evaluate(rails(A=a, B=b))
        through = {node: (level, dev.name, source) for node, (level, dev, source) in values.items()}
        if b:
            assert through == {"N_X": (a, "MN0", "A"), "N_XN": (1 - a, "MN2", "A_N")}
        else:
            assert through == {"N_X": (1 - a, "MN1", "A_N"), "N_XN": (a, "MN3", "A")}


def test_unselected_nodes_float(xor2):
    assert xor2.evaluate(levels(A=1, A_N=0, B=0, B_N=0)) == {}


def test_two_pass_levels():
    network = network_of(CASES / "pass_chain.cdl")
    assert network.pass_nodes == ["N1", "N1N", "N2", "N2N"]
    assert network.pass_gate_faults() == []
    values = network.evaluate(rails(A=1, B=1, C=1))
    assert {node: (level, dev.name, source) for node, (level, dev, source) in values.items()} == {
        "N1": (1, "MN0", "A"), "N1N": (0, "MN2", "A_N"),
        "N2": (1, "MN4", "N1"), "N2N": (0, "MN6", "N1N")}
    devices, pin = network.path(values, "N2")
    assert (names(devices), pin) == (["MN0", "MN4"], "A")
    devices, pin = network.path(values, "N2N")
    assert (names(devices), pin) == (["MN2", "MN6"], "A_N")


def test_two_pass_levels_floating_node():
    network = network_of(CASES / "pass_chain.cdl")
    values = network.evaluate(levels(A=1, A_N=0, B=1, B_N=0, C=0, C_N=0))
    assert sorted(values) == ["N1", "N1N"]


def test_two_pass_levels_fights():
    network = network_of(CASES / "pass_chain.cdl")
    found = network.fights(rails(A=1, B=1, C=1), rails(A=0, B=1, C=1))
    assert fight_rows(found) == [("N1", "fall", ["MN0"], "A", "MP0"),
                                 ("N2", "fall", ["MN0", "MN4"], "A", "MP2")]
    found = network.fights(rails(A=1, B=1, C=0), rails(A=1, B=1, C=1))
    assert fight_rows(found) == [("N2N", "fall", ["MN2", "MN6"], "A_N", "MP3")]


def test_latch_on_output_ports():
    network = network_of(CASES / "latch_pass.cdl")
    assert network.pass_nodes == ["X", "X_N"]
    assert {node: {side: dev.name for side, dev in pair.items()}
            for node, pair in network.holders.items()} == {
        "X": {"up": "MP5", "down": "MN5"}, "X_N": {"up": "MP4", "down": "MN4"}}
    assert {node: names(pair) for node, pair in network.inverters.items()} == {
        "X": ["MN4", "MP4"], "X_N": ["MN5", "MP5"]}
    assert network.pass_gate_faults() == []


# A falling write fights the latch pMOS on the node, a rising one the latch nMOS.
@pytest.mark.parametrize("start,end,expect", [
    (1, 0, [("X", "fall", ["MN0"], "A", "MP5"), ("X_N", "rise", ["MN2"], "A_N", "MN4")]),
    (0, 1, [("X", "rise", ["MN0"], "A", "MN5"), ("X_N", "fall", ["MN2"], "A_N", "MP4")]),
])
def test_latch_fights(start, end, expect):
    network = network_of(CASES / "latch_pass.cdl")
    assert fight_rows(network.fights(rails(A=start, B=1), rails(A=end, B=1))) == expect


def test_node_driven_to_both_levels_fails():
    network = network_of(CASES / "both_levels.cdl")
    assert network.evaluate(levels(A=1, A_N=0, B=1, C=0))["N_Y"][0] == 1
    assert network.evaluate(levels(A=1, A_N=0, B=0, C=1))["N_Y"][0] == 0
    assert network.evaluate(levels(A=1, A_N=1, B=1, C=1))["N_Y"][0] == 1
    with pytest.raises(NetlistError, match="N_Y is driven to both levels"):
        network.evaluate(levels(A=1, A_N=0, B=1, C=1))


def test_unchanged_vector_has_no_fight(xor2):
    assert xor2.fights(rails(A=1, B=1), rails(A=1, B=1)) == []


def test_rising_node_without_nmos_holder_is_no_fight(xor2):
    found = xor2.fights(rails(A=0, B=1), rails(A=1, B=1))
    assert fight_rows(found) == [("N_XN", "fall", ["MN2"], "A_N", "MP1")]


# BOOLEAN FUNCTIONS

@pytest.mark.parametrize("text,pins,value", [
    ("!A & B", {"A": 0, "B": 0}, 0),
    ("!A & B", {"A": 0, "B": 1}, 1),
    ("!(A & B)", {"A": 0, "B": 0}, 1),
    ("A | B & C", {"A": 1, "B": 0, "C": 0}, 1),
    ("(A | B) & C", {"A": 1, "B": 0, "C": 0}, 0),
    ("A ^ B | C", {"A": 1, "B": 1, "C": 1}, 1),
    ("A ^ (B | C)", {"A": 1, "B": 1, "C": 1}, 0),
    ("!!A", {"A": 1}, 1),
    ("((A))", {"A": 0}, 0),
    ("A ^ B ^ C", {"A": 1, "B": 1, "C": 1}, 1),
    ("1", {}, 1),
    ("0", {}, 0),
    ("!0", {}, 1),
    ("A & 1", {"A": 1}, 1),
    ("A | 0", {"A": 0}, 0),
    ("A&B", {"A": 1, "B": 1}, 1),
])
def test_function_value(text, pins, value):
    assert evaluate_function(text, pins) == value


# The Liberty Reference Manual (pin group, function attribute) takes inversion first,
# then XOR, then AND, then OR. Each vector tells the two bindings apart.
@pytest.mark.parametrize("text,pins,value", [
    ("A & B ^ C", {"A": 0, "B": 1, "C": 1}, 0),
    ("A ^ B & C", {"A": 1, "B": 0, "C": 0}, 0),
    ("A | B ^ C", {"A": 1, "B": 1, "C": 1}, 1),
    ("A ^ B | C", {"A": 1, "B": 0, "C": 1}, 1),
])
def test_function_xor_before_and(text, pins, value):
    assert evaluate_function(text, pins) == value


def test_cell_functions_on_every_vector():
    cell = cells.load("xor2_cpl_1")
    for a, b in itertools.product((0, 1), repeat=2):
        pins = rails(A=a, B=b)
        assert evaluate_function(cell.function["X"], pins) == a ^ b
        assert evaluate_function(cell.function["X_N"], pins) == 1 - (a ^ b)
        assert evaluate_function(cell.legal, pins) == 1
    assert evaluate_function(cell.legal, levels(A=1, A_N=1, B=0, B_N=1)) == 0


def test_function_unknown_pin_fails():
    with pytest.raises(NetlistError, match="unknown pin C"):
        evaluate_function("A & C", {"A": 1, "B": 1})


@pytest.mark.parametrize("text", ["A &", "& A", "A B", "(A & B", "A & B)", "A + B", "A'",
                                  "A & & B", "2", "A $ B", "()", "10"])
def test_garbled_function_fails(text):
    with pytest.raises(NetlistError, match="cannot read|unbalanced"):
        evaluate_function(text, {"A": 1, "B": 0})


@pytest.mark.parametrize("text", ["", "   "])
def test_empty_function_fails(text):
    with pytest.raises(NetlistError):
        evaluate_function(text, {"A": 1})


# EXTRACTED NETLISTS

def test_extracted_devices_match_the_schematic(xor2):
    lines, matches = extracted_devices(EXTRACTED, "xor2_cpl_1", xor2)
    by_instance = {lines[index].split()[0]: dev.name for index, dev in matches.items()}
    assert by_instance == {"X0": "MP1", "X1": "MP0", "X2": "MN3", "X3": "MN0", "X4": "MN1",
                           "X5": "MN2", "X6": "MN4", "X7": "MP2", "X8": "MP2", "X9": "MN5",
                           "X10": "MP3"}
    assert lines[0].startswith(".subckt xor2_cpl_1 A A_N")
    assert lines[-1] == ".ends xor2_cpl_1"
    assert "Rw0 A A__s0 9.65" in lines and "C0 n_x VSS 0.8f" in lines
    assert not any(line.startswith("*") for line in lines)


def test_extracted_devices_skip_other_subcircuits(tmp_path, xor2):
    path = tmp_path / "two.spice"
    path.write_text(".subckt xor2_cmos_1 A B X VDD VSS\nX0 X A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                    ".ends xor2_cmos_1\n" + EXTRACTED.read_text())
    lines, matches = extracted_devices(path, "xor2_cpl_1", xor2)
    assert lines[0].startswith(".subckt xor2_cpl_1") and len(matches) == 11


def _without_x9(text):
    return "\n".join(line for line in text.splitlines() if not line.startswith("X9 "))


BROKEN = {
    "unknown_device": (lambda text: text.replace("X3 A__s0 B__g", "X3 A__s0 X__g"),
                       "X3 matches 0 schematic devices"),
    "missing_device": (_without_x9, "no extracted device for MN5"),
    "wrong_subckt": (lambda text: text.replace(".subckt xor2_cpl_1", ".subckt xor2_cmos_1"),
                     "no subcircuit xor2_cpl_1"),
}


@pytest.mark.parametrize("edit,message", BROKEN.values(), ids=BROKEN.keys())
def test_extracted_netlist_broken_fails(tmp_path, xor2, edit, message):
    path = tmp_path / "broken.spice"
    path.write_text(edit(EXTRACTED.read_text()))
    with pytest.raises(NetlistError, match=message):
        extracted_devices(path, "xor2_cpl_1", xor2)


def test_extracted_device_matching_two_schematic_devices_fails(tmp_path):
    path = tmp_path / "parallel.cdl"
    path.write_text(CDL.read_text().replace(
        ".ENDS", "MN6 N_X B A VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1\n.ENDS"))
    with pytest.raises(NetlistError, match="X3 matches 2 schematic devices"):
        extracted_devices(EXTRACTED, "xor2_cpl_1", network_of(path))


# WIRING CAPACITANCE
# Sums of wiring.spice by hand, in fF: n1 0.5 + 0.2 + 0.1 = 0.8, VSS 0.5,
# A 0.2 + 0.3 = 0.5, Y 0.3 + 0.4 = 0.7, VDD 0.4, total 1.5. The other
# subcircuit's 1 fF belongs to none of them.
def test_wiring_capacitance_by_hand():
    nets, total = wiring_capacitance(CASES / "wiring.spice", "wiring_case_1")
    assert {net: round(value * 1e15, 6) for net, value in nets.items()} == {
        "N1": 0.8, "VSS": 0.5, "A": 0.5, "Y": 0.7, "VDD": 0.4}
    assert total == pytest.approx(1.5e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("line,message", [
    ("Cw9 n1 VSS", "not NAME NODE NODE VALUE"),
    ("Cw9 n1 VSS 2e-16 m=2", "not NAME NODE NODE VALUE"),
    ("Cw9 n1 VSS 2e-16x", "not a capacitance"),
    ("Cw9 n1 VSS f", "not a capacitance"),
    ("Cw9 n1 VSS -1e-16", "negative"),
    ("+ 2e-16", "continuation"),
])
def test_garbled_wiring_line_fails(tmp_path, line, message):
    text = (CASES / "wiring.spice").read_text().replace("Cw4 Y VDD__label2xn0 4.0e-16", line)
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(NetlistError, match=message):
        wiring_capacitance(path, "wiring_case_1")


def test_wiring_of_missing_subcircuit_fails():
    with pytest.raises(NetlistError, match="no subcircuit nosuch"):
        wiring_capacitance(CASES / "wiring.spice", "nosuch")


def test_wiring_of_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="No such file"):
        wiring_capacitance(tmp_path / "none.spice", "wiring_case_1")
