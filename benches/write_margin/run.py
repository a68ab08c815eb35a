#!/usr/bin/env python3

import argparse
import itertools
import os
import re
import sys
import threading
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

import sta  # noqa: E402
from trpass import cells, mismatch, spice  # noqa: E402
from trpass.netlist import (Network, NetlistError, evaluate_function, extracted_devices,  # noqa: E402
                            wiring_capacitance)

CORNERS = ("slow", "cold", "sf_hot", "sf_cold")
TEDGE = 1e-9
TRAMP = 100e-12
WINDOW = 10e-9
DRIVER_MODES = ("chain", "pair")
COPY_MODES = {
    "load": "copies with the pass devices and the holder both stronger",
    "fight": "every copy with the offsets of the watched cell",
    "nominal": "copies without offsets",
}
DRIVER_NMOS = (0.74, 0.13)          # sg13g2_inv_1, W and L in um
DRIVER_PMOS = (1.12, 0.13)
KIT_LIB = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib"


class MeasureError(RuntimeError):
    pass


def write_bound():
    """The kit's default_max_transition at the slow corner, in seconds."""
    path = spice.kit_file(*KIT_LIB.split("/"))
    match = re.search(r"default_max_transition\s*:\s*([0-9.]+)\s*;", path.read_text())
    if not match:
        raise ValueError(f"{path}: no default_max_transition")
    return float(match.group(1)) * 1e-9


# CASES

class Case:
    def __init__(self, name, pin, start, end):
        self.name, self.pin, self.start, self.end = name, pin, start, end

    def __repr__(self):
        return f"Case({self.name})"


def transitions(cell):
    """Every single-input change of a true rail, its complement switching with it."""
    cases = []
    pins = [pin for pin, complement in cell.rail_pairs]
    for pin in pins:
        others = [other for other in pins if other != pin]
        for state in itertools.product((1, 0), repeat=len(others)):
            fixed = dict(zip(others, state))
            for level in (1, 0):
                name = (f"{pin.lower()}{'fall' if level else 'rise'}_"
                        + "".join(f"{other.lower()}{fixed[other]}" for other in others))
                cases.append(Case(name, pin, {**fixed, pin: level}, {**fixed, pin: 1 - level}))
    return cases


class Fight:
    """One pass node written against its holder in one case."""

    def __init__(self, cell, case, node, direction, devices, source, holder):
        self.case, self.node, self.direction = case, node, direction
        self.devices, self.source, self.holder = devices, source, holder
        start, end = cell.pin_levels(case.start), cell.pin_levels(case.end)
        if start[source] != end[source]:
            self.trigger = source
        else:
            gates = [dev.g for dev in devices if start[dev.g] != end[dev.g]]
            if not gates:
                raise NetlistError(f"{case.name}: nothing on the path to {node} changes")
            self.trigger = gates[0]
        self.other = holder.g
        self.outputs = {pin: evaluate_function(cell.function[pin], end) for pin in cell.outputs
                        if evaluate_function(cell.function[pin], start)
                        != evaluate_function(cell.function[pin], end)}
        self.settled = {pin: evaluate_function(cell.function[pin], end) for pin in cell.outputs}

    @property
    def name(self):
        return f"{self.case.name}_{self.node.lower()}"

    @property
    def sign(self):
        return 1 if self.direction == "fall" else -1


def fights(cell, network, cases=None):
    found = []
    for case in cases or transitions(cell):
        for args in network.fights(cell.pin_levels(case.start), cell.pin_levels(case.end)):
            found.append(Fight(cell, case, *args))
    return found


def fanout_fights(cell, network):
    """Fights started by a pass-fed pair at the first state of the other pins."""
    chosen = []
    for pin, complement in cell.rail_pairs:
        if pin not in network.pass_fed_pins:
            continue
        cases = [case for case in transitions(cell) if case.pin == pin][:2]
        chosen += [fight for fight in fights(cell, network, cases) if fight.source in (pin, complement)]
    return chosen


# GENERATED NETLISTS

def offset_name(dev):
    return f"d_{dev.name.lower()}"


def offset_params(network, offsets):
    return " ".join(f"{offset_name(dev)}={offsets.get(dev.name, 0.0):.6g}" for dev in network.devices)


def model(dev):
    return f"sg13_lv_{'nmos' if dev.kind == 'n' else 'pmos'}"


def held_gate(dev):
    return "VSS" if dev.kind == "p" else "VDD"


def cell_subckt(cell, network, offsets, holder_w=None, held=None):
    lines = [f".subckt {cell.name} {' '.join(network.ports)} {offset_params(network, offsets)}"]
    for dev in network.devices:
        width = dev.w
        if holder_w is not None and dev in network.holder_devices and dev.kind == "p":
            width = holder_w
        gate = held_gate(dev) if held is not None and dev is held else dev.g
        lines.append(f"V{dev.name} g_{dev.name.lower()} {gate} dc {{{offset_name(dev)}}}")
        lines.append(f"X{dev.name} {dev.d} g_{dev.name.lower()} {dev.s} {dev.b} {model(dev)} "
                     f"w={width:.4g}u l={dev.l:.4g}u ng={dev.ng} m={dev.m}")
    lines.append(".ends")
    return lines


def extracted_subckt(path, cell, network, offsets, held=None):
    """The extracted subcircuit with a gate offset source on every device."""
    lines, matches = extracted_devices(path, cell.name, network)
    out = []
    for index, line in enumerate(lines):
        fields = line.split()
        if index == 0:
            out.append(f"{line} {offset_params(network, offsets)}")
        elif index in matches:
            dev = matches[index]
            net = f"g_{fields[0].lower()}"
            gate = held_gate(dev) if held is not None and dev is held else fields[2]
            out.append(f"V{fields[0]} {net} {gate} dc {{{offset_name(dev)}}}")
            out.append(" ".join([fields[0], fields[1], net, *fields[3:]]))
        else:
            out.append(line)
    return out


