import itertools

import numpy as np

from trpass.char.runner import OPTIONS, CharError, take
from trpass.char.timing import legal, node


def states(cell):
    """Every legal level of every input, from the levels of the true pins."""
    found = []
    pins = [pin for pin, _ in cell.rail_pairs]
    for levels in itertools.product((0, 1), repeat=len(pins)):
        state = cell.pin_levels(dict(zip(pins, levels)))
        if legal(cell, state):
            found.append(state)
    if not found:
        raise CharError(f"{cell.name}: no legal input state")
    return found


def when(state, pins):
    return "&".join(pin if state[pin] else f"!{pin}" for pin in pins)


def leakage_deck(cell, corner, ports):
    vdd = corner.vdd
    lines = [f"* trpass char {cell.name} leakage {corner.name}", *corner.lines(), '.include "cell.spice"',
             OPTIONS, f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    lines += [f"v{node(pin)} {node(pin)} 0 0" for pin in cell.inputs]
    lines.append(f"xdut {' '.join(node(port) for port in ports)} {cell.name}")
    lines += [".control", "set num_threads=1"]
    for number, state in enumerate(states(cell)):
        lines += [f"alter v{node(pin)} = {vdd * state[pin]:g}" for pin in cell.inputs]
        lines.append("op")
        sources = [("vdd", vdd), *((node(pin), vdd * state[pin]) for pin in cell.inputs)]
        total = " + ".join(f"{volts:g} * i(v{name})" for name, volts in sources)
        lines += [f"let power = -({total})", f"echo trpass s{number}.power $&power"]
        for output in cell.outputs:
            lines += [f"let v_{node(output)} = v({node(output)})",
                      f"echo trpass s{number}.v_{node(output)} $&v_{node(output)}"]
        lines.append("destroy all")
    lines += ["echo trpass done 1", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage(cell, corner, values, where):
    """[(state, W)]: the power from every source, supplies and inputs, in each legal state."""
    from trpass.netlist import evaluate_function

    found = []
    for number, state in enumerate(states(cell)):
        for output in cell.outputs:
            level = evaluate_function(cell.function[output], state)
            volts = take(values, f"s{number}.v_{node(output)}", where)
            if abs(volts - corner.vdd * level) > 0.1 * corner.vdd:
                raise CharError(f"{where}: state {number}: {output} is at {volts:.3g} V, not at its level {level}")
        watts = take(values, f"s{number}.power", where)
        if watts <= 0:
            raise CharError(f"{where}: state {number} draws {watts:.3g} W, which is no leakage")
        found.append((state, watts))
    return found


def pin_energy(cell, results, vdd, pins, slews):
    """{pin: [J per slew]}: what a pass-fed pin's driver delivers on a rise beyond the pin's capacitance.

    The charge at the first slew is the pin's capacitance, which STA already counts as the
    net's switching energy. The driver's supply gives nothing on a fall, and what a fall draws
    from the cell's own supply lies in the output's energy.
    """
    loads = len(next(iter(results.values()))) // len(slews)
    found = {}
    for pin in pins:
        rises = [[points[index * loads].charge[pin] for index in range(len(slews))]
                 for run, points in results.items() if (pin, 1) in run.moving]
        if not rises:
            raise CharError(f"{cell.name}: no run raises {pin}")
        largest = np.max(np.array(rises), axis=0)
        energy = vdd * (largest - largest[0])
        if (energy < 0).any():
            worst = int(energy.argmin())
            raise CharError(f"{cell.name}: {pin} takes less charge at slew {slews[worst]} ns than at "
                            f"{slews[0]} ns, so its internal energy would be {energy[worst] * 1e15:.3g} fJ")
        found[pin] = [float(value) for value in energy]
    return found


def output_energy(cell, results, vdd, capacitances, pin_energies, slews):
    """{run: [J per grid point]}: each edge's share of the outputs' energy over one full cycle.

    Over a cycle of a rail pair in one side state, the outputs hold what VDD, the held inputs and
    the pair's drivers deliver, less the loads' C V2 and less what the pair's own pin entries hold:
    the rise and fall capacitance's V2 / 2 and the pin's internal energy. Each pin's misfit goes
    on the edge on which it rises, where its driver delivers. An edge that comes out negative
    (VDD taking back gate charge) is written as zero and its deficit comes off the other edge.
    """
    count = len(next(iter(results.values())))
    loads = count // len(slews)
    found = {}
    for run, points in results.items():
        if run.edge != 1 or not run.switching:
            continue
        back = [other for other in results if (other.pin, other.side, other.edge) == (run.pin, run.side, 0)]
        if len(back) != 1:
            raise CharError(f"{cell.name}: {run.name} has {len(back)} runs back, not one")
        back = back[0]
        rises, falls = [], []
        for index in range(count):
            share = {run: points[index].energy, back: results[back][index].energy}
            for pin, level in run.moving:
                rising = run if level else back
                rise_capacitance, fall_capacitance = capacitances[pin]
                internal = pin_energies[pin][index // loads] if pin in pin_energies else 0.0
                share[rising] += (vdd * results[rising][index].charge[pin]
                                  - (rise_capacitance + fall_capacitance) * vdd ** 2 / 2 - internal)
            rise, fall = share[run], share[back]
            if rise + fall < 0:
                raise CharError(f"{cell.name} {run.name}: point {index}: the cycle's internal energy is "
                                f"negative ({(rise + fall) * 1e15:.4g} fJ)")
            if rise < 0:
                rise, fall = 0.0, rise + fall
            elif fall < 0:
                rise, fall = rise + fall, 0.0
            rises.append(rise)
            falls.append(fall)
        found[run], found[back] = rises, falls
    return found
