from dataclasses import dataclass
from pathlib import Path

from trpass import derate as derates
from trpass import lef, verilog as liberty
from trpass.char.capacitance import PASS_FED_FALL
from trpass.netlist import Network, NetlistError, read_cdl

CORNERS = ("typ", "slow")
EDGES = ("rise", "fall")
TABLES = {
    ("rise", "delay"): "cell_rise", ("rise", "slew"): "rise_transition",
    ("fall", "delay"): "cell_fall", ("fall", "slew"): "fall_transition",
}
ENERGY = {"rise": "rise_power", "fall": "fall_power"}
WIDTH = 1200                # picture width in pixels
LIMIT = 200_000             # largest picture in bytes
NANOWATT = 1000.0           # leakage from this many pW on is given in nW
CONTEXT_BOUND = -10.0       # STA against ngspice in a block's arrangement, per cent
CONTEXT_HEADER = ["cell", "corner", "input", "STA fastest (%)", "STA slowest (%)", "derate",
                  "STA fastest, derated (%)", "STA slowest, derated (%)"]


class DatasheetError(Exception):
    pass


# FIGURES
def worst(figures):
    """Largest value of (value, pin) pairs, with every pin that reaches it."""
    if not figures:
        raise DatasheetError("no figures to take the worst of")
    top = max(value for value, _ in figures)
    return top, list(dict.fromkeys(pin for value, pin in figures if value == top))


@dataclass
class Corner:
    name: str
    library: liberty.Library
    group: object

    @property
    def where(self):
        return f"{self.library.path}: {self.group.args[0]}"


def corners(cell, libraries):
    found = []
    for name in CORNERS:
        library = libraries[name]
        corner = Corner(name, library, library.cell(cell.name))
        liberty.check_pins(cell, corner.group, corner.where)
        found.append(corner)
    return found


def functions(cell, found):
    texts = [liberty.functions(cell, corner.group, corner.where) for corner in found]
    for output in cell.outputs:
        if len({text[output][0] for text in texts}) != 1:
            listed = " and ".join(f"'{text[output][0]}' ({corner.name})" for text, corner in zip(texts, found))
            raise DatasheetError(f"{cell.name}: the corners give {output} different functions, {listed}")
    return {output: texts[0][output][0] for output in cell.outputs}


def pins(cell, found):
    rows = []
    for pin in cell.inputs:
        row = [pin, "input"]
        for corner in found:
            group = liberty.subgroup(corner.group, "pin", corner.where, pin)
            for key in ("rise_capacitance", "fall_capacitance"):
                row.append(fixed(liberty.number(group, key, f"{corner.where} pin {pin}") * 1000, 2))
        group = liberty.subgroup(found[0].group, "pin", found[0].where, pin)
        fanout = liberty.number(group, "fanout_load", f"{found[0].where} pin {pin}", required=False)
        row += ["" if fanout is None else f"{fanout:g}", ""]
        rows.append(row)
    for pin in cell.outputs:
        group = liberty.subgroup(found[0].group, "pin", found[0].where, pin)
        limit = liberty.number(group, "max_capacitance", f"{found[0].where} pin {pin}")
        rows.append([pin, "output", *[""] * (2 * len(found) + 1), fixed(limit * 1000, 1)])
    return rows


def power_groups(corner, output):
    pin = liberty.subgroup(corner.group, "pin", corner.where, output)
    found = []
    for power in pin.get_groups("internal_power"):
        related = liberty.attribute(power, "related_pin", f"{corner.where} pin {output} internal_power",
                                    required=True)
        when = liberty.attribute(power, "when", corner.where) or ""
        where = f"{corner.where} pin {output} internal_power from {related}" + (f" when {when}" if when else "")
        found.append((related, power, where))
    if not found:
        raise DatasheetError(f"{corner.where} pin {output}: no internal_power group")
    return found


