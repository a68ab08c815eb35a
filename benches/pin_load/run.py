#!/usr/bin/env python3

import argparse
import hashlib
import importlib.util
import itertools
import math
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from trpass import cells, spice  # noqa: E402
from trpass import verilog as liberty  # noqa: E402
from trpass.char.runner import OPTIONS, Setup, corner as char_corner  # noqa: E402
from trpass.netlist import evaluate_function  # noqa: E402


def _load(name, path):
    found = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


write_margin = _load("write_margin_bench", ROOT / "benches" / "write_margin" / "run.py")
sta = write_margin.sta

CELL = "xor2_cpl_1"
PORTS = ("A", "A_N", "B", "B_N", "X", "X_N", "VDD", "VSS")
PINS = ("A", "A_N")
SENSE = {"A": "VQA", "A_N": "VQAN"}  # zero-volt sources between each net and its pins
CORNERS = ("typ", "slow")
COUNTS = (1, 4)
ARRANGEMENTS = ("chain", "pair")
SIDES = (1, 0)                      # level of B
EDGES = (0, 1)                      # level of A after the edge

TEDGE = 100e-12
TRAMP = 20e-12                      # rail to rail
WINDOW = 3e-9                       # after the edge, for the whole charge
LOAD_WINDOW = 2e-9
STEP = 0.5e-12
MAX_STEP = 1e-12
SETTLED = 0.002                     # share of VDD that a driven net may lie from its rail at the end
OUTPUT_SETTLED = 0.1
TOLERANCE = 0.005                   # bracket width over its lower end
EVALUATIONS = 30
BRACKET = 2.0                       # upper end over the larger of the pins' Q/V and N times Liberty
SIGNOFF_FACTOR = 1.35
MARGIN = 1.30                       # trial library: Liberty fall capacitance over this
JOBS = 3
END = "pin_load end"


class BenchError(RuntimeError):
    pass


# CASES

@dataclass(frozen=True)
class Edge:
    """One simulated edge of A: both pins of the pair move, B held."""
    corner: str
    count: int
    arrangement: str
    side: int
    level: int

    @property
    def name(self):
        return f"{self.arrangement}_n{self.count}_b{self.side}_a{'rise' if self.level else 'fall'}"

    def pin_level(self, pin):
        return self.level if pin == "A" else 1 - self.level

    @property
    def vdd(self):
        return spice.CORNERS[self.corner][1]


def word(level):
    return "rise" if level else "fall"


def edges(corners=CORNERS, counts=COUNTS, arrangements=ARRANGEMENTS):
    return [Edge(corner, count, arrangement, side, level)
            for corner, count, arrangement, side, level
            in itertools.product(corners, counts, arrangements, SIDES, EDGES)]


# DECKS

def net(pin):
    return pin.lower()


def ramp(name, node, level, vdd):
    """An ideal ramp to level over TRAMP, starting at TEDGE."""
    start, end = vdd * (1 - level), vdd * level
    return f"{name} {node} 0 pwl(0 {start:g} {TEDGE:.6g} {start:g} {TEDGE + TRAMP:.6g} {end:g})"


def header(title, edge):
    return [title, *spice.corner_lines(edge.corner), OPTIONS, ".include sg13g2_stdcell.spice",
            f"VDD vdd 0 {edge.vdd:g}"]


def control(stop, extra=()):
    # a measure at the very last time point reads past the data, so the run goes on a little
    return [f".tran {STEP:.6g} {stop + 10e-12:.6g} 0 {MAX_STEP:.6g}", ".control", "set num_threads=1",
            "run", *extra, f"echo {END}", "quit", ".endc", ".end"]


def crossing(name, node, level, vdd):
    return f".meas tran {name} when v({node})={vdd / 2:.6g} {word(level)}=1"


def settle(name, node, at):
    return f".meas tran {name} find v({node}) at={at:.6g}"


