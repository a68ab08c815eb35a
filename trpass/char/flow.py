import hashlib
import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from trpass import cells as library_cells
from trpass import lef
from trpass.char import capacitance, liberty, power, timing
from trpass.char.runner import CharError, Setup, corner as find_corner, run
from trpass.netlist import Network, NetlistError, subcircuit
from trpass.spice import workers

PROBE_CORNER = "slow"
MAX_FANOUT = 8                     # the kit's default_max_fanout
COMPLEMENT_FANOUT = 1              # the kit's default fanout_load, on the inv_1 that makes a complement rail
FANOUT_RULE_LIMIT = 6              # past this, (N + 1) pins of (7 / N) no longer exceed 8


def netlist_ports(cell, path):
    try:
        first = subcircuit(path, cell.name)[0][1]
    except NetlistError as error:
        raise CharError(str(error)) from None
    ports = [field for field in first[2:] if "=" not in field]
    if [port.upper() for port in ports] != [port.upper() for port in cell.ports]:
        raise CharError(f"{path}: ports {' '.join(ports)} are not the cell's {' '.join(cell.ports)}")
    return ports


def lef_area(cell, root):
    path = Path(root) / "build" / "lef" / f"{cell.name}.lef"
    if not path.is_file():
        raise CharError(f"{cell.name}: no {path}; run trpass layout first")
    try:
        width, height = lef.macro_size(path, cell.name)
    except lef.LefError as error:
        raise CharError(str(error)) from None
    return width * height


def fanout_load(cell):
    """N pass-fed pins and the complement inverter fit on one driver, and N + 1 pins alone do not."""
    limit = cell.fanout.get("limit")
    if isinstance(limit, bool) or not isinstance(limit, int) or limit < 1:
        raise CharError(f"{cell.name}: a pass-fed pin needs a [fanout] limit of at least 1, not {limit!r}")
    if limit > FANOUT_RULE_LIMIT:
        raise CharError(f"{cell.name}: a [fanout] limit of {limit} needs another fanout_load rule; "
                        f"(7 / N) holds up to N = {FANOUT_RULE_LIMIT}")
    return math.floor((MAX_FANOUT - COMPLEMENT_FANOUT) * 1000 / limit) / 1000


def sources(cell, root):
    """{file: sha256} of everything a model is made from, so that a library is never written from an old one."""
    root = Path(root)
    paths = [root / "build" / "extracted" / f"{cell.name}.spice", root / "build" / "lef" / f"{cell.name}.lef",
             cell.folder / f"{cell.name}.toml", cell.schematic]
    found = {}
    for path in paths:
        if not path.is_file():
            raise CharError(f"{cell.name}: no {path}")
        found[str(path.relative_to(root))] = hashlib.sha256(path.read_bytes()).hexdigest()
    return found


class Job:
    """One cell's runs, in folders under build/char/CELL."""

    def __init__(self, cell, root, setup, fresh):
        self.cell, self.root, self.setup, self.fresh = cell, Path(root), setup, fresh
        self.netlist = self.root / "build" / "extracted" / f"{cell.name}.spice"
        if not self.netlist.is_file():
            raise CharError(f"{cell.name}: no {self.netlist}; run signoff extract first")
        self.ports = netlist_ports(cell, self.netlist)
        self.sources = sources(cell, root)
        try:
            self.pass_fed = Network.from_cell(cell).pass_fed_pins
        except NetlistError as error:
            raise CharError(f"{cell.name}: {error}") from None
        self.folder = self.root / "build" / "char" / cell.name
        self.runs = timing.runs(cell)
        self.seconds = {}

    def simulate(self, corner, name, deck, kind):
        result = run(self.setup, self.folder / corner.name / name, deck, self.netlist, self.fresh)
        key = (corner.name, kind)
        self.seconds[key] = self.seconds.get(key, 0.0) + result.seconds
        return result.values


def each(pool, function, items):
    return list(pool.map(lambda item: function(*item), items))


def probe(jobs, pool):
    """Each output pair's max_capacitance at the slow corner with the slowest slew, and its slew there."""
    corner = find_corner(PROBE_CORNER)
    found = {}
    for job in jobs:
        pairs = job.cell.output_pairs
        history = {pair: [] for pair in pairs}
        loads = {pair: timing.LOADS[-1] for pair in pairs}
        done = {}
        for step in range(timing.SEARCH_STEPS + 1):
            point = timing.Point(timing.SLEWS[-1], tuple((output, loads[pair]) for pair in pairs
                                                         for output in filter(None, pair)),
                                 timing.PROBE_SETTLE)

            def one(run, point=point, step=step):
                deck = timing.deck(job.cell, run, corner, [point], job.ports)
                values = job.simulate(corner, f"probe/{step}_{run.name}", deck, "probe")
                return timing.measured(job.cell, run, corner, [point], values,
                                       f"{job.cell.name} probe {step} {run.name}", probe=True)[0]

            results = each(pool, one, [(run,) for run in job.runs])
            for pair in pairs:
                if pair in done:
                    continue
                slews = [result.slew[output] for result in results for output in filter(None, pair)
                         if output in result.slew]
                if not slews:
                    raise CharError(f"{job.cell.name}: no run switches {pair[0]}")
                slew = max(slews) * 1e9
                history[pair].append((loads[pair], slew))
                if reached(step, slew):
                    done[pair] = (loads[pair], slew)
                    continue
                loads[pair] = next_load(history[pair])
            if len(done) == len(pairs):
                break
        else:
            raise CharError(f"{job.cell.name}: no max_capacitance within {timing.SEARCH_STEPS} steps: "
                            + "; ".join(f"{pair[0]} {history[pair]}" for pair in pairs if pair not in done))
        found[job.cell.name] = done
    return found


