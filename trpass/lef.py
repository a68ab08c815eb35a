import re
from pathlib import Path

import klayout.db as db

from trpass import template as row_template
from trpass.cells import SUPPLIES

TEMPLATE = row_template.path()
METAL1 = "Metal1"       # layer name in the kit's technology LEF
GDS_HEADER = b"\x00\x06\x00\x02"

# Drawn routing layers above Metal1. The LEF carries Metal1 only, so a cell
# that draws any of these is refused rather than given a LEF that misses its
# obstructions and part of its antenna connectivity.
DRAWN_LAYERS = ("activ", "gatpoly", "cont", "metal1", "metal1_text", "boundary")

UPPER_LAYERS = {
    "via1": "Via1", "metal2": "Metal2", "via2": "Via2", "metal3": "Metal3",
    "via3": "Via3", "metal4": "Metal4", "via4": "Via4", "metal5": "Metal5",
    "topvia1": "TopVia1", "topmetal1": "TopMetal1", "topvia2": "TopVia2", "topmetal2": "TopMetal2",
}


class LefError(Exception):
    pass


def write_lef(gds, cell, out, template=TEMPLATE):
    gds, out = Path(gds), Path(out)
    rules = _template(template)
    layout, top = _read(gds, cell.name, rules)
    width, height = _size(layout, top, rules, gds)
    pins, obstructions = _pins(layout, top, rules, gds)

    stray = sorted(set(pins) - set(cell.ports))
    if stray:
        raise LefError(f"{gds}: label {', '.join(stray)} is not a pin of {cell.name}")
    missing = [name for name in cell.ports if name not in pins]
    if missing:
        raise LefError(f"{gds}: pin {', '.join(missing)} of {cell.name} has no label on Metal1")

    areas = _antenna(layout, top, rules, pins)
    _check_output_gates(cell, areas, layout.dbu, gds)
    text = _format(cell, rules, width, height, pins, obstructions, areas)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def antenna_areas(gds, cell_name, template=TEMPLATE):
    gds = Path(gds)
    rules = _template(template)
    layout, top = _read(gds, cell_name, rules)
    pins, _ = _pins(layout, top, rules, gds)
    scale = layout.dbu ** 2
    return {
        name: (gate * scale, diff * scale)
        for name, (gate, diff) in _antenna(layout, top, rules, pins).items()
    }


# TEMPLATE
def _template(path):
    try:
        data = row_template.read(path)
    except row_template.TemplateError as error:
        raise LefError(str(error)) from None
    try:
        layers = row_template.layers(data, path)
    except row_template.TemplateError as error:
        raise LefError(str(error)) from None
    missing = [key for key in (*DRAWN_LAYERS, *UPPER_LAYERS) if key not in layers]
    if missing:
        raise LefError(f"{path}: the layer table has no {', '.join(missing)}")
    try:
        return {
            "site": str(data["site"]["name"]),
            "site_width": float(data["site"]["width"]),
            "height": float(data["site"]["height"]),
            "layers": layers,
        }
    except (KeyError, TypeError, ValueError) as error:
        raise LefError(f"{path}: row template lacks or garbles {error}") from None


# GDS
def _read(gds, cell_name, rules):
    if not gds.is_file():
        raise LefError(f"{gds}: no such GDS file")
    with gds.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LefError(f"{gds}: not a GDS file (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{gds}: unreadable GDS ({error})") from None
    if round(layout.dbu * 1e6) != 1000:
        raise LefError(f"{gds}: database unit is {layout.dbu} um, the LEF needs 0.001 um")

    top = layout.cell(cell_name)
    if top is None:
        tops = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
        raise LefError(f"{gds}: no cell {cell_name} (top cells: {tops})")

    for key, name in UPPER_LAYERS.items():
        spec = rules["layers"][key]
        if not _region(layout, top, spec).is_empty():
            raise LefError(f"{gds}: {cell_name} draws {name} ({spec[0]}/{spec[1]}), "
                           "which the LEF writer does not carry")
    return layout, top