def driver_lines(edge):
    """inv_1 on A and on A_N, and on B and B_N from held inputs."""
    vdd = edge.vdd
    lines = [ramp("VAIN", "a_in", 1 - edge.level, vdd), "XDA a a_in vdd 0 sg13g2_inv_1"]
    if edge.arrangement == "chain":
        lines.append("XDAN a_n a vdd 0 sg13g2_inv_1")
    else:
        lines += [ramp("VANIN", "a_n_in", edge.level, vdd), "XDAN a_n a_n_in vdd 0 sg13g2_inv_1"]
    lines += [f"VBIN b_in 0 {vdd * (1 - edge.side):g}", "XDB b b_in vdd 0 sg13g2_inv_1",
              f"VBNIN b_n_in 0 {vdd * edge.side:g}", "XDBN b_n b_n_in vdd 0 sg13g2_inv_1"]
    return lines


def source_of(edge, pin):
    """The net whose 50 % crossing starts the pin's stage, and its edge."""
    if pin == "A":
        return "a_in", 1 - edge.level
    if edge.arrangement == "chain":
        return "a", edge.level
    return "a_n_in", edge.level


def copy_outputs(cell, edge):
    levels = cell.pin_levels({"A": edge.level, "B": edge.side})
    return {pin: evaluate_function(cell.function[pin], levels) for pin in cell.outputs}


def edge_deck(cell, edge, stand_in=None):
    """The driven pins of N copies, each output loaded by two inv_1, or one capacitor in their place."""
    vdd, stop = edge.vdd, TEDGE + WINDOW
    lines = header(f"* pin load {cell.name} {edge.name} {edge.corner}", edge)
    if stand_in is None:
        lines.append(f".include {cell.name}.spice")
    lines += ["* DRIVERS", *driver_lines(edge), "* PINS"]
    lines += [f"{SENSE[pin]} {net(pin)} {net(pin)}_pins 0" for pin in PINS]
    if stand_in is None:
        for index in range(1, edge.count + 1):
            nets = {"A": "a_pins", "A_N": "a_n_pins", "B": "b", "B_N": "b_n",
                    **{pin: f"c{index}_{net(pin)}" for pin in cell.outputs}}
            lines.append(f"XC{index} {' '.join(nets.get(port, net(port)) for port in PORTS[:-2])} "
                         f"vdd 0 {cell.name}")
            lines += write_margin.load_lines(cell, nets, f"C{index}")
    else:
        lines += [f"CA a_pins 0 {stand_in:.6g}", f"CAN a_n_pins 0 {stand_in:.6g}"]
    lines.append("* MEASURES")
    for pin in PINS:
        source, level = source_of(edge, pin)
        if source != "a":
            lines.append(crossing(f"t_{source}", source, level, vdd))
        lines.append(crossing(f"t_{net(pin)}", net(pin), edge.pin_level(pin), vdd))
        lines.append(f".meas tran q_{net(pin)} integ i({SENSE[pin]}) from={TEDGE:.6g} to={stop:.6g}")
        lines.append(f".meas tran i_{net(pin)} find i({SENSE[pin]}) at={stop:.6g}")
        lines.append(settle(f"v_{net(pin)}", net(pin), stop))
    if stand_in is None:
        for index in range(1, edge.count + 1):
            for pin in cell.outputs:
                lines.append(settle(f"v_c{index}_{net(pin)}", f"c{index}_{net(pin)}", stop))
    extra = ["wrdata a_wave v(a)"] if edge.arrangement == "chain" else []
    return "\n".join(lines + control(stop, extra)) + "\n"


def edge_names(cell, edge, stand_in=None):
    names = []
    for pin in PINS:
        source, _ = source_of(edge, pin)
        names += [f"t_{source}", f"t_{net(pin)}", f"q_{net(pin)}", f"i_{net(pin)}", f"v_{net(pin)}"]
    if stand_in is None:
        names += [f"v_c{index}_{net(pin)}" for index in range(1, edge.count + 1) for pin in cell.outputs]
    return sorted(set(names))