def reached(step, slew):
    """The heaviest load of the kit's index within the limit, or a load whose slew is just inside it."""
    close = timing.MAX_TRANSITION * (1 - timing.SEARCH_CLOSE) <= slew <= timing.MAX_TRANSITION
    return step == 0 and slew <= timing.MAX_TRANSITION or close


def next_load(history):
    """A secant step towards max_transition, rounded down to 1 aF."""
    if len(history) == 1:
        load, slew = history[0]
        guess = load * timing.MAX_TRANSITION / slew
    else:
        (load_a, slew_a), (load_b, slew_b) = history[-2:]
        if slew_b == slew_a:
            raise CharError(f"the slew does not move with the load between {load_a} and {load_b} pF")
        guess = load_b + (timing.MAX_TRANSITION - slew_b) * (load_b - load_a) / (slew_b - slew_a)
    return max(timing.LOADS[0] * 2, math.floor(guess * 1e6) / 1e6)


def grid(job, limits):
    """The points of a run, each pair on its own load index, and each pair's index."""
    indexes = {}
    for pair, (max_capacitance, _) in limits.items():
        indexes[pair] = timing.load_index(max_capacitance)
        timing.check_grid(timing.SLEWS, indexes[pair], max_capacitance)
    points = []
    for slew in timing.SLEWS:
        for column in range(len(timing.LOADS)):
            settle = max(timing.SETTLE + timing.SETTLE_SLEWS * heaviest_slew * indexes[pair][column] / load
                         for pair, (load, heaviest_slew) in limits.items())
            loads = tuple((output, indexes[pair][column]) for pair in limits for output in filter(None, pair))
            points.append(timing.Point(slew, loads, settle))
    return points, indexes


def model(job, corner, limits, results, leaks, area):
    """The cell's figures at one corner, as the Liberty writer takes them."""
    cell, vdd = job.cell, corner.vdd
    slews = list(timing.SLEWS)
    points, indexes = grid(job, limits)
    count = len(timing.LOADS)
    shape = (len(slews), count)
    pass_fed = job.pass_fed
    caps = capacitance.capacitances(cell, results, vdd, pass_fed)
    energies = power.pin_energy(cell, results, vdd, pass_fed, slews) if pass_fed else {}
    shares = power.output_energy(cell, results, vdd, caps, energies, slews)
    pins = {}
    for pin in cell.inputs:
        entry = {"rise_capacitance": caps[pin][0] * 1e12, "fall_capacitance": caps[pin][1] * 1e12}
        if pin in pass_fed:
            entry["fanout_load"] = fanout_load(cell)
            entry["rise_power"] = [value * 1e12 for value in energies[pin]]
        pins[pin] = entry

    outputs = {}
    for pair in cell.output_pairs:
        for output in filter(None, pair):
            outputs[output] = {"function": cell.function[output], "loads": list(indexes[pair]),
                               "max_capacitance": limits[pair][0], "arcs": [], "power": []}
    for output in outputs:
        groups = {}
        for run_ in job.runs:
            change = dict(run_.switching)
            if output not in change:
                continue
            for related, level in run_.moving:
                sense = "positive_unate" if level == change[output] else "negative_unate"
                groups.setdefault((related, sense), []).append(run_)
        for (related, sense), members in sorted(groups.items(), key=lambda item: (cell.inputs.index(item[0][0]), item[0][1])):
            every = {run_.side for run_ in job.runs if related in dict(run_.moving)}
            sides = sorted({run_.side for run_ in members})
            arc = {"related": related, "sense": sense, "when": when_text(sides, every)}
            for way, edge in (("rise", 1), ("fall", 0)):
                chosen = [run_ for run_ in members if dict(run_.switching)[output] == edge]
                if not chosen:
                    raise CharError(f"{cell.name}: {related} never makes {output} {way} as {sense}")
                tables = [(
                    [[points_[row * count + column].delay[output] * 1e9 for column in range(count)] for row in range(len(slews))],
                    [[points_[row * count + column].slew[output] * 1e9 for column in range(count)] for row in range(len(slews))])
                    for points_ in (results[run_] for run_ in chosen)]
                delays, transitions = timing.slowest(tables)
                arc[f"cell_{way}"] = delays.round(9).tolist()
                arc[f"{way}_transition"] = transitions.round(9).tolist()
            outputs[output]["arcs"].append(arc)
            if related not in [pin for pin, _ in cell.rail_pairs]:
                continue

            # one power group per side state, so that an entry's rise and fall come from one cycle
            for side in sides:
                energy = {}
                for way, edge in (("rise", 1), ("fall", 0)):
                    run_, = [run_ for run_ in members if run_.side == side and dict(run_.switching)[output] == edge]
                    energy[f"{way}_power"] = [[shares[run_][row * count + column] / len(run_.switching) * 1e12
                                               for column in range(count)] for row in range(len(slews))]
                outputs[output]["power"].append({"related": related, "when": when_text([side], every), **energy})
    leakage = [{"when": power.when(state, cell.inputs), "value": watts * 1e12} for state, watts in leaks]
    return {"cell": cell.name, "corner": corner.name, "sources": job.sources, "area": area,
            "slews": slews, "shape": list(shape), "pins": pins, "outputs": outputs, "leakage": leakage}


