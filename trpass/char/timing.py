import itertools
from dataclasses import dataclass

import numpy as np

from trpass.char.runner import OPTIONS, CharError, take
from trpass.netlist import evaluate_function

# the kit's index, thresholds and slew limit (ns, pF)
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
MAX_TRANSITION = 2.5074
LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8

START = 0.05                       # ns before an edge starts
SETTLE = 1.5                       # ns after an edge ends, at no load
SETTLE_SLEWS = 6                   # output slews at the heaviest load, added in proportion to the load
PROBE_SETTLE = 100.0               # ns, probes of the heaviest load
SEARCH_STEPS = 8                   # secant steps of the max_capacitance search
SEARCH_CLOSE = 0.005               # share of max_transition that ends the search
SETTLED = 0.002                    # share of the swing that an output may lie from its rail at the end


def node(pin):
    return pin.lower()


def levels_text(levels):
    return "".join(f"{pin}{level}" for pin, level in levels)


@dataclass(frozen=True)
class Run:
    """One rail pair switching in one side state, the true pin rising (edge 1) or falling (edge 0)."""
    pin: str
    complement: str
    side: tuple                    # ((true pin, level), ...) of the other inputs
    edge: int
    before: tuple                  # ((pin, level), ...) of every input
    after: tuple
    switching: tuple               # ((output, its new level), ...)

    @property
    def name(self):
        return f"{self.pin}_{'rise' if self.edge else 'fall'}" + (f"_{levels_text(self.side)}" if self.side else "")

    @property
    def moving(self):
        """(pin, its new level) of each pin of the pair."""
        found = [(self.pin, self.edge)]
        if self.complement:
            found.append((self.complement, 1 - self.edge))
        return found


def legal(cell, levels):
    return not cell.legal or evaluate_function(cell.legal, levels) == 1


def runs(cell):
    found = []
    pairs = cell.rail_pairs
    for pin, complement in pairs:
        others = [other for other, _ in pairs if other != pin]
        for side in itertools.product((0, 1), repeat=len(others)):
            for edge in (1, 0):
                start = dict(zip(others, side), **{pin: 1 - edge})
                end = dict(zip(others, side), **{pin: edge})
                before, after = cell.pin_levels(start), cell.pin_levels(end)
                if not (legal(cell, before) and legal(cell, after)):
                    continue
                switching = []
                for output in cell.outputs:
                    old = evaluate_function(cell.function[output], before)
                    new = evaluate_function(cell.function[output], after)
                    if old != new:
                        switching.append((output, new))
                found.append(Run(pin, complement, tuple(zip(others, side)), edge,
                                 tuple((name, before[name]) for name in cell.inputs),
                                 tuple((name, after[name]) for name in cell.inputs), tuple(switching)))
    if not found:
        raise CharError(f"{cell.name}: no legal input change")
    return found


# GRID

def load_index(max_capacitance):
    """The kit's load index, or the kit's spacing scaled to end at a smaller max_capacitance."""
    if max_capacitance >= LOADS[-1]:
        return LOADS
    if max_capacitance <= LOADS[0]:
        raise CharError(f"max_capacitance {max_capacitance * 1e3:.4g} fF lies at or below the first load")
    scale = (max_capacitance - LOADS[0]) / (LOADS[-1] - LOADS[0])
    index = [float(f"{LOADS[0] + (load - LOADS[0]) * scale:.4g}") for load in LOADS[:-1]]
    return tuple(index + [max_capacitance])


def check_grid(slews, loads, max_capacitance):
    """Refuse an index that reads past the kit's slew limit or the output's max_capacitance."""
    for name, index in (("slew", slews), ("load", loads)):
        if len(index) != 7 or any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise CharError(f"the {name} index must be 7 rising points, not {list(index)}")
    if slews[-1] > MAX_TRANSITION * (1 + 1e-9):
        raise CharError(f"slew {slews[-1]} ns lies past the kit's max_transition of {MAX_TRANSITION} ns")
    if loads[-1] > max_capacitance * (1 + 1e-9):
        raise CharError(f"load {loads[-1]} pF lies past the output's max_capacitance of {max_capacitance} pF")


class Table:
    def __init__(self, slews, loads, values):
        self.slews, self.loads = tuple(slews), tuple(loads)
        self.values = np.array(values, float)
        if self.values.shape != (len(self.slews), len(self.loads)):
            raise CharError(f"a table of {self.values.shape} for a {len(self.slews)} by {len(self.loads)} index")

    def at(self, slew, load):
        """Bilinear between grid points; nothing is read past either index."""
        for name, value, index in (("slew", slew, self.slews), ("load", load, self.loads)):
            if not index[0] * (1 - 1e-9) <= value <= index[-1] * (1 + 1e-9):
                raise CharError(f"{name} {value} lies outside the table's index {index[0]} to {index[-1]}")
        rows = [np.interp(load, self.loads, row) for row in self.values]
        return float(np.interp(slew, self.slews, rows))


# DECKS