def pwl_lines(name, node, wave):
    pairs = [f"{moment:.9g} {volts:.7g}" for moment, volts in wave]
    lines = [f"{name} {node} 0 pwl("]
    lines += ["+ " + " ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    lines.append("+ )")
    return lines


def load_deck(edge, pin, capacitance, other=0.0, wave=None):
    """The pin's driver with a plain capacitor in place of the N pins.

    In the chain arrangement A keeps the input of the inv_1 that makes A_N, whose output
    carries other, and that inv_1 takes the recorded waveform of A when A_N is timed.
    """
    vdd, stop = edge.vdd, TEDGE + LOAD_WINDOW
    lines = header(f"* pin load stand-in {CELL} {edge.name} {pin} {edge.corner}", edge)
    lines.append("* DRIVER AND STAND-IN")
    source, level = source_of(edge, pin)
    if pin == "A":
        lines += [ramp("VAIN", "a_in", level, vdd), "XDA a a_in vdd 0 sg13g2_inv_1"]
        if edge.arrangement == "chain":
            lines += ["XDAN a_n a vdd 0 sg13g2_inv_1", f"COTHER a_n 0 {other:.6g}"]
    elif edge.arrangement == "chain":
        if not wave:
            raise BenchError(f"{edge.name}: no recorded waveform of A to drive the A_N inv_1")
        lines += pwl_lines("VA", "a", wave) + ["XDAN a_n a vdd 0 sg13g2_inv_1"]
    else:
        lines += [ramp("VANIN", "a_n_in", level, vdd), "XDAN a_n a_n_in vdd 0 sg13g2_inv_1"]
    lines.append(f"CLOAD {net(pin)} 0 {capacitance:.6g}")
    lines += ["* MEASURES", crossing(f"t_{source}", source, level, vdd),
              crossing(f"t_{net(pin)}", net(pin), edge.pin_level(pin), vdd),
              settle(f"v_{net(pin)}", net(pin), stop)]
    return "\n".join(lines + control(stop)) + "\n"


# LOGS

def read_measures(text, names, where):
    """Every named measure of a finished ngspice log, each printed once as a finite number."""
    try:
        spice.parse_log(text)
    except spice.SpiceError as error:
        raise BenchError(f"{where}: {error}") from None
    if END not in text:
        raise BenchError(f"{where}: the log stops before its end")
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        if name in found:
            raise BenchError(f"{where}: {name} is printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{where}: {name} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{where}: {name} is {value}")
        found[name] = value
    missing = sorted(set(names) - set(found))
    if missing:
        raise BenchError(f"{where}: {', '.join(missing)} did not measure")
    return found