def inverter_subckt(network, node):
    if node not in network.inverters:
        raise NetlistError(f"no inverter on {node}, so it has no switching level")
    nmos, pmos = network.inverters[node]
    return [
        ".subckt node_inverter y a vdd vss",
        f"XN y a vss vss sg13_lv_nmos w={nmos.w:.4g}u l={nmos.l:.4g}u ng={nmos.ng} m={nmos.m}",
        f"XP y a vdd vdd sg13_lv_pmos w={pmos.w:.4g}u l={pmos.l:.4g}u ng={pmos.ng} m={pmos.m}",
        ".ends",
    ]


def driver_subckt():
    """The kit's sg13g2_inv_1 with a gate offset source on each device."""
    kit = spice.kit_subckt("sg13g2_inv_1")
    if kit[0].split() != [".subckt", "sg13g2_inv_1", "Y", "A", "VDD", "VSS"]:
        raise spice.SpiceError(f"{spice.stdcell_spice()}: sg13g2_inv_1 has the ports {kit[0]}")
    lines = [".subckt sg13g2_inv_1_off Y A VDD VSS dn=0 dp=0", "VN an A dc {dn}", "VP ap A dc {dp}"]
    for line in kit[1:-1]:
        fields = line.split()
        if fields and fields[0].upper().startswith("XN"):
            fields[2] = "an"
        elif fields and fields[0].upper().startswith("XP"):
            fields[2] = "ap"
        if fields:
            lines.append(" ".join(fields))
    lines.append(".ends")
    return lines


def net(pin):
    return {"VDD": "vdd", "VSS": "0"}.get(pin, pin.lower())


def probe(network, node, instance="x1"):
    return net(node) if node in network.ports else f"{instance}.{node.lower()}"


def instance(name, cell, network, nets, params=""):
    return f"{name} {' '.join(nets.get(pin, net(pin)) for pin in network.ports)} {cell.name}{params}"


def ramp(name, node, pin, inverted):
    """An ideal ramp from the pin's level 0 to its level 1, inverted for an inverting driver."""
    start, end = (f"(1-{pin}0)", f"(1-{pin}1)") if inverted else (f"{pin}0", f"{pin}1")
    return (f"{name} {node} 0 pwl(0 {{vdd*{start}}} {{tedge}} {{vdd*{start}}} "
            f"{{tedge+tramp}} {{vdd*{end}}})")


def driver_lines(cell, mode, prefix="", skip=()):
    """An inv_1 on every input pin from an ideal ramp; chain makes each complement from its true rail."""
    lines = []
    for pin, complement in cell.rail_pairs:
        if pin in skip:
            continue
        true = f"{prefix}{pin.lower()}"
        lines.append(ramp(f"V{true.upper()}IN", f"{true}_in", true, True))
        lines.append(f"XD{true.upper()} {true} {true}_in vdd 0 sg13g2_inv_1_off "
                     f"dn={{dn_{true}}} dp={{dp_{true}}}")
        if not complement:
            continue
        other = f"{prefix}{complement.lower()}"
        source = true
        if mode != "chain":
            source = f"{other}_in"
            lines.append(ramp(f"V{other.upper()}IN", source, true, False))
        lines.append(f"XD{other.upper()} {other} {source} vdd 0 sg13g2_inv_1_off "
                     f"dn={{dn_{other}}} dp={{dp_{other}}}")
    return lines


def load_lines(cell, nets, tag, pins=None):
    lines = []
    for pin in cell.outputs if pins is None else pins:
        for index in range(2):
            lines.append(f"XL{tag}{pin.upper()}{index} l{tag}_{pin.lower()}{index} "
                         f"{nets.get(pin, net(pin))} vdd 0 sg13g2_inv_1")
    return lines


def copy_lines(cell, network, copies, offsets):
    lines = ["* FAN-OUT COPIES ON THE SAME INPUT NETS"]
    params = " " + offset_params(network, offsets)
    for index in range(2, copies + 2):
        nets = {pin: f"c{index}_{pin.lower()}" for pin in cell.outputs}
        lines.append(instance(f"XC{index}", cell, network, nets, params))
        lines += load_lines(cell, nets, f"C{index}")
    return lines


def driving_cell(cell, start, end):
    """A transition of a driving copy of the cell whose first output pair moves as pin does."""
    output = cell.output_pairs[0][0]
    for case in transitions(cell):
        before = evaluate_function(cell.function[output], cell.pin_levels(case.start))
        after = evaluate_function(cell.function[output], cell.pin_levels(case.end))
        if (before, after) == (start, end):
            return case
    raise NetlistError(f"{cell.name}: no transition moves {output} from {start} to {end}")