def _region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def _texts(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return []
    return list(db.Texts(top.begin_shapes_rec(index)).each())


def _dbu(value_um, layout):
    return round(value_um / layout.dbu)


# SIZE
def _size(layout, top, rules, gds):
    spec = rules["layers"]["boundary"]
    shapes = list(_region(layout, top, spec).each())
    if len(shapes) != 1:
        raise LefError(f"{gds}: {top.name} needs one prBoundary box on "
                       f"{spec[0]}/{spec[1]}, found {len(shapes)}")
    if not shapes[0].is_box():
        raise LefError(f"{gds}: the prBoundary of {top.name} is not a rectangle")

    box = shapes[0].bbox()
    site = _dbu(rules["site_width"], layout)
    height = _dbu(rules["height"], layout)
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{gds}: the prBoundary of {top.name} starts at "
                       f"({_um(box.left)}, {_um(box.bottom)}), not at (0, 0)")
    if box.height() != height:
        raise LefError(f"{gds}: {top.name} is {_um(box.height())} um high, "
                       f"the template height is {_um(height)} um")
    if box.width() <= 0 or box.width() % site:
        raise LefError(f"{gds}: {top.name} is {_um(box.width())} um wide, "
                       f"not a whole number of {_um(site)} um sites")
    return box.width(), box.height()


# PINS
def _pins(layout, top, rules, gds):
    islands = sorted(_region(layout, top, rules["layers"]["metal1"]).merged().each(), key=_order)
    for island in islands:
        if not island.is_rectilinear():
            box = island.bbox()
            raise LefError(f"{gds}: Metal1 at ({_um(box.left)}, {_um(box.bottom)}) "
                           "has a slanted edge, which LEF RECTs cannot carry")
    owner = {}
    points = {}
    for text in sorted(_texts(layout, top, rules["layers"]["metal1_text"]), key=lambda t: (t.string, t.x, t.y)):
        name, point = text.string, db.Point(text.x, text.y)
        where = f"({_um(point.x)}, {_um(point.y)})"
        found = [index for index, island in enumerate(islands) if island.inside(point)]
        if not found:
            raise LefError(f"{gds}: label {name} at {where} is on no Metal1")
        index = found[0]
        if owner.setdefault(index, name) != name:
            raise LefError(f"{gds}: labels {owner[index]} and {name} are on one Metal1 island at {where}")
        points.setdefault(name, {})[index] = point

    pins = {}
    for name, found in points.items():
        if len(found) > 1:
            raise LefError(f"{gds}: pin {name} is labelled on {len(found)} separate Metal1 islands")
        (index, point), = found.items()
        pins[name] = (islands[index], point)
    obstructions = [island for index, island in enumerate(islands) if index not in owner]
    return pins, obstructions


def _order(shape):
    box = shape.bbox()
    return (box.left, box.bottom, box.right, box.top, shape.num_points())


# ANTENNA
# Gate area is GatPoly AND Activ on the net, diffusion area the Activ NOT
# GatPoly pieces that the net reaches through Cont. Nets run through Metal1,
# Cont, GatPoly and those pieces only, which _read guarantees.
def _antenna(layout, top, rules, pins):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1

    def layer(spec, name):
        index = layout.find_layer(*spec)
        return l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)

    activ = layer(rules["layers"]["activ"], "activ")
    poly = layer(rules["layers"]["gatpoly"], "gatpoly")
    cont = layer(rules["layers"]["cont"], "cont")
    metal = layer(rules["layers"]["metal1"], "metal1")
    diff = activ - poly
    l2n.register(diff, "diff")

    for conductor in (poly, diff, cont, metal):
        l2n.connect(conductor)
    l2n.connect(poly, cont)
    l2n.connect(diff, cont)
    l2n.connect(cont, metal)
    l2n.extract_netlist()

    flat_activ = _region(layout, top, rules["layers"]["activ"])
    areas = {}
    for name in sorted(pins):
        if name in SUPPLIES:
            continue
        _, point = pins[name]
        net = l2n.probe_net(metal, point)
        if net is None:
            raise LefError(f"{top.name}: no net under the label of pin {name}")
        gate = (l2n.shapes_of_net(net, poly, True) & flat_activ).area()
        drain = l2n.shapes_of_net(net, diff, True).area()
        areas[name] = (gate, drain)
    return areas


# OpenROAD's antenna check takes only gates on input pins, so a gate on an
# output pin is judged by the output's own diffusion alone. The kit's deck
# credits that diffusion as a diode only above 0.16 um2.
DIODE_AREA_UM2 = 0.16


def _check_output_gates(cell, areas, dbu, gds):
    for name, (gate, diff) in sorted(areas.items()):
        if cell.direction(name) != "OUTPUT" or not gate:
            continue
        if diff * dbu * dbu <= DIODE_AREA_UM2:
            raise LefError(
                f"{gds}: output {name} drives {gate * dbu * dbu:.4f} um2 of gate but has only "
                f"{diff * dbu * dbu:.4f} um2 of diffusion, no more than the {DIODE_AREA_UM2} um2 "
                "that protects it, and routers check no gate on an output")