@dataclass(frozen=True)
class Point:
    slew: float                    # ns, 20 % to 80 %
    loads: tuple                   # ((output, pF), ...)
    settle: float                  # ns after the edge ends

    @property
    def ramp(self):
        return self.slew / (UPPER - LOWER)

    @property
    def middle(self):
        return START + self.ramp / 2

    @property
    def stop(self):
        return START + self.ramp + self.settle


def deck(cell, run, corner, points, ports):
    vdd = corner.vdd
    before, after = dict(run.before), dict(run.after)
    lines = [f"* trpass char {cell.name} {run.name} {corner.name}", *corner.lines(), '.include "cell.spice"',
             OPTIONS, f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    for pin in cell.inputs:
        volts = vdd * before[pin]
        lines.append(f"v{node(pin)} {node(pin)} 0 pwl(0 {volts:g} 1 {volts:g})")
    for output in cell.outputs:
        lines.append(f"c{node(output)} {node(output)} 0 1f")
    lines.append(f"xdut {' '.join(node(port) for port in ports)} {cell.name}")
    lines += [".control", "set num_threads=1"]
    for number, point in enumerate(points):
        start, end, stop = START * 1e-9, (START + point.ramp) * 1e-9, point.stop * 1e-9
        for pin, level in run.moving:
            old, new = vdd * before[pin], vdd * after[pin]
            lines.append(f"alter @v{node(pin)}[pwl] = [ 0 {old:g} {start:.6g} {old:g} {end:.6g} {new:g} ]")
        for output, load in point.loads:
            lines.append(f"alter c{node(output)} = {load * 1e-12:.6g}")
        # a measure at the very last time point reads past the data, so the run goes on a little
        lines.append(f"tran {point.ramp * 1e-9 / 20:.6g} {stop * 1.001:.6g} 0 "
                     f"{max(point.ramp / 10, point.stop / 100) * 1e-9:.6g}")
        names = []
        for output, level in run.switching:
            way = "rise" if level else "fall"
            for key, share in (("t", MIDDLE), ("l", LOWER), ("u", UPPER)):
                names.append(f"{key}_{node(output)}")
                lines.append(f"meas tran {names[-1]} when v({node(output)})={vdd * share:.6g} {way}=1")
        for output in cell.outputs:
            names.append(f"v_{node(output)}")
            lines.append(f"meas tran {names[-1]} find v({node(output)}) at={stop:.6g}")
        for source in ["vdd", *(node(pin) for pin in cell.inputs)]:
            names += [f"q_{source}", f"i_{source}"]
            lines.append(f"meas tran q_{source} integ i(v{source}) from=0 to={stop:.6g}")
            lines.append(f"meas tran i_{source} find i(v{source}) at={stop:.6g}")
        lines += [f"echo trpass p{number}.{name} $&{name}" for name in names]
        lines.append("destroy all")
    lines += ["echo trpass done 1", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Measured:
    delay: dict                    # output: s, from the pair's 50 % to the output's 50 %
    slew: dict                     # output: s, 20 % to 80 %
    charge: dict                   # input pin: C delivered into the cell, less the standing current
    energy: float                  # J from VDD and the inputs held high, beyond leakage, less CV2 of each rising load


def measured(cell, run, corner, points, values, where, probe=False):
    """Each point's figures from the values that one run printed; a probe gives delays and slews only."""
    vdd = corner.vdd
    found = []
    for number, point in enumerate(points):
        def value(name):
            return take(values, f"p{number}.{name}", where)

        stop = point.stop * 1e-9
        loads = dict(point.loads)
        delay, slew = {}, {}
        for output, level in run.switching:
            delay[output] = value(f"t_{node(output)}") - point.middle * 1e-9
            slew[output] = abs(value(f"u_{node(output)}") - value(f"l_{node(output)}"))
        if probe:
            found.append(Measured(delay, slew, {}, 0.0))
            continue
        for output in cell.outputs:
            level = vdd * evaluate_function(cell.function[output], dict(run.after))
            if abs(value(f"v_{node(output)}") - level) > SETTLED * vdd:
                raise CharError(f"{where}: point {number}: {output} is at {value(f'v_{node(output)}'):.3g} V "
                                f"at the end, not settled at {level:g} V")
        charge = {pin: -(value(f"q_{node(pin)}") - value(f"i_{node(pin)}") * stop) for pin in cell.inputs}
        moving = dict(run.moving)
        held = sum(vdd * level * charge[pin] for pin, level in run.before if pin not in moving)
        drawn = -vdd * (value("q_vdd") - value("i_vdd") * stop)
        energy = drawn + held - sum(loads[output] * 1e-12 * vdd ** 2 for output, level in run.switching if level)
        found.append(Measured(delay, slew, charge, energy))
    return found


def slowest(tables):
    """Pointwise, the delay and slew of the side state whose delay is largest: [(delays, slews)] -> (delays, slews)."""
    if not tables:
        raise CharError("no side state to choose from")
    delays = np.array([np.asarray(delay, float) for delay, _ in tables])
    slews = np.array([np.asarray(slew, float) for _, slew in tables])
    chosen = delays.argmax(axis=0)
    pick = np.take_along_axis
    return (pick(delays, chosen[None], axis=0)[0], pick(slews, chosen[None], axis=0)[0])