def dut_lines(cell, network, mode, fight=None, copies=0, copy_offsets=None, driver_pin=None):
    """Drivers, the cell as X1 with its loads, copies, probes and measures."""
    lines = ["* DRIVERS"]
    driver_input = f"{fight.case.pin.lower()}_in" if fight is not None else None
    if mode == "cell":
        pin, complement = next(pair for pair in cell.rail_pairs if fight.case.pin in pair)
        lines += driver_lines(cell, "chain", skip=(pin,))
        output, output_n = cell.output_pairs[0]
        nets = {output: pin.lower()}
        if output_n and complement:
            nets[output_n] = complement.lower()
        others = [name for name in cell.outputs if name not in nets]
        driver_nets = {name: f"drv_{name.lower()}" for name in [*cell.inputs, *others]}
        driver_nets.update(nets)
        lines.append("* DRIVING COPY OF THE CELL, ITS FIRST OUTPUT PAIR ON THE WRITTEN PAIR")
        lines += driver_lines(cell, "chain", prefix="drv_")
        lines.append(instance("XDRV", cell, network, driver_nets, " " + offset_params(network, {})))
        lines += load_lines(cell, driver_nets, "DRV", others)
        driver_input = f"drv_{driver_pin.lower()}_in"
    else:
        lines += driver_lines(cell, mode)
    lines.append("* CELL UNDER TEST AND ITS LOADS")
    lines.append(instance("X1", cell, network, {}))
    lines += load_lines(cell, {}, "")
    if copies:
        lines += copy_lines(cell, network, copies, copy_offsets or {})
    if fight is not None:
        lines += measure_lines(network, fight, driver_input)
    return lines


def measure_lines(network, fight, driver_input):
    fall = fight.direction == "fall"
    lines = [
        "* PROBES AND MEASURES",
        f"Bfought fought 0 v='v({probe(network, fight.node)})'",
        f"Bother other 0 v='v({probe(network, fight.other)})'",
        f".meas tran vpeak {'min' if fall else 'max'} v(fought) from={{tedge}} to={{tstop}}",
        f".meas tran tdrv when v({driver_input})={{vdd/2}} cross=1 td={{tedge}}",
        f".meas tran tpin when v({net(fight.trigger)})={{vdd/2}} cross=1 td={{tedge}}",
        f".meas tran tflip when v(fought)={{vm}} {'fall' if fall else 'rise'}=1 td={{tedge}}",
        f".meas tran trestore when v(other)={{{'0.9*vdd' if fall else '0.1*vdd'}}} "
        f"{'rise' if fall else 'fall'}=1 td={{tedge}}",
    ]
    for pin in fight.settled:
        lines.append(f".meas tran v_{pin.lower()} find v({net(pin)}) at={{tstop-1e-11}}")
    for pin in fight.outputs:
        lines.append(f".meas tran t_{pin.lower()} when v({net(pin)})={{vdd/2}} cross=1 td={{tedge}}")
    return lines


def case_lines(cell, start, end, vm=0.0, driver_offsets=None, driver_case=None, window=WINDOW):
    params = {"tedge": TEDGE, "tramp": TRAMP, "tstop": TEDGE + window, "vm": vm}
    for prefix, levels in (("", (start, end)), ("drv_", driver_case)):
        for pin, complement in cell.rail_pairs:
            name = f"{prefix}{pin.lower()}"
            params[f"{name}0"] = levels[0][pin] if levels else 0
            params[f"{name}1"] = levels[1][pin] if levels else 0
            for rail in filter(None, (pin, complement)):
                params[f"dn_{prefix}{rail.lower()}"] = 0.0
                params[f"dp_{prefix}{rail.lower()}"] = 0.0
    params.update(driver_offsets or {})
    return [f".param {key}={value:.6g}" for key, value in params.items()]


# RUNS