def when_text(sides, every):
    """A Liberty condition that holds in exactly the given side states, or '' for all of them."""
    if set(sides) == set(every) or not sides or not sides[0]:
        return ""
    terms = ["&".join(pin if level else f"!{pin}" for pin, level in side) for side in sides]
    return terms[0] if len(terms) == 1 else "|".join(f"({term})" for term in terms)


def characterise(names, corners, root, jobs=None, fresh=False, kit=None, pdk_root=None, say=print):
    setup = Setup(**{key: value for key, value in (("kit", kit), ("pdk_root", pdk_root)) if value is not None})
    corners = [find_corner(name) for name in corners]
    if not corners:
        raise CharError("name at least one corner")
    try:
        cells = [library_cells.load(name, root) for name in names]
    except library_cells.CellError as error:
        raise CharError(str(error)) from None
    work = [Job(cell, root, setup, fresh) for cell in cells]
    areas = {job.cell.name: lef_area(job.cell, root) for job in work}
    with ThreadPoolExecutor(jobs or workers()) as pool:
        limits = probe(work, pool)
        say("max_capacitance at slow: " + "; ".join(
            f"{name} {pair[0]} {load * 1e3:.4g} fF ({slew:.4g} ns)" for name, found in limits.items()
            for pair, (load, slew) in found.items()))

        def one(job, corner, run_):
            points, _ = grid(job, limits[job.cell.name])
            deck = timing.deck(job.cell, run_, corner, points, job.ports)
            values = job.simulate(corner, run_.name, deck, "timing")
            return timing.measured(job.cell, run_, corner, points, values,
                                   f"{job.cell.name} {corner.name} {run_.name}")

        def leak(job, corner):
            deck = power.leakage_deck(job.cell, corner, job.ports)
            values = job.simulate(corner, "leakage", deck, "leakage")
            return power.leakage(job.cell, corner, values, f"{job.cell.name} {corner.name} leakage")

        items = [(job, corner, run_) for job in work for corner in corners for run_ in job.runs]
        measured = dict(zip([(job.cell.name, corner.name, run_) for job, corner, run_ in items], each(pool, one, items)))
        pairs = [(job, corner) for job in work for corner in corners]
        leaks = dict(zip([(job.cell.name, corner.name) for job, corner in pairs], each(pool, leak, pairs)))

    written = []
    for job in work:
        for corner in corners:
            results = {run_: measured[job.cell.name, corner.name, run_] for run_ in job.runs}
            found = model(job, corner, limits[job.cell.name], results, leaks[job.cell.name, corner.name],
                          areas[job.cell.name])
            path = job.folder / corner.name / "model.json"
            path.write_text(json.dumps(found, indent=1) + "\n")
            minutes = sum(job.seconds.get((corner.name, kind), 0.0) for kind in ("timing", "leakage")) / 60
            if corner.name == PROBE_CORNER:
                minutes += job.seconds.get((PROBE_CORNER, "probe"), 0.0) / 60
            say(f"{job.cell.name} {corner.name}: {len(job.runs)} runs, {minutes:.2f} core-minutes of ngspice")
    for corner in corners:
        written.append(write(corner, root))
    return written


def write(corner, root):
    """The whole corner library from every cell's model, refusing a model older than its netlist."""
    root = Path(root)
    models = []
    for name in library_cells.names(root):
        path = root / "build" / "char" / name / corner.name / "model.json"
        if not path.is_file():
            raise CharError(f"{name} has no model at {corner.name}; run trpass char {name} --corner {corner.name}")
        found = json.loads(path.read_text())
        try:
            now = sources(library_cells.load(name, root), root)
        except library_cells.CellError as error:
            raise CharError(str(error)) from None
        changed = [file for file, digest in now.items() if found.get("sources", {}).get(file) != digest]
        if changed:
            raise CharError(f"{name}: the model at {corner.name} is older than {', '.join(changed)}; characterise it again")
        models.append(found)
    out = root / "build" / "lib" / f"{corner.library}.lib"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(liberty.library(corner, models))
    return out