# RECTANGLES
# Each merged island is written as the rectangles grown from its horizontal
# and vertical slabs, so the set overlaps like the kit's own LEF and has no
# slivers where two drawn shapes meet.
def _rectangles(polygon):
    region = db.Region(polygon)
    xs = sorted({point.x for point in polygon.each_point_hull()})
    ys = sorted({point.y for point in polygon.each_point_hull()})
    for hole in range(polygon.holes()):
        xs = sorted(set(xs) | {point.x for point in polygon.each_point_hole(hole)})
        ys = sorted(set(ys) | {point.y for point in polygon.each_point_hole(hole)})

    flip = db.Trans.M45
    boxes = set()
    for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
        boxes.add(_grow(piece.bbox(), region, ys, vertical=True))
    for piece in polygon.transformed(flip).decompose_trapezoids(db.Polygon.TD_htrapezoids):
        boxes.add(_grow(piece.bbox().transformed(flip), region, xs, vertical=False))

    kept = [box for box in boxes if not any(other != box and _holds(other, box) for other in boxes)]
    return sorted(kept, key=lambda b: (b.left, b.bottom, b.right, b.top))


def _grow(box, region, coords, vertical):
    low, high = (box.bottom, box.top) if vertical else (box.left, box.right)

    def inside(a, b):
        if vertical:
            trial = db.Box(box.left, a, box.right, b)
        else:
            trial = db.Box(a, box.bottom, b, box.top)
        return (db.Region(trial) - region).is_empty()

    for value in reversed([c for c in coords if c < low]):
        if not inside(value, high):
            break
        low = value
    for value in [c for c in coords if c > high]:
        if not inside(low, value):
            break
        high = value
    if vertical:
        return db.Box(box.left, low, box.right, high)
    return db.Box(low, box.bottom, high, box.top)


def _holds(outer, inner):
    return (outer.left <= inner.left and outer.bottom <= inner.bottom
            and outer.right >= inner.right and outer.top >= inner.top)


# FORMAT
def _decimal(value, places):
    sign = "-" if value < 0 else ""
    whole, part = divmod(abs(value), 10 ** places)
    text = f"{sign}{whole}.{part:0{places}d}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def _um(value):
    return _decimal(value, 3)


# Areas go from dbu^2 to um^2 at 4 places. Gate area is rounded up and
# diffusion down, so the LEF never shows a net as safer than its layout.
def _gate_area(value):
    return _decimal(-(-value // 100), 4)


def _diff_area(value):
    return _decimal(value // 100, 4)


def _rect_lines(polygons, indent):
    boxes = sorted({box for polygon in polygons for box in _rectangles(polygon)},
                   key=lambda b: (b.left, b.bottom, b.right, b.top))
    return [f"{indent}RECT {_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)} ;" for b in boxes]


def _format(cell, rules, width, height, pins, obstructions, areas):
    name = cell.name
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {_um(width)} BY {_um(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {rules['site']} ;",
    ]

    # pins in the schematic's port order, which signoff's LVS holds the LEF to
    for pin in cell.ports:
        lines.append(f"  PIN {pin}")
        lines.append(f"    DIRECTION {cell.direction(pin)} ;")
        if pin in SUPPLIES:
            lines.append(f"    USE {'POWER' if pin == 'VDD' else 'GROUND'} ;")
            lines.append("    SHAPE ABUTMENT ;")
        else:
            lines.append("    USE SIGNAL ;")
            gate, diff = areas[pin]
            if diff:
                lines.append(f"    ANTENNADIFFAREA {_diff_area(diff)} LAYER {METAL1} ;")
            if gate:
                lines.append("    ANTENNAMODEL OXIDE1 ;")
                lines.append(f"      ANTENNAGATEAREA {_gate_area(gate)} LAYER {METAL1} ;")
        lines.append("    PORT")
        lines.append(f"      LAYER {METAL1} ;")
        lines.extend(_rect_lines([pins[pin][0]], "        "))
        lines.append("    END")
        lines.append(f"  END {pin}")

    if obstructions:
        lines.append("  OBS")
        lines.append(f"    LAYER {METAL1} ;")
        lines.extend(_rect_lines(obstructions, "      "))
        lines.append("  END")

    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


# READING
def macro_size(path, name):
    """(width, height) in um of one macro of a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such LEF file")
    macro = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$",
                      path.read_text(), re.S | re.M)
    if not macro:
        raise LefError(f"{path}: no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.M)
    if not size:
        raise LefError(f"{path}: MACRO {name} has no SIZE")
    try:
        return float(size.group(1)), float(size.group(2))
    except ValueError:
        raise LefError(f"{path}: SIZE {size.group(1)} BY {size.group(2)} is not two numbers") from None