class Bench:
    def __init__(self, cell, network, runs, netlist=None, holder_w=None, jobs=None, tag="",
                 sigmas=mismatch.SIGMAS, window=WINDOW, fresh=False, header=None):
        self.cell, self.network, self.runs = cell, network, Path(runs)
        self.netlist = netlist
        self.holder_w = holder_w
        self.jobs = jobs or spice.workers()
        self.tag = tag
        self.sigmas, self.window, self.fresh = sigmas, window, fresh
        self.header = header            # a signoff corner header in place of the named corners
        self.table = mismatch.coefficients()
        self.vm = {}
        self.vm_lock = threading.Lock()

    def folder(self, corner, name):
        return self.runs.joinpath(corner, self.tag, name)

    def vdd(self, corner):
        return self.header[1] if self.header else spice.CORNERS[corner][1]

    def corner_lines(self, corner):
        return self.header[0] if self.header else spice.corner_lines(corner)

    def holder_width(self, dev):
        if self.holder_w is not None and dev.kind == "p":
            return self.holder_w
        return dev.w

    def offsets(self, fight):
        found = {dev.name: mismatch.weaker(dev.kind, dev.w, dev.l, dev.m, self.sigmas, self.table)
                 for dev in fight.devices}
        holder = fight.holder
        found[holder.name] = mismatch.stronger(holder.kind, self.holder_width(holder), holder.l,
                                               holder.m, self.sigmas, self.table)
        return found

    def copy_offsets(self, fight, copy_mode):
        offsets = self.offsets(fight)
        if copy_mode == "nominal":
            return {}
        if copy_mode == "load":
            return {name: -value if name != fight.holder.name else value
                    for name, value in offsets.items()}
        return offsets

    def driver_offsets(self, fight, prefix=""):
        """The inv_1 on the pass source, weakened in the direction that fights.

        The inv_1 on the other rail of the pair is weakened in the direction that it
        switches, because at a large fan-out the write completes only as that rail
        turns the holders off.
        """
        pull_down = mismatch.weaker("n", *DRIVER_NMOS, sigmas=self.sigmas, table=self.table)
        pull_up = mismatch.weaker("p", *DRIVER_PMOS, sigmas=self.sigmas, table=self.table)
        source = fight.source.lower()
        pair = next(pair for pair in self.cell.rail_pairs if fight.source in pair)
        other = next((rail for rail in pair if rail and rail != fight.source), None)
        if fight.direction == "fall":
            found = {f"dn_{prefix}{source}": pull_down}
            if other:
                found[f"dp_{prefix}{other.lower()}"] = pull_up
        else:
            found = {f"dp_{prefix}{source}": pull_up}
            if other:
                found[f"dn_{prefix}{other.lower()}"] = pull_down
        return found

    def driving_case(self, fight):
        pin = fight.case.pin
        return driving_cell(self.cell, fight.case.start[pin], fight.case.end[pin])

    def cell_lines(self, offsets, held=None):
        if self.netlist is not None:
            if self.holder_w is not None:
                raise ValueError("an extracted netlist has its own holder width")
            return extracted_subckt(self.netlist, self.cell, self.network, offsets, held)
        return cell_subckt(self.cell, self.network, offsets, self.holder_w, held)

    def files(self, corner, offsets, held=None):
        return {"corner.spice": self.corner_lines(corner),
                "cell.spice": self.cell_lines(offsets, held) + driver_subckt()}

    def run(self, corner, name, deck, files):
        files = {deck: (HERE / deck).read_text(), **files}
        return spice.run_deck(self.folder(corner, name), deck, files, fresh=self.fresh)

    def switching_level(self, corner, node):
        key = (corner, node)
        with self.vm_lock:
            if key in self.vm:
                return self.vm[key]
            files = {"corner.spice": self.corner_lines(corner),
                     "cell.spice": inverter_subckt(self.network, node)}
            self.vm[key] = self.run(corner, f"vm_{node.lower()}", "vm.sp", files)["vm"]
        return self.vm[key]

    def levels(self, corner, vector):
        files = self.files(corner, {})
        files["case.spice"] = case_lines(self.cell, vector, vector, window=self.window)
        files["dut.spice"] = dut_lines(self.cell, self.network, "chain")
        name = "levels_" + "".join(f"{pin.lower()}{level}" for pin, level in vector.items())
        return self.run(corner, name, "levels.sp", files)

    def fight(self, corner, fight):
        offsets = self.offsets(fight)
        files = self.files(corner, offsets, held=fight.holder)
        files["case.spice"] = case_lines(self.cell, fight.case.end, fight.case.end,
                                         driver_offsets=self.driver_offsets(fight),
                                         window=self.window)
        lines = dut_lines(self.cell, self.network, "chain")
        lines.append(f"Bfought fought 0 v='v({probe(self.network, fight.node)})'")
        files["dut.spice"] = lines
        return self.run(corner, f"fight_{fight.name}", "fight.sp", files)["v(fought)"]

    def write(self, corner, fight, mode, copies=0, copy_mode="load"):
        vm = self.switching_level(corner, fight.node)
        offsets = self.offsets(fight)
        files = self.files(corner, offsets)
        driver_case = driver_pin = None
        if mode == "cell":
            driver = self.driving_case(fight)
            driver_pin = driver.pin
            driver_case = (driver.start, driver.end)
        files["case.spice"] = case_lines(self.cell, fight.case.start, fight.case.end, vm=vm,
                                         driver_offsets=self.driver_offsets(fight),
                                         driver_case=driver_case, window=self.window)
        files["dut.spice"] = dut_lines(self.cell, self.network, mode, fight, copies=copies,
                                       copy_offsets=self.copy_offsets(fight, copy_mode),
                                       driver_pin=driver_pin)
        name = f"write_{fight.name}_{mode}" + (f"_{copy_mode}_n{copies + 1}" if copies else "")
        values = self.run(corner, name, "write.sp", files)
        return judge(values, vm, self.vdd(corner), fight, self.folder(corner, name))

    def map(self, function, items):
        return spice.pool_map(function, items, self.jobs)


def judge(values, vm, vdd, fight, where=""):
    """Did the write flip, and how long did it take.

    A write flips when the fought node passes Vm and every output settles within
    10 % of its new rail. A flipped write whose times did not all measure fails.
    """
    peak = values.get("vpeak")
    crossed = peak is not None and fight.sign * (vm - peak) > 0
    settled = all(f"v_{pin.lower()}" in values
                  and abs(values[f"v_{pin.lower()}"] - vdd * level) < 0.1 * vdd
                  for pin, level in fight.settled.items())
    flipped = crossed and "tflip" in values and settled
    result = {"peak": peak, "flipped": flipped}
    if not flipped:
        return result
    wanted = ["tdrv", "tpin", "trestore"] + [f"t_{pin.lower()}" for pin in fight.outputs]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise MeasureError(f"{where}: the write flipped but {', '.join(missing)} did not measure")
    result["from_edge"] = values["tflip"] - values["tdrv"]
    result["delay"] = values["tflip"] - values["tpin"]
    result["restore"] = values["trestore"] - values["tpin"]
    if fight.outputs:
        result["to_output"] = max(values[f"t_{pin.lower()}"] for pin in fight.outputs) - values["tdrv"]
    return result


# REPORTS

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def volts(value, digits=3):
    if value is None:
        return "-"
    text = f"{value:.{digits}f}"
    return text.lstrip("-") if float(text) == 0 else text


def ps(seconds):
    return "-" if seconds is None else f"{seconds * 1e12:.0f}"