def timing(cell, corner):
    """Worst delay, output slew and internal energy of each output and edge at the stated point."""
    points, figures = set(), {}
    for output in cell.outputs:
        for arc in liberty.arcs(cell, corner.group, output, corner.where):
            for (edge, kind), name in TABLES.items():
                table = liberty.table(corner.library, arc.group, name, arc.where)
                points.add(table.point)
                figures.setdefault((output, edge, kind), []).append((table.at_point, arc.related))
        for related, power, where in power_groups(corner, output):
            for edge, name in ENERGY.items():
                table = liberty.table(corner.library, power, name, where)
                points.add(table.point)
                figures.setdefault((output, edge, "energy"), []).append((table.at_point, related))
    if len(points) != 1:
        listed = ", ".join(f"{slew!r} ns and {load!r} pF" for slew, load in sorted(points))
        raise DatasheetError(f"{corner.where}: the tables disagree on the stated point ({listed})")
    (point,) = points
    return point, {key: worst(values) for key, values in figures.items()}


def leakage(cell, found):
    states, means = {}, []
    for corner in found:
        for group in corner.group.get_groups("leakage_power"):
            when = liberty.attribute(group, "when", f"{corner.where} leakage_power", required=True)
            value = liberty.number(group, "value", f"{corner.where} leakage_power when {when}")
            if corner.name in states.setdefault(when, {}):
                raise DatasheetError(f"{corner.where}: two leakage_power groups when {when}")
            states[when][corner.name] = value
        means.append(liberty.number(corner.group, "cell_leakage_power", corner.where))
    if not states:
        raise DatasheetError(f"{found[0].where}: no leakage_power group")
    for when, values in states.items():
        missing = [corner.name for corner in found if corner.name not in values]
        if missing:
            raise DatasheetError(f"{cell.name}: the leakage state {when} is missing at {', '.join(missing)}")
    rows = [[f"`{when}`", *[values[corner.name] for corner in found]] for when, values in states.items()]
    rows.append(["cell mean", *means])
    return rows


# LAYOUT
def lef_size(path, name):
    try:
        return lef.macro_size(path, name)
    except lef.LefError as error:
        raise DatasheetError(str(error)) from None


def pass_fed_note(cell):
    """The sentence on a pass-fed pin's fall capacitance, or None for a cell with no such pin."""
    try:
        pins = Network.from_cell(cell).pass_fed_pins
    except NetlistError as error:
        raise DatasheetError(f"{cell.name}: cannot read the pass network ({error})") from None
    if not pins:
        return None
    names = pins[0] if len(pins) == 1 else f"{', '.join(pins[:-1])} and {pins[-1]}"
    owner = "its" if len(pins) == 1 else "their"
    return (f"The fall capacitance of {names} is {owner} charge over swing over {1 / PASS_FED_FALL:.2f} "
            '("Characterisation", section Pass-fed pins).')


def transistors(path):
    try:
        _, _, devices = read_cdl(path)
    except (OSError, NetlistError, KeyError, ValueError) as error:
        raise DatasheetError(f"{path}: cannot read the schematic ({error})") from None
    return sum(device.m for device in devices)


def render(gds, lyp, png, name, width=WIDTH, limit=LIMIT):
    import klayout.lay as lay

    gds, lyp, png = Path(gds), Path(lyp), Path(png)
    if not gds.is_file():
        raise DatasheetError(f"{gds}: no such GDS file")
    if not lyp.is_file():
        raise DatasheetError(f"{lyp}: no layer properties file")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise DatasheetError(f"{gds}: unreadable layout ({error})") from None
    cellview = view.cellview(index)
    cell = cellview.layout().cell(name)
    if cell is None:
        raise DatasheetError(f"{gds}: no cell {name}")
    cellview.cell = cell
    view.load_layer_props(str(lyp))
    view.max_hier()

    box = cell.dbbox()
    if box.empty():
        raise DatasheetError(f"{gds}: cell {name} is empty")
    margin = 0.05 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = round(width * box.height() / box.width())
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)

    size = png.stat().st_size
    if size > limit:
        png.unlink()
        raise DatasheetError(f"{png}: the picture is {size} bytes, more than {limit}")
    return png


# PAGE
def fixed(value, places):
    text = f"{value:.{places}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def trim(value, places):
    text = fixed(value, places)
    return text.rstrip("0").rstrip(".") if "." in text else text


