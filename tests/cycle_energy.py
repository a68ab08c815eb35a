from dataclasses import dataclass
from pathlib import Path

import numpy as np

from char_project import text
from trpass.char import timing
from trpass.char.flow import netlist_ports
from trpass.char.runner import corner as find_corner
from trpass.netlist import evaluate_function
from trpass.spice import run_deck

FIRST = 1e-9                       # s before the true pin rises
HALF = 10e-9                       # s from each edge to the next, beyond the ramp


@dataclass
class Supplies:
    """J that each kind of source delivers over one full cycle, each net of its standing current."""
    vdd: float
    held: float                    # inputs held high, V times their charge
    drivers: float                 # the switching pins' drivers, V times the charge while rising and high


def side_text(side):
    return "&".join(pin if level else f"!{pin}" for pin, level in side)


def pair_pins(cell, pin):
    """The true pin and its complement, where it has one."""
    complement = dict(cell.rail_pairs)[pin]
    return [pin] + ([complement] if complement else [])


def cycle(cell, netlist, corner_name, pin, side, slew, load, folder):
    """The true pin rises and falls again, its complement the other way, the Liberty's ramps and loads."""
    corner = find_corner(corner_name)
    vdd = corner.vdd
    switching = pair_pins(cell, pin)
    start = cell.pin_levels({**dict(side), pin: 0})
    ramp = slew / (timing.UPPER - timing.LOWER) * 1e-9
    fall = FIRST + ramp + HALF
    stop = fall + ramp + HALF

    lines = [f"* {cell.name} one full cycle of {pin} with {side_text(side) or 'no side input'}", *corner.lines(),
             f".include {netlist}", timing.OPTIONS, f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    for name in cell.inputs:
        low, high = vdd * start[name], vdd * (1 - start[name])
        if name in switching:
            lines.append(f"v{name.lower()} {name.lower()} 0 pwl(0 {low:g} {FIRST:.6g} {low:g} {FIRST + ramp:.6g} "
                         f"{high:g} {fall:.6g} {high:g} {fall + ramp:.6g} {low:g})")
        else:
            lines.append(f"v{name.lower()} {name.lower()} 0 {low:g}")
    for output in cell.outputs:
        lines.append(f"c{output.lower()} {output.lower()} 0 {load * 1e-12:.6g}")
    ports = netlist_ports(cell, netlist)
    lines.append(f"xdut {' '.join(port.lower() for port in ports)} {cell.name}")
    lines += [".control", "set num_threads=1", f"tran {ramp / 20:.6g} {stop * 1.001:.6g} 0 {ramp / 10:.6g}"]
    sources = ["vdd", *(name.lower() for name in cell.inputs)]
    for source in sources:
        for half, (begin, end) in enumerate(((0, fall), (fall, stop))):
            lines += [f"meas tran q{half}_{source} integ i(v{source}) from={begin:.6g} to={end:.6g}",
                      f"meas tran i{half}_{source} find i(v{source}) at={end * 0.9999:.6g}"]
    lines += ["quit", ".endc", ".end"]
    found = run_deck(folder, "deck.sp", {"deck.sp": lines})

    # delivered charge of each half, less the standing current of the state it settles in
    def delivered(source, half):
        begin, end = ((0, fall), (fall, stop))[half]
        return -(found[f"q{half}_{source}"] - found[f"i{half}_{source}"] * (end - begin))

    supply = vdd * (delivered("vdd", 0) + delivered("vdd", 1))
    held = sum(vdd * start[name] * (delivered(name.lower(), 0) + delivered(name.lower(), 1))
               for name in cell.inputs if name not in switching)
    drivers = sum(vdd * delivered(name.lower(), start[name]) for name in switching)
    return Supplies(supply, held, drivers)


@dataclass
class Stated:
    """J that a power analysis adds up from the Liberty for one full cycle."""
    outputs: float                 # rise_power plus fall_power of every output
    pins: float                    # the switching pins' internal energy and their capacitances' switching energy
    loads: float

    @property
    def total(self):
        return self.outputs + self.pins + self.loads


def output_load(library_cell, cell, column):
    """pF at a column of the outputs' load index, which ends at their max_capacitance."""
    loads = {float(np.array(group.get_group("rise_power").get_array("index_2"), float)[0, column])
             for output in cell.outputs
             for group in library_cell.get_group("pin", output).get_groups("internal_power")}
    if len(loads) != 1:
        raise AssertionError(f"the outputs of {cell.name} have {len(loads)} loads at column {column}")
    return loads.pop()


def stated(library_cell, cell, vdd, pin, side, row, column):
    switching = pair_pins(cell, pin)
    low, high = (cell.pin_levels({**dict(side), pin: level}) for level in (0, 1))
    outputs, switching_outputs = 0.0, 0
    for output in cell.outputs:
        groups = [group for group in library_cell.get_group("pin", output).get_groups("internal_power")
                  if text(group["related_pin"]) == pin and text(group["when"] or "") == side_text(side)]
        switches = evaluate_function(cell.function[output], low) != evaluate_function(cell.function[output], high)
        if len(groups) != int(switches):
            raise AssertionError(f"{len(groups)} internal_power groups of {output} from {pin} when {side_text(side)}")
        switching_outputs += switches
        for kind in ("rise_power", "fall_power") if switches else ():
            outputs += np.array(groups[0].get_group(kind).get_array("values"), float)[row, column]
    pins = 0.0
    for name in switching:
        group = library_cell.get_group("pin", name)
        pins += (float(group["rise_capacitance"]) + float(group["fall_capacitance"])) * vdd ** 2 / 2
        for power in group.get_groups("internal_power"):
            pins += np.array(power.get_group("rise_power").get_array("values"), float)[0, row]
    loads = switching_outputs * output_load(library_cell, cell, column) * vdd ** 2
    return Stated(outputs * 1e-12, pins * 1e-12, loads * 1e-12)


def folder_name(root, cell, corner_name, pin, side, row, column):
    return Path(root) / f"{cell.name}_{corner_name}_{pin}_{side_text(side).replace('&', '_').replace('!', 'n')}_{row}_{column}"