def structure_report(cell, network, netlist=None):
    out = ["Pass devices and their gate nets:", ""]
    rows = [(dev.name, dev.g, f"{dev.d} / {dev.s}", "yes" if dev.g in network.inputs else "NO")
            for dev in network.pass_devices]
    out.append(table(("device", "gate", "channel", "gate is an input pin"), rows))
    out += ["", "Pass nodes, their holders and the gates they drive:", ""]
    rows = []
    unheld = []
    for node in network.pass_nodes:
        holders = network.holders.get(node, {})
        if "up" not in holders:
            unheld.append(node)
        rows.append((node, ", ".join(f"{dev.name} ({side})" for side, dev in sorted(holders.items()))
                     or "NONE",
                     ", ".join(f"{name} ({role})" for name, role in network.gate_loads(node))))
    out.append(table(("node", "holders", "gate loads"), rows))
    bad = network.pass_gate_faults()
    out += ["", "pass gate rule: " + ("VIOLATED by " + ", ".join(bad) if bad else "met")]
    out += ["every pass node held high: " + ("NO, not " + ", ".join(unheld) if unheld else "yes")]
    if netlist is not None:
        nets, total = wiring_capacitance(netlist, cell.name)
        rows = [(net, "pass node" if net in network.pass_nodes else "pin", f"{nets[net.upper()] * 1e15:.3f}" if net.upper() in nets else "none")
                for net in [*network.pass_nodes, *(port for port in cell.ports if port not in network.pass_nodes)]]
        out += ["", f"Wiring capacitance of the extracted netlist, {netlist.name} (a capacitor between "
                "two nets counts for both):", ""]
        out.append(table(("net", "role", "wiring (fF)"), rows))
        out += ["", f"total wiring capacitance: {total * 1e15:.3f} fF"]
    return "\n".join(out), not bad and not unheld and bool(network.pass_devices)


def margin(bench, corners, bound):
    found = fights(bench.cell, bench.network)
    statics = bench.map(bench.fight, [(corner, fight) for corner in corners for fight in found])
    writes = bench.map(bench.write, [(corner, fight, mode) for corner in corners
                                     for fight in found for mode in DRIVER_MODES])
    static_at = dict(zip([(corner, fight.name) for corner in corners for fight in found], statics))
    write_at = dict(zip([(corner, fight.name, mode) for corner in corners for fight in found
                         for mode in DRIVER_MODES], writes))
    summary, ok = [], True
    for corner in corners:
        margins = [fight.sign * (bench.switching_level(corner, fight.node)
                                 - static_at[(corner, fight.name)]) for fight in found]
        worst = min(range(len(found)), key=lambda index: margins[index])
        results = [write_at[(corner, fight.name, mode)] for fight in found for mode in DRIVER_MODES]
        flips = all(result["flipped"] for result in results)
        times = [result.get("from_edge") for result in results]
        late = max(times) if flips else None
        in_time = flips and late <= bound
        ok &= min(margins) > 0 and in_time
        summary.append((corner, volts(bench.switching_level(corner, found[worst].node)),
                        volts(static_at[(corner, found[worst].name)]), f"{min(margins):+.3f}",
                        "yes" if flips else "NO", ps(late), "yes" if in_time else "NO",
                        ps(max(result["delay"] for result in results) if flips else None),
                        ps(max(result["restore"] for result in results) if flips else None)))
    out = [table(("corner", "Vm (V)", "static fight level, worst case (V)", "static margin (V)",
                  "all flip", f"worst write from driver input to Vm (ps)",
                  f"within {bound * 1e12:.0f} ps", "worst delay from pin to Vm (ps)",
                  "worst restore (ps)"), summary), ""]
    rows = []
    for fight in found:
        row = [fight.case.name, fight.node, fight.direction,
               " ".join(f"{dev.name}" for dev in fight.devices) + f" from {fight.source}",
               fight.holder.name]
        for corner in corners:
            results = [write_at[(corner, fight.name, mode)] for mode in DRIVER_MODES]
            delays = [result.get("delay") for result in results]
            delay = None if None in delays else max(delays)
            row.append(f"{static_at[(corner, fight.name)]:.3f} / {ps(delay)}")
        rows.append(row)
    out.append(table(["case", "fought node", "edge", "pass path", "holder"]
                     + [f"{corner} fight V / delay ps" for corner in corners], rows))
    return "\n".join(out), ok


def vectors(cell):
    pins = [pin for pin, complement in cell.rail_pairs]
    return [dict(zip(pins, state)) for state in itertools.product((0, 1), repeat=len(pins))]


def levels_report(bench, corners):
    """Settled levels: pass gates at full rail, every pass node at full rail, outputs as the function says."""
    cell, network = bench.cell, bench.network
    every = vectors(cell)
    results = bench.map(bench.levels, [(corner, vector) for corner in corners for vector in every])
    at = dict(zip([(corner, tuple(vector.items())) for corner in corners for vector in every],
                  results))
    gates = sorted({dev.g for dev in network.pass_devices} & set(network.inputs))
    rows, faults = [], []
    for corner in corners:
        vdd = bench.vdd(corner)
        for vector in every:
            values = at[(corner, tuple(vector.items()))]
            pins = cell.pin_levels(vector)
            expect = {node: level for node, (level, dev, source)
                      in network.evaluate(pins).items()}
            expect.update({pin: pins[pin] for pin in gates})
            expect.update({pin: evaluate_function(cell.function[pin], pins) for pin in cell.outputs})
            for node, level in expect.items():
                value = values[probe(network, node).lower()]
                limit = 0.01 if node in network.pass_nodes or node in gates else 0.1
                if abs(value - vdd * level) > limit * vdd:
                    faults.append(f"{node} at {value:.4f} V for {vector} at {corner}")
    for node in gates + network.pass_nodes + [pin for pin in cell.outputs
                                              if pin not in network.pass_nodes]:
        role = ("pass gate" if node in gates else "pass node" if node in network.pass_nodes
                else "output")
        row = [node, role]
        for corner in corners:
            levels = [at[(corner, tuple(vector.items()))][probe(network, node).lower()]
                      for vector in every]
            row.append(f"{volts(min(levels), 4)} / {max(levels):.4f}")
        rows.append(row)
    text = table(["net", "role"] + [f"{corner} low / high (V)" for corner in corners], rows)
    text += ("\n\npass gates and pass nodes within 1 % of their rail, outputs within 10 %, "
             f"at every corner: {'yes' if not faults else 'NO'}")
    text += "".join(f"\n- {fault}" for fault in faults)
    return text, not faults