# TIMING IN CONTEXT
def context_rows(cell, path):
    """The context bench's summary rows of one cell: {(corner, input): (fastest, slowest, derate,
    fastest derated, slowest derated)}, with every corner and input pair present."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}; run the context bench (make report)")
    lines = [line.strip() for line in path.read_text().splitlines()]
    header = "| " + " | ".join(CONTEXT_HEADER) + " |"
    if header not in lines:
        raise DatasheetError(f"{path}: no summary table with the header {header}")
    found = {}
    for line in lines[lines.index(header) + 2:]:
        if not line.startswith("|"):
            break
        entries = [entry.strip() for entry in line.strip("|").split("|")]
        if len(entries) != len(CONTEXT_HEADER):
            raise DatasheetError(f"{path}: a summary row has {len(entries)} entries: {line}")
        if entries[0] != cell.name:
            continue
        try:
            figures = tuple(float(entry) for entry in entries[3:])
        except ValueError:
            raise DatasheetError(f"{path}: a summary row of {cell.name} has a figure that is not a number: "
                                 f"{line}") from None
        key = (entries[1], entries[2])
        if key in found:
            raise DatasheetError(f"{path}: {cell.name} {key[0]} {key[1]} is given twice")
        found[key] = figures
    wanted = {(corner, pin) for corner in CORNERS for pin, _ in cell.rail_pairs}
    missing = sorted(wanted - set(found))
    if missing:
        raise DatasheetError(f"{path}: no summary row of {cell.name} for "
                             + ", ".join(f"{pin} at {corner}" for corner, pin in missing))
    return {key: found[key] for key in sorted(wanted, key=lambda key: (key[1], CORNERS.index(key[0])))}


def check_derates(cell, context, libraries):
    """The report's derate of each corner must be the one that the committed derate file
    beside that corner's Liberty gives the cell."""
    for corner in CORNERS:
        path = Path(libraries[corner].path)
        try:
            library = derates.library_name(path)
            given = derates.factor(derates.path(path.parent, library), library, cell.name)
        except derates.DerateError as error:
            raise DatasheetError(str(error)) from None
        for (where, pin), figures in context.items():
            if where == corner and abs(figures[2] - given) > 1e-9:
                raise DatasheetError(f"{cell.name} at {corner}: the context report gives a derate of "
                                     f"{figures[2]:.2f} on {pin}, the derate file {given:.2f}")


def signed(value):
    return f"{value:+.1f}"


def leakage_unit(values):
    """Unit, scale from pW and decimal places of a leakage table."""
    return ("nW", 1e-3, 3) if max(abs(value) for value in values) >= NANOWATT else ("pW", 1, 1)


def table_lines(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(entry) for entry in row) + " |" for row in rows]
    return lines


def point_sentence(points):
    (typ_slew, typ_load), (slow_slew, slow_load) = points["typ"], points["slow"]
    if points["typ"] == points["slow"]:
        return f"an input slew of {typ_slew:g} ns and a load of {typ_load:g} pF at both corners"
    return (f"an input slew of {typ_slew:g} ns and a load of {typ_load:g} pF at typ, "
            f"and {slow_slew:g} ns and {slow_load:g} pF at slow")