def read_wave(path):
    """Time and voltage of a wrdata file, a strictly rising time axis."""
    if not path.is_file():
        raise BenchError(f"no recorded waveform {path}")
    wave = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            moment, volts = float(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise BenchError(f"{path}:{number}: not a time and a voltage: {line.strip()!r}") from None
        if wave and moment <= wave[-1][0]:
            if moment == wave[-1][0]:
                continue
            raise BenchError(f"{path}:{number}: time runs backwards")
        wave.append((moment, volts))
    if len(wave) < 10:
        raise BenchError(f"{path}: only {len(wave)} points")
    return wave


def check_settled(values, vdd, expected, share, where):
    for name, level in expected.items():
        if abs(values[name] - vdd * level) > share * vdd:
            raise BenchError(f"{where}: {name[2:]} ends at {values[name]:.4g} V, not within "
                             f"{share * 100:g} % of {vdd * level:g} V")


# RUNS

@dataclass
class Measured:
    delay: dict                     # pin: s, from its stage's input at 50 % to the pin's net at 50 %
    charge: dict                    # pin: C into the N pins over the edge, in the pin's direction
    wave: list                      # (s, V) of A, chain arrangement only


class Bench:
    def __init__(self, cell, netlist, runs, jobs=JOBS, fresh=False):
        self.cell, self.runs, self.jobs, self.fresh = cell, Path(runs), jobs, fresh
        self.netlist = Path(netlist)
        self.netlist_text = check_netlist(self.netlist, cell.name)
        if not spice.stdcell_spice().is_file():
            raise BenchError(f"no kit cell netlist {spice.stdcell_spice()}")
        self.identity = None

    def kit_identity(self):
        """The model files and the ngspice version, kept in each run folder so that a change
        of either runs the deck again."""
        if self.identity is None:
            self.identity = Setup().identity
        return self.identity

    def folder(self, edge, name):
        return self.runs / edge.corner / edge.name / name

    def run(self, folder, deck, files, names):
        files = {"pin_load.sp": deck, "kit.identity": self.kit_identity(), **files}
        try:
            spice.run_deck(folder, "pin_load.sp", files, fresh=self.fresh)
        except spice.SpiceError as error:
            raise BenchError(str(error)) from None
        return read_measures((folder / "ngspice.log").read_text(), names, folder)

    def edge(self, edge, stand_in=None):
        """The real pins, or with stand_in a capacitor of that size in place of them on each net."""
        folder = self.folder(edge, "edge" if stand_in is None else f"plain_{stand_in * 1e15:.6f}f")
        files = {} if stand_in is not None else {f"{self.cell.name}.spice": self.netlist_text}
        values = self.run(folder, edge_deck(self.cell, edge, stand_in), files,
                          edge_names(self.cell, edge, stand_in))
        vdd, stop = edge.vdd, TEDGE + WINDOW
        check_settled(values, vdd, {f"v_{net(pin)}": edge.pin_level(pin) for pin in PINS},
                      SETTLED, folder)
        if stand_in is None:
            expected = copy_outputs(self.cell, edge)
            check_settled(values, vdd, {f"v_c{index}_{net(pin)}": level
                                        for index in range(1, edge.count + 1)
                                        for pin, level in expected.items()}, OUTPUT_SETTLED, folder)
        delay, charge = {}, {}
        for pin in PINS:
            source, _ = source_of(edge, pin)
            delay[pin] = values[f"t_{net(pin)}"] - values[f"t_{source}"]
            moved = values[f"q_{net(pin)}"] - values[f"i_{net(pin)}"] * (stop - TEDGE)
            charge[pin] = moved if edge.pin_level(pin) else -moved
        wave = read_wave(folder / "a_wave") if edge.arrangement == "chain" else []
        return Measured(delay, charge, wave)

    def load_delay(self, edge, pin, capacitance, other=0.0, wave=None):
        capacitance = round(capacitance, 21)
        folder = self.folder(edge, f"{pin.lower()}_{capacitance * 1e15:.6f}f")
        values = self.run(folder, load_deck(edge, pin, capacitance, other, wave), {},
                          load_names(edge, pin))
        check_settled(values, edge.vdd, {f"v_{net(pin)}": edge.pin_level(pin)}, SETTLED, folder)
        source, _ = source_of(edge, pin)
        return values[f"t_{net(pin)}"] - values[f"t_{source}"]

    def equivalent(self, edge, pin, measured, liberty_capacitance):
        """The plain capacitor that gives the pin's driver the measured delay."""
        other = 0.0
        if pin == "A" and edge.arrangement == "chain":
            other = measured.charge["A_N"] / edge.vdd
            if other < 0:
                raise BenchError(f"{edge.corner} {edge.name}: the A_N pins give back "
                                 f"{-other * 1e15:.3g} fF of charge, so no capacitor stands in for them")
        quantity = measured.charge[pin] / edge.vdd
        high = BRACKET * max(quantity, edge.count * liberty_capacitance)
        return search(lambda value: self.load_delay(edge, pin, value, other, measured.wave),
                      measured.delay[pin], 0.0, high, where=f"{edge.corner} {edge.name} {pin}")

    def map(self, function, items):
        return spice.pool_map(function, items, self.jobs)


def load_names(edge, pin):
    source, _ = source_of(edge, pin)
    return sorted({f"t_{source}", f"t_{net(pin)}", f"v_{net(pin)}"})


def check_netlist(path, name):
    if not path.is_file():
        raise BenchError(f"no netlist {path}")
    text = path.read_text()
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError(f"{path}: no subcircuit {name}")
    if tuple(match.group(1).upper().split()) != PORTS:
        raise BenchError(f"{path}: {name} has ports {match.group(1)}, the bench wires {' '.join(PORTS)}")
    return text


# SEARCH

@dataclass
class Found:
    value: float                    # F
    low: float
    high: float
    evaluations: int


def search(delay_of, target, low, high, tolerance=TOLERANCE, evaluations=EVALUATIONS, where=""):
    """The capacitance whose delay is target, by false position with the Illinois step.

    The bracket must hold the target and the delay must rise with the capacitance at every
    point that is tried. The search ends when the bracket is within tolerance of its lower end.
    """
    low, high = sorted((low, high))
    delay_low, delay_high = delay_of(low), delay_of(high)
    count = 2
    if not delay_low < delay_high:
        raise BenchError(f"{where}: the delay does not rise from {low * 1e15:.4g} fF "
                         f"({delay_low * 1e12:.3f} ps) to {high * 1e15:.4g} fF ({delay_high * 1e12:.3f} ps)")
    if not delay_low <= target <= delay_high:
        raise BenchError(f"{where}: {target * 1e12:.3f} ps lies outside the bracket, "
                         f"{delay_low * 1e12:.3f} ps at {low * 1e15:.4g} fF to "
                         f"{delay_high * 1e12:.3f} ps at {high * 1e15:.4g} fF")
    gap_low, gap_high = delay_low - target, delay_high - target
    kept = 0
    while gap_low and gap_high and high - low > tolerance * low:
        if count >= evaluations:
            raise BenchError(f"{where}: no bracket within {tolerance * 100:g} % after {count} runs "
                             f"({low * 1e15:.5g} fF to {high * 1e15:.5g} fF)")
        value = high - gap_high * (high - low) / (gap_high - gap_low)
        if not low < value < high:
            value = (low + high) / 2
        delay = delay_of(value)
        count += 1
        if not delay_low < delay < delay_high:
            raise BenchError(f"{where}: the delay is not monotonic: {delay * 1e12:.3f} ps at "
                             f"{value * 1e15:.5g} fF, between {delay_low * 1e12:.3f} ps and "
                             f"{delay_high * 1e12:.3f} ps")
        gap = delay - target
        if gap < 0:
            low, delay_low, gap_low = value, delay, gap
            if kept < 0:
                gap_high /= 2
            kept = -1
        elif gap > 0:
            high, delay_high, gap_high = value, delay, gap
            if kept > 0:
                gap_low /= 2
            kept = 1
        else:
            return Found(value, value, value, count)
    if not gap_low:
        return Found(low, low, low, count)
    if not gap_high:
        return Found(high, high, high, count)
    value = low + (target - delay_low) * (high - low) / (delay_high - delay_low)
    return Found(value, low, high, count)


# LIBERTY

def library_path(lib_dir, corner):
    return Path(lib_dir) / f"{char_corner(corner).library}.lib"


def kit_library(corner):
    return spice.kit_file("libs.ref", "sg13g2_stdcell", "lib",
                          f"sg13g2_stdcell_{char_corner(corner).library.split('_', 1)[1]}.lib")


def pin_capacitances(path, name=CELL):
    """{pin: (rise, fall)} in F for the pass-fed pins."""
    try:
        library = liberty.Library(path)
        group = library.cell(name)
        found = {}
        for pin in PINS:
            where = f"{path} cell {name} pin {pin}"
            entry = liberty.subgroup(group, "pin", f"{path} cell {name}", pin)
            found[pin] = tuple(liberty.number(entry, key, where) * 1e-12
                               for key in ("rise_capacitance", "fall_capacitance"))
    except liberty.LibertyError as error:
        raise BenchError(str(error)) from None
    return found


def lowered_library(text, name, pins, factor):
    """The library text with each pin's fall capacitance over factor and its capacitance the new mean."""
    start = re.search(rf"^\s*cell\s*\(\s*\"?{name}\"?\s*\)\s*\{{", text, re.MULTILINE)
    if not start:
        raise BenchError(f"no cell {name} in the library")
    end = re.search(r"^\s*cell\s*\(", text[start.end():], re.MULTILINE)
    stop = start.end() + end.start() if end else len(text)
    body = text[start.end():stop]
    for pin in pins:
        found = re.search(rf"^(\s*)pin\s*\(\s*\"?{pin}\"?\s*\)\s*\{{", body, re.MULTILINE)
        if not found:
            raise BenchError(f"no pin {pin} in cell {name}")
        inner = re.search(r"^\s*(pin|bus|bundle)\s*\(|^\s*(timing|internal_power)\s*\(",
                          body[found.end():], re.MULTILINE)
        head_end = found.end() + (inner.start() if inner else len(body) - found.end())
        head = body[found.end():head_end]
        values = {}
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            match = re.findall(rf"^\s*{key}\s*:\s*([-+0-9.eE]+)\s*;", head, re.MULTILINE)
            if len(match) != 1:
                raise BenchError(f"pin {pin} of {name} gives {key} {len(match)} times")
            values[key] = float(match[0])
        fall = values["fall_capacitance"] / factor
        mean = (values["rise_capacitance"] + fall) / 2
        for key, value in (("fall_capacitance", fall), ("capacitance", mean)):
            head = re.sub(rf"^(\s*{key}\s*:\s*)[-+0-9.eE]+(\s*;)", rf"\g<1>{value:.6g}\g<2>", head,
                          count=1, flags=re.MULTILINE)
        body = body[:found.end()] + head + body[head_end:]
    return text[:start.end()] + body + text[stop:]


# STA

def stage_netlist(cell, count):
    """The chain arrangement with A and A_N on output ports, which add no load."""
    lines = [f"  {sta.DRIVER} XDA (.A(a_in), .Y(a));", f"  {sta.DRIVER} XDAN (.A(a), .Y(a_n));",
             f"  {sta.DRIVER} XDB (.A(b_in), .Y(b));", f"  {sta.DRIVER} XDBN (.A(b_n_in), .Y(b_n));"]
    for index in range(1, count + 1):
        lines += sta.cell_instance(cell, f"XC{index}", f"C{index}",
                                   {pin: f"c{index}_{net(pin)}" for pin in cell.outputs})
    inputs, outputs = ["a_in", "b_in", "b_n_in"], ["a", "a_n"]
    wires = sorted({name for line in lines for name in re.findall(r"\.\w+\((\w+)\)", line)}
                   - set(inputs) - set(outputs))
    head = [f"module {sta.TOP} ({', '.join(inputs + outputs)});", f"  input {', '.join(inputs)};",
            f"  output {', '.join(outputs)};", f"  wire {', '.join(wires)};"]
    return "\n".join(head + lines + ["endmodule"]) + "\n"


def sta_stages(cell, count, level, libraries, folder, side=1):
    """STA's delay of the inv_1 on A and of the inv_1 that makes A_N from A, for A ending at level."""
    sta.check_libraries(libraries)
    starts = [("a_in", word(1 - level))]
    ends = [("a", word(level)), ("a_n", word(1 - level))]
    held = {"b_in": 1 - side, "b_n_in": side}
    script = sta.script(libraries, "fanout.v", starts, ends, held, sta.SLEW_SPAN * TRAMP)
    paths = sta.read_report(sta.run_sta(folder, script, stage_netlist(cell, count)), starts, ends)
    to_a = paths[(*starts[0], *ends[0])]
    return {"A": to_a, "A_N": paths[(*starts[0], *ends[1])] - to_a}


# REPORT

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows])