def flips_everywhere(bench, corners, chosen, modes=DRIVER_MODES, copies=0, copy_mode="load"):
    items = [(corner, fight, mode, copies, copy_mode) for corner in corners
             for fight in chosen for mode in modes]
    results = bench.map(bench.write, items)
    return all(result["flipped"] for result in results), results


def statics_everywhere(bench, corners, chosen):
    items = [(corner, fight) for corner in corners for fight in chosen]
    levels = bench.map(bench.fight, items)
    margins = [fight.sign * (bench.switching_level(corner, fight.node) - level)
               for (corner, fight), level in zip(items, levels)]
    return all(value > 0 for value in margins), margins


def sweep(bench_for, corners, widths):
    rows = []
    for width in widths:
        bench = bench_for(width)
        found = fights(bench.cell, bench.network)
        flips, results = flips_everywhere(bench, corners, found)
        statics, margins = statics_everywhere(bench, corners, found)
        delays = [r["delay"] for r in results if "delay" in r]
        restores = [r["restore"] for r in results if "restore" in r]
        rows.append((f"{width:.2f}", "yes" if statics else "no", f"{min(margins):+.3f}",
                     "yes" if flips else "no",
                     ps(max(delays)) if flips else "-", ps(max(restores)) if flips else "-"))
        print(f"  holder {width:.2f} um: static {'pass' if statics else 'fail'}, "
              f"write {'flips' if flips else 'FAILS'}", file=sys.stderr, flush=True)
    return rows


def largest(predicate, low, high, step):
    """Largest value on the step grid in [low, high] for which predicate holds."""
    def point(index):
        return round(low + index * step, 9)

    low_index, high_index = 0, int(round((high - low) / step))
    if not predicate(point(low_index)):
        return None
    if predicate(point(high_index)):
        return point(high_index)
    while high_index - low_index > 1:
        middle = (low_index + high_index) // 2
        if predicate(point(middle)):
            low_index = middle
        else:
            high_index = middle
    return point(low_index)


def largest_count(predicate, cap):
    """Largest count up to cap for which predicate holds, doubling before bisecting."""
    if not predicate(1):
        return None
    good = 1
    while good < cap:
        trial = min(2 * good, cap)
        if not predicate(trial):
            return int(round(largest(predicate, good, trial - 1, 1)))
        good = trial
    return cap


def fanout_results(bench, corners, count, modes, copy_mode):
    chosen = fanout_fights(bench.cell, bench.network)
    return flips_everywhere(bench, corners, chosen, modes, count - 1, copy_mode)


def fanout_in_time(bench, corners, count, modes, copy_mode, bound):
    flips, results = fanout_results(bench, corners, count, modes, copy_mode)
    return flips and max(result["from_edge"] for result in results) <= bound


class Comparison:
    """One write at the slow corner: the transistor-level time from the driver's input to the
    later output against STA's delay for the same net."""

    def __init__(self, count, fight, mode, sta_delay, transistor):
        self.count, self.fight, self.mode = count, fight, mode
        self.sta_delay, self.transistor = sta_delay, transistor

    @property
    def error(self):
        return None if self.transistor is None else sta.error(self.transistor, self.sta_delay)

    @property
    def within(self):
        return self.transistor is not None and sta.within(self.transistor, self.sta_delay)


def against_sta(bench, count, modes, copy_mode, library):
    chosen = fanout_fights(bench.cell, bench.network)
    flips, results = flips_everywhere(bench, ["slow"], chosen, modes, count - 1, copy_mode)
    libraries = [spice.kit_file(*KIT_LIB.split("/")), library]
    found = []
    for (fight, mode), result in zip(itertools.product(chosen, modes), results):
        folder = bench.folder("slow", f"sta_{fight.name}_{mode}_n{count}")
        driver = bench.driving_case(fight) if mode == "cell" else None
        latest = sta.delay(bench.cell, fight, count, mode, libraries, folder, TRAMP, driver)[0]
        found.append(Comparison(count, fight, mode, latest,
                                result["to_output"] if result["flipped"] else None))
    return found


def fanout_by_delay(bench, corners, count, modes, copy_mode, bound, library):
    """The write in time at every corner, and at slow every delay within the limit of STA's.

    The slow comparison runs first, so a count that fails it costs no other corner.
    """
    if not all(row.within for row in against_sta(bench, count, modes, copy_mode, library)):
        return False
    return fanout_in_time(bench, corners, count, modes, copy_mode, bound)


def percent(fraction):
    return "-" if fraction is None else f"{fraction * 100:+.1f} %"


def sta_table(bench, counts, modes, copy_mode, library):
    rows = []
    for count in counts:
        for row in against_sta(bench, count, modes, copy_mode, library):
            rows.append([str(count), row.mode, row.fight.case.name, ps(row.sta_delay),
                         ps(row.transistor), percent(row.error), "yes" if row.within else "NO"])
    header = ["cells", "arrangement", "write", "STA (ps)", "transistor (ps)", "error",
              f"within {sta.LIMIT * 100:.0f} %"]
    return table(header, rows)