def page(cell, libraries, files, labels, site_width):
    context = context_rows(cell, files["context"])
    found = corners(cell, libraries)
    check_derates(cell, context, libraries)
    outputs = functions(cell, found)
    pin_rows = pins(cell, found)
    points, figures = {}, {}
    for corner in found:
        points[corner.name], figures[corner.name] = timing(cell, corner)
    leak_rows = leakage(cell, found)
    width, height = lef_size(files["lef"], cell.name)
    sites = width / site_width
    if abs(sites - round(sites)) > 1e-6:
        raise DatasheetError(f"{files['lef']}: {cell.name} is {width:g} um wide, "
                             f"not a whole number of {site_width:g} um sites")
    count = transistors(files["cdl"])

    text = [f"<!-- Written by trpass datasheet from {labels['typ']} and {labels['slow']}. Do not edit. -->",
            f"# {cell.name}", ""]
    about = f"{cell.name} is a {cell.family} cell."
    if cell.notes.get("topology"):
        about += " " + cell.notes["topology"]
    text += [about, ""]

    text += ["## Function", ""]
    text += table_lines(["output", "function"], [[output, f"`{outputs[output]}`"] for output in cell.outputs])
    pairs = [f"{pin} and {complement}" for pin, complement in cell.rail_pairs if complement]
    if pairs:
        text += ["", f"The function holds only while every rail pair ({', '.join(pairs)}) is complementary. "
                     "The Verilog model drives every output to x otherwise."]
    text += [""]

    text += ["## Pins", ""]
    header = ["pin", "direction"]
    for corner in CORNERS:
        header += [f"rise capacitance {corner} (fF)", f"fall capacitance {corner} (fF)"]
    text += table_lines([*header, "fanout_load", "max_capacitance (fF)"], pin_rows)
    text += [""]
    note = pass_fed_note(cell)
    if note:
        text += [note, ""]

    text += ["## Size", ""]
    text += table_lines(["transistors", "width (um)", "height (um)", "area (um2)", f"sites of {site_width:g} um"],
                        [[count, trim(width, 3), trim(height, 3), trim(width * height, 4), round(sites)]])
    text += ["", f"![{cell.name} layout]({cell.name}.png)", ""]

    text += ["## Timing and energy", "",
             f"Each figure is the worst over the arcs of its output and edge, read at the second slew and "
             f"the second load of the tables, {point_sentence(points)}. The pin beside it is the related "
             "pin of that arc, or of every arc that ties.", ""]
    rows = []
    for output in cell.outputs:
        for edge in EDGES:
            for corner in CORNERS:
                row = [output, edge, corner]
                for kind, places in (("delay", 1), ("slew", 1), ("energy", 2)):
                    value, related = figures[corner][(output, edge, kind)]
                    row += [fixed(value * 1000, places), " ".join(related)]       # ns to ps, pJ to fJ
                rows.append(row)
    text += table_lines(["output", "edge", "corner", "delay (ps)", "pin", "output slew (ps)", "pin",
                         "internal energy (fJ)", "pin"], rows)
    text += [""]

    text += ["## Timing in context", "",
             "In a block every input is driven by `sg13g2_inv_1`, a complement rail comes from one more inv_1 "
             "on the true rail (chain) or from its own inv_1 (pair), and each output drives two inv_1. "
             "The context bench times that net on the extracted cell with ngspice and with OpenSTA, from the "
             "input of the driver to the output. The error is STA's delay over ngspice's less one, so a "
             "negative error is an optimistic STA. Each figure is the worst either way over both "
             "arrangements, every side state and both edges. The bound is that STA is never more than 10 % "
             "faster. The derated columns hold the late cell derate of lib/trpass_derate_CORNER.sdc, which "
             "a block's SDC sources.", ""]
    context_table = []
    for (corner, pin), (fastest, slowest, derate, fastest_derated, slowest_derated) in context.items():
        complement = dict(cell.rail_pairs)[pin]
        context_table.append([f"{pin} {complement}" if complement else pin, corner, signed(fastest),
                              signed(slowest), f"{derate:.2f}", signed(fastest_derated),
                              signed(slowest_derated),
                              "yes" if fastest_derated >= CONTEXT_BOUND else "no"])
    text += table_lines(["input", "corner", "STA fastest (%)", "STA slowest (%)", "derate",
                         "STA fastest, derated (%)", "STA slowest, derated (%)", "within the bound"],
                        context_table)
    text += [""]

    unit, scale, places = leakage_unit([value for row in leak_rows for value in row[1:]])
    text += ["## Leakage", ""]
    text += table_lines(["state", f"typ ({unit})", f"slow ({unit})"],
                        [[row[0], *[fixed(value * scale, places) for value in row[1:]]] for row in leak_rows])
    text += [""]

    text += ["## Sources", "",
             f"- Capacitance, timing, energy and leakage: {labels['typ']} and {labels['slow']}, written by "
             f"`trpass char {cell.name} --corner typ --corner slow` on build/extracted/{cell.name}.spice "
             "from `signoff extract`.",
             f"- Size: {labels['lef']}, the LEF from `trpass layout {cell.name}`.",
             f"- Transistor count: {labels['cdl']}.",
             f"- Timing in context: the summary table of {labels['context']}, which names its run.",
             f"- Layout picture: {labels['gds']} from `trpass layout {cell.name}`, drawn with the kit's "
             "layer properties.",
             ""]
    return "\n".join(text)


def write(cell, libraries, files, labels, site_width, lyp, out_dir):
    text = page(cell, libraries, files, labels, site_width)
    out_dir = Path(out_dir)
    picture = render(files["gds"], lyp, out_dir / f"{cell.name}.png", cell.name)
    out = out_dir / f"{cell.name}.md"
    out.write_text(text)
    return out, picture