def femto(value, digits=2):
    return f"{value * 1e15:.{digits}f}"


def pico(value):
    return f"{value * 1e12:.1f}"


def window(value, factor=SIGNOFF_FACTOR):
    return f"[{femto(value / factor)}, {femto(value * factor)}]"


def git(*words):
    try:
        done = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return None
    return done.stdout


def commit():
    """The commit, and which of the files that the bench runs differ from it."""
    head = (git("rev-parse", "--short", "HEAD") or "unknown").strip()
    changed = git("status", "--porcelain", "--", "benches/pin_load", "benches/write_margin", "trpass")
    if changed:
        paths = sorted({line[3:].strip() for line in changed.splitlines() if line.strip()})
        head += f" with {', '.join(paths)} changed or new in the working tree"
    return head


def load_rows(results, found, capacitances):
    rows = []
    for (edge, pin), result in found.items():
        measured = results[edge]
        level = edge.pin_level(pin)
        stated = capacitances[edge.corner][pin][0 if level else 1]
        rows.append([pin, edge.corner, edge.count, edge.arrangement, f"B{edge.side}",
                     f"{pin} {word(level)}s", pico(measured.delay[pin]), femto(result.value),
                     femto(result.value / edge.count), femto(measured.charge[pin] / edge.vdd / edge.count),
                     femto(stated), window(stated)])
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Delay-equivalent capacitance of the pass-fed pins "
                                                 f"of {CELL} on an inv_1.")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "extracted" / f"{CELL}.spice")
    parser.add_argument("--lib-dir", type=Path, default=ROOT / "build" / "lib")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--counts", default=",".join(str(count) for count in COUNTS))
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "bench" / "pin_load")
    parser.add_argument("--jobs", type=int, default=min(JOBS, spice.workers()))
    parser.add_argument("--no-sta", action="store_true", help="leave out the comparison with OpenSTA")
    parser.add_argument("--fresh", action="store_true", help="run every deck again")
    args = parser.parse_args(argv)

    started, cpu = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    corners = args.corner or list(CORNERS)
    try:
        counts = [int(count) for count in args.counts.split(",")]
    except ValueError:
        parser.error(f"--counts must be whole numbers, not {args.counts}")
    if any(count < 1 for count in counts):
        parser.error("every count must be at least 1")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    cell = cells.load(CELL)
    revision = commit()
    bench = Bench(cell, args.netlist, args.runs, jobs=args.jobs, fresh=args.fresh)

    # Other builds may write the libraries during the run, so the bench reads a copy of each.
    libraries, hashes = {}, []
    for corner in corners:
        path = library_path(args.lib_dir, corner)
        if not path.is_file():
            raise BenchError(f"no library {path}")
        content = path.read_bytes()
        libraries[corner] = args.runs / "lib" / path.name
        libraries[corner].parent.mkdir(parents=True, exist_ok=True)
        libraries[corner].write_bytes(content)
        hashes.append(f"{path} {hashlib.sha256(content).hexdigest()[:8]}")
    capacitances = {corner: pin_capacitances(path) for corner, path in libraries.items()}

    # REAL PINS
    every = edges(corners, counts)
    results = dict(zip(every, bench.map(bench.edge, [(edge,) for edge in every])))

    # PLAIN CAPACITORS
    cases = [(edge, pin) for edge in every for pin in PINS]

    def equivalent(edge, pin):
        stated = capacitances[edge.corner][pin][0 if edge.pin_level(pin) else 1]
        return bench.equivalent(edge, pin, results[edge], stated)

    found = dict(zip(cases, bench.map(equivalent, cases)))
    runs = len(every) + sum(result.evaluations for result in found.values())

    report = [f"# Delay-equivalent capacitance of the pass-fed pins of {CELL}", "",
              f"An sg13g2_inv_1 driven from an ideal {TRAMP * 1e12:g} ps rail-to-rail ramp drives A of N "
              "copies of the extracted cell, and a second inv_1 drives their A_N, from A in the chain "
              "arrangement and from a ramp the other way at the same moment in the pair arrangement. "
              "B and B_N come from their own inv_1 with held inputs, and each output of every copy "
              "drives two inv_1. A pin's delay runs from its driver's input at 50 % to its net at "
              "50 %. C_eq is the plain capacitor that gives the same delay in place of the N pins, "
              "with the input of the A_N inv_1 kept on A in the chain arrangement (its output then "
              "carries the A_N pins' Q/V), and with A's recorded waveform on that inv_1 when A_N is "
              f"timed. The search stops when its bracket is within {TOLERANCE * 100:g} % of its lower "
              f"end. Q/V is the charge into the N pins from the edge to {WINDOW * 1e9:g} ns after it, "
              "less the standing current, over VDD and N. The Liberty value is the rise or fall "
              "capacitance of the pin's own edge.", ""]
    report.append(table(["pin", "corner", "N", "arrangement", "side", "edge", "real delay (ps)",
                         "C_eq (fF)", "C_eq per pin (fF)", "Q/V per pin (fF)", "Liberty (fF)",
                         f"Liberty / {SIGNOFF_FACTOR:g} to x {SIGNOFF_FACTOR:g} (fF)"],
                        load_rows(results, found, capacitances)))
    report.append("")

    # STA
    if not args.no_sta:
        rows = []
        for corner in corners:
            kit = kit_library(corner)
            sta.check_corner(libraries[corner], *spice.CORNERS[corner][1:])
            trial = args.runs / "sta" / f"{char_corner(corner).library}_fall_over_{MARGIN:g}.lib"
            trial.parent.mkdir(parents=True, exist_ok=True)
            trial.write_text(lowered_library(libraries[corner].read_text(), CELL, PINS, MARGIN))
            lowered = pin_capacitances(trial)
            for pin in PINS:
                wanted = capacitances[corner][pin][1] / MARGIN
                if abs(lowered[pin][1] - wanted) > 1e-6 * wanted:
                    raise BenchError(f"{trial}: {pin} fall capacitance reads {lowered[pin][1]}, not {wanted}")
            for count in counts:
                for level in EDGES:
                    base = args.runs / "sta" / corner / f"n{count}_a{word(level)}"
                    stated = sta_stages(cell, count, level, [kit, libraries[corner]], base / "stated")
                    edge_case = sta_stages(cell, count, level, [kit, trial], base / "lowered")
                    for pin in PINS:
                        for side in SIDES:
                            edge = Edge(corner, count, "chain", side, level)
                            rows.append([corner, pin, count, f"B{side}", f"{pin} {word(edge.pin_level(pin))}s",
                                         pico(results[edge].delay[pin]), pico(stated[pin]),
                                         pico(edge_case[pin])])
        report += ["## STA of the same stages, chain arrangement", "",
                   f"OpenSTA reads the kit's library and ours, with a transition of "
                   f"{sta.SLEW_SPAN * TRAMP * 1e12:g} ps (20 % to 80 %) at the input of the inv_1 on "
                   "A and B held high by case analysis. The stage of A runs from that input to A, and "
                   "the stage of A_N from A to A_N. The last column reads a copy of our library whose "
                   f"fall capacitance of A and A_N is divided by {MARGIN:g}.", ""]
        report.append(table(["corner", "pin", "N", "side", "edge", "ngspice (ps)", "STA as is (ps)",
                             f"STA, fall capacitance / {MARGIN:g} (ps)"], rows))
        report.append("")

    elapsed = time.monotonic() - started
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    core = (after.ru_utime + after.ru_stime - cpu.ru_utime - cpu.ru_stime) / 60
    netlist_hash = hashlib.sha256(bench.netlist_text.encode()).hexdigest()[:8]
    report.append(f"Run: `benches/pin_load/run.py {' '.join(argv if argv is not None else sys.argv[1:])}` "
                  f"at commit {revision}, netlist {args.netlist} {netlist_hash}, "
                  f"{', '.join(hashes)} (sha256, first 8). {runs} ngspice runs, {elapsed / 60:.1f} min "
                  f"on {args.jobs} workers, {core:.1f} core-minutes in the child processes.")
    text = "\n".join(report) + "\n"
    print(text)
    args.runs.mkdir(parents=True, exist_ok=True)
    (args.runs / "report.md").write_text(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SpiceError, sta.StaError, cells.CellError, OSError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        sys.exit(2)