def fanout_table(bench, corners, counts, modes, copy_mode, bound):
    rows = []
    for count in counts:
        row = [str(count)]
        for corner in corners:
            flips, results = fanout_results(bench, [corner], count, modes, copy_mode)
            if flips:
                late = max(result["from_edge"] for result in results)
                outputs = [result["to_output"] for result in results if "to_output" in result]
                row.append(f"yes / {ps(late)}{'' if late <= bound else ' (late)'} / "
                           f"{ps(max(outputs)) if outputs else '-'}")
            else:
                row.append("NO / - / -")
        rows.append(row)
    header = ["cells"] + [f"{corner}: flips / to Vm ps / to output ps" for corner in corners]
    return table(header, rows)


# COMMAND LINE

def stated_limit(cell):
    """The fan-out limit that the cell's description states, a count of at least one."""
    limit = cell.fanout.get("limit")
    if isinstance(limit, bool) or not isinstance(limit, int) or limit < 1:
        raise ValueError(f"{cell.name}: [fanout] limit in its description must be a count of "
                         f"at least 1, not {limit!r}")
    return limit


PARTS = ("structure", "levels", "margin", "sweep", "fanout", "signoff")


def signoff_figures(cell, network, jobs, bound):
    """One signoff corner: the least static margin and the write at the stated fan-out."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text().splitlines()
    vdd = float(os.environ["SIGNOFF_VDD"])
    count = stated_limit(cell)
    # A write that misses the bound fails either way, so the window stops at twice the
    # bound and a write later than that reads as no flip.
    bench = Bench(cell, network, folder / "runs", netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                  jobs=jobs, header=(header, vdd), fresh=True, window=2 * bound)
    corner = os.environ.get("SIGNOFF_CORNER", "signoff")
    statics, margins = statics_everywhere(bench, [corner], fights(cell, network))
    flips, results = fanout_results(bench, [corner], count, DRIVER_MODES, "load")
    print(f"static_margin = {min(margins):.6g}")
    print(f"fanout_flips = {int(flips)}")
    if flips:
        print(f"fanout_write_ns = {max(result['from_edge'] for result in results) * 1e9:.6g}")
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write-margin bench of a ratioed cell at the write-margin corners.")
    parser.add_argument("what", nargs="*", metavar="PART",
                        help=f"one or more of {', '.join(PARTS)}, or all but signoff (the default)")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--jobs", type=int, default=spice.workers())
    parser.add_argument("--widths", default="0.15,0.2,0.25,0.3,0.4,0.5,0.75,1,1.5,2,3,4,6,10,20,40")
    parser.add_argument("--fanout-cap", type=int, default=64)
    parser.add_argument("--fanout-counts",
                        help="tabulate these fan-outs without the search; the table gates nothing")
    parser.add_argument("--fanout-driver", choices=("inv_1", "cell"), default="inv_1",
                        help="inv_1 drivers, or the cell's own first output pair")
    parser.add_argument("--against-sta", type=Path, metavar="LIB",
                        help="our Liberty at the slow corner; the fan-out search then also holds "
                             "the delay to the output within 10 %% of STA's")
    parser.add_argument("--copies", choices=list(COPY_MODES), default="load")
    parser.add_argument("--sigmas", type=float, default=mismatch.SIGMAS, help="offset in sigma")
    parser.add_argument("--window", type=float, default=WINDOW * 1e9, help="write window, ns")
    parser.add_argument("--fresh", action="store_true", help="run every deck again")
    parser.add_argument("--netlist", type=Path, help="an extracted netlist in place of the CDL")
    parser.add_argument("--schematic", type=Path, help="another CDL of the cell, such as a test case")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "bench" / "write_margin",
                        help="folder of the run folders")
    args = parser.parse_args(argv)

    started = time.monotonic()
    what = set(args.what or ["all"])
    if what - set(PARTS) - {"all"}:
        parser.error(f"unknown part {', '.join(sorted(what - set(PARTS) - {'all'}))}")
    if "all" in what:
        what = set(PARTS) - {"signoff"}
    try:
        cell = cells.load(args.cell)
    except cells.CellError as error:
        parser.error(str(error))
    if args.schematic is not None and not args.schematic.is_file():
        parser.error(f"no schematic {args.schematic}")
    if args.against_sta is not None:
        if args.corner and "slow" not in args.corner:
            parser.error("--against-sta compares at the slow corner, which is not among the corners")
        if not args.against_sta.is_file():
            parser.error(f"no library {args.against_sta}")
        sta.check_corner(args.against_sta, *spice.CORNERS["slow"][1:])
    network = Network.from_cell(cell, args.schematic)
    bound = write_bound()

    if "signoff" in what:
        signoff_figures(cell, network, 1, bound)
        return 0

    variant = []
    netlist = None
    if args.netlist is not None:
        if not args.netlist.is_file():
            parser.error(f"no netlist {args.netlist}")
        netlist = args.netlist.resolve()
        variant.append("extracted")
    if args.schematic is not None:
        variant.append(args.schematic.stem)
    if args.sigmas != mismatch.SIGMAS:
        variant.append(f"sigma{args.sigmas:g}")
    if args.window != WINDOW * 1e9:
        variant.append(f"window{args.window:g}")
    runs = args.runs / cell.name / "_".join(variant)
    settings = dict(netlist=netlist, jobs=args.jobs, sigmas=args.sigmas,
                    window=args.window * 1e-9, fresh=args.fresh)
    bench = Bench(cell, network, runs, **settings)
    corners = args.corner or list(CORNERS)
    ok = True
    report = []

    def say(text=""):
        print(text, flush=True)
        report.append(text)

    checks = (("structure", "Structure", lambda: structure_report(cell, network, netlist)),
              ("levels", "Levels over every input vector", lambda: levels_report(bench, corners)),
              ("margin", "Write margin", lambda: margin(bench, corners, bound)))
    for part, title, check in checks:
        if part in what:
            text, good = check()
            ok &= good
            say(f"## {title}\n")
            say(text)
            say()
    if "sweep" in what:
        widths = [float(width) for width in args.widths.split(",")]

        def bench_for(width):
            return Bench(cell, network, runs, holder_w=width, tag=f"sweep/w{width:.3f}",
                         **{**settings, "netlist": None})

        rows = sweep(bench_for, corners, widths)
        say("## pMOS holder width sweep\n")
        say(table(("holder W (um)", "static fight past Vm everywhere", "least static margin (V)",
                   "write flips everywhere", "worst delay to Vm (ps)", "worst restore (ps)"), rows))
        limit = largest(lambda width: statics_everywhere(
            bench_for(round(width, 3)), corners, fights(cell, network))[0], 0.15, 8.0, 0.01)
        chosen = max(dev.w for dev in network.holder_devices if dev.kind == "p")
        flipping = 0.0
        for row in rows:
            if row[3] != "yes":
                break
            flipping = float(row[0])
        if limit is None or limit < chosen or flipping < chosen:
            ok = False
        say(f"\nlargest holder with a positive static margin at every corner: "
            f"{'none' if limit is None else f'{limit:.2f} um'} (chosen {chosen:.2f} um)")
        say(f"largest holder of the sweep up to which every write flips: {flipping:.2f} um\n")
    if "fanout" in what:
        modes = ("cell",) if args.fanout_driver == "cell" else DRIVER_MODES
        pins = ", ".join(pin for pin in network.pass_fed_pins)
        say(f"## Fan-out of one driver ({args.fanout_driver}) on each pass-fed pin ({pins})\n")
        if args.fanout_driver == "cell":
            driver = ("A copy of the cell without offsets drives the pair from its first output "
                      "pair, its other inputs held. Its changing input comes from an inv_1, "
                      "whose input is the driver's input here, an ideal "
                      f"{TRAMP * 1e12:.0f} ps ramp ({0.6 * TRAMP * 1e12:.0f} ps from 20 % to "
                      "80 %). Each net holds the driving copy's output and the pin of every cell.")
        else:
            driver = (f"The driver's input is an ideal {TRAMP * 1e12:.0f} ps ramp "
                      f"({0.6 * TRAMP * 1e12:.0f} ps from 20 % to 80 %) into an inv_1. The net "
                      "holds the driver's output and the pin of every cell, and in the chain "
                      "arrangement also the input of the inv_1 that makes the complement rail.")
        say(f"Each copy has its outputs loaded by two inv_1, copies in the '{args.copies}' mode "
            f"({COPY_MODES[args.copies]}). {driver} Times run from the driver's input at 50 %; "
            f"the bound is the kit's max_transition of {bound * 1e12:.0f} ps.\n")
        library = args.against_sta
        if library is not None:
            library = library.resolve()
            say("The delay to the output is compared with STA at the slow corner only, because our "
                "Liberty exists at typ and slow and slow is the only write-margin corner among "
                f"them. OpenSTA reads the kit's slow library and {args.against_sta}, and times the "
                "same net with the watched cell's outputs on ports, the held pins set by case "
                f"analysis and a transition of {sta.SLEW_SPAN * TRAMP * 1e12:.0f} ps (20 % to "
                "80 %) at each driver input. A write is within the limit when its time from the "
                "driver's input at 50 % to the later output at 50 % differs from STA's by no more "
                f"than {sta.LIMIT * 100:.0f} % of STA's.\n")
        if args.fanout_counts:
            counts = [int(count) for count in args.fanout_counts.split(",")]
        else:
            stated = stated_limit(cell)
            if library is None:
                rule = "whose write passes Vm within the bound at every corner"
                limit = largest_count(lambda count: fanout_in_time(
                    bench, corners, int(round(count)), modes, args.copies, bound), args.fanout_cap)
            else:
                rule = ("whose write passes Vm within the bound at every corner and whose delay "
                        f"at slow is within {sta.LIMIT * 100:.0f} % of STA's")
                limit = largest_count(lambda count: fanout_by_delay(
                    bench, corners, int(round(count)), modes, args.copies, bound, library),
                    args.fanout_cap)
            say(f"largest fan-out {rule}: "
                f"{limit if limit else 'none'}{' (cap reached)' if limit == args.fanout_cap else ''}"
                f", stated in the cell's description: {stated}\n")
            if not limit or limit < stated:
                ok = False
            counts = sorted({1, 2, 4, 8, 16, limit or 1, (limit or 0) + 1})
        say(fanout_table(bench, corners, counts, modes, args.copies, bound))
        say()
        if library is not None:
            say(sta_table(bench, counts, modes, args.copies, library))
            say()
    elapsed = time.monotonic() - started
    say(f"Run: `{' '.join(['benches/write_margin/run.py', *(argv or sys.argv[1:])])}`, "
        f"{elapsed / 60:.1f} min on {args.jobs} workers.")
    runs.mkdir(parents=True, exist_ok=True)
    name = "_".join(part for part in PARTS if part in what)
    (runs / f"report_{name}.md").write_text("\n".join(report) + "\n")
    return 0 if ok else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, spice.SpiceError, sta.StaError, NetlistError, ValueError, KeyError,
            OSError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        sys.exit(2)
