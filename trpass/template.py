import os
import tomllib
from pathlib import Path

import klayout.db as db

from trpass import ROOT

KIT = "ihp-sg13g2"
KIT_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
REFERENCE_CELLS = ("sg13g2_inv_1", "sg13g2_fill_1")

MEASURED_LAYERS = ("activ", "cont", "metal1", "metal1_pin", "metal1_text", "psd", "nwell", "boundary")


class TemplateError(Exception):
    pass


def path(root=ROOT):
    return Path(root) / "tech" / "template.toml"


def read(file):
    file = Path(file)
    try:
        return tomllib.loads(file.read_text())
    except OSError as error:
        raise TemplateError(f"{file}: cannot read the row template ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{file}: {error}") from None


def load(root=ROOT):
    return read(path(root))


def layers(template, source="the row template"):
    """Layer name to (GDS layer, datatype), from the template's one layer table."""
    table = template.get("layers")
    if not isinstance(table, dict) or not table:
        raise TemplateError(f"{source}: no [layers] table")
    result = {}
    for name, number in table.items():
        if (not isinstance(number, list) or len(number) != 2
                or not all(isinstance(n, int) and not isinstance(n, bool) and n >= 0 for n in number)):
            raise TemplateError(f"{source}: layer {name} is not [layer, datatype]: {number!r}")
        result[name] = tuple(number)
    return result


def kit_gds(kit=KIT, pdk_root=None):
    if kit != KIT:
        raise TemplateError(f"the row template is read from {KIT}, not from the kit '{kit}'")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise TemplateError("PDK_ROOT is not set, so the kit GDS can't be found")
    path = Path(pdk_root) / kit / KIT_GDS
    if not path.is_file():
        raise TemplateError(f"no kit GDS at {path}")
    return path


# MEASUREMENT
def _boxes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return [polygon.bbox() for polygon in region.each()]


def _one(boxes, what, cell):
    if len(boxes) != 1:
        raise TemplateError(f"{cell}: expected one {what}, found {len(boxes)}")
    return boxes[0]


def _measure_cell(layout, name, table):
    missing = [key for key in MEASURED_LAYERS if key not in table]
    if missing:
        raise TemplateError(f"the layer table has no {', '.join(missing)}")
    cell = layout.cell(name)
    if cell is None:
        raise TemplateError(f"the kit GDS has no cell {name}")

    boundary = _one(_boxes(layout, cell, table["boundary"]), "prBoundary", name)
    if boundary.left != 0 or boundary.bottom != 0:
        raise TemplateError(f"{name}: prBoundary does not start at (0, 0)")
    width, height = boundary.width(), boundary.height()

    # rails, taps and implant strips span the whole width
    def full_width(layer, what, count=2):
        bands = _full_width_bands(layout, cell, layer, width)
        if len(bands) != count:
            raise TemplateError(f"{name}: expected {count} full-width {what}, found {len(bands)}")
        return bands

    rails = full_width(table["metal1"], "Metal1 rails")
    vss, vdd = ([b.bottom, b.top] for b in rails)

    activ = full_width(table["activ"], "Activ strips")
    psd = full_width(table["psd"], "pSD strips")
    psd_boxes = sorted(_boxes(layout, cell, table["psd"]), key=lambda b: b.bottom)
    nwell = _one(_boxes(layout, cell, table["nwell"]), "NWell", name)

    contacts = _boxes(layout, cell, table["cont"])
    rail_contacts = [b for b in contacts if b.bottom >= vss[0] and b.top <= vss[1]]
    top_contacts = [b for b in contacts if b.bottom >= vdd[0] and b.top <= vdd[1]]
    if not rail_contacts or not top_contacts:
        raise TemplateError(f"{name}: no contacts on the rails")
    sizes = {(b.width(), b.height()) for b in rail_contacts + top_contacts}
    if len(sizes) != 1 or len(next(iter(sizes))) != 2 or next(iter(sizes))[0] != next(iter(sizes))[1]:
        raise TemplateError(f"{name}: rail contacts are not squares of one size")
    xs = sorted(b.left for b in rail_contacts)
    pitches = {b - a for a, b in zip(xs, xs[1:])}
    if len(pitches) > 1:
        raise TemplateError(f"{name}: rail contacts have no single pitch")

    texts = set()
    index = layout.find_layer(*table["metal1_text"])
    if index is not None:
        texts = {s.text_string for s in cell.shapes(index).each() if s.is_text()}
    pin_index = layout.find_layer(*table["metal1_pin"])
    pin_rails = 0
    if pin_index is not None:
        pin_boxes = [p.bbox() for p in db.Region(cell.shapes(pin_index)).merged().each()]
        pin_rails = sum(1 for b in pin_boxes if b.left <= 0 and b.right >= width)

    return {
        "width": width,
        "height": height,
        "vss_y": vss,
        "vdd_y": vdd,
        "contact_size": next(iter(sizes))[0],
        "contact_x0": xs[0],
        "contact_pitch": pitches.pop() if pitches else None,
        "contact_vss_y": rail_contacts[0].bottom,
        "contact_vdd_y": top_contacts[0].bottom,
        "ptap_activ_y": [activ[0].bottom, activ[0].top],
        "ntap_activ_y": [activ[1].bottom, activ[1].top],
        "ptap_psd_y": [psd[0].bottom, psd[0].top],
        "ptap_psd_x_overhang": -psd_boxes[0].left,
        "ptap_psd_right": psd_boxes[0].right - width,
        "pmos_psd_y": [psd[1].bottom, psd[1].top],
        "pmos_psd_x_overhang": -psd_boxes[-1].left,
        "pmos_psd_right": psd_boxes[-1].right - width,
        "nwell_x_overhang": -nwell.left,
        "nwell_right": nwell.right - width,
        "nwell_y": [nwell.bottom, nwell.top],
        "rail_labels": {"VDD", "VSS"} <= texts,
        "rail_pins": pin_rails,
    }


def _full_width_bands(layout, cell, layer, width):
    # Straps and devices touch the rails and taps, so a band is taken as the
    # rows that the layer covers from x = 0 to the cell width.
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    slabs = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if box.left <= 0 and box.right >= width:
                slabs.append(box)
    bands = []
    for box in sorted(slabs, key=lambda b: b.bottom):
        if bands and bands[-1].top == box.bottom:
            bands[-1] = db.Box(0, bands[-1].bottom, width, box.top)
        else:
            bands.append(db.Box(0, box.bottom, width, box.top))
    return bands


def measure(kit=KIT, pdk_root=None, template=None):
    """The template numbers as the kit's cells draw them, in database units,
    found on the template's own layers."""
    table = layers(template if template is not None else load())
    layout = db.Layout()
    path = kit_gds(kit, pdk_root)
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TemplateError(f"can't read {path}: {error}") from None
    if abs(layout.dbu - 0.001) > 1e-12:
        raise TemplateError(f"{path}: database unit is {layout.dbu}, not 0.001")

    inverter, filler = (_measure_cell(layout, name, table) for name in REFERENCE_CELLS)
    # one site holds one rail contact, so the pitch comes from the inverter
    filler["contact_pitch"] = inverter["contact_pitch"]
    shared = {k: v for k, v in filler.items() if k != "width"}
    for key, value in shared.items():
        if inverter[key] != value:
            raise TemplateError(f"{key} differs between {REFERENCE_CELLS}: {inverter[key]} and {value}")
    for key in ("ptap_psd_right", "pmos_psd_right", "nwell_right"):
        side = {"ptap_psd_right": "ptap_psd_x_overhang", "pmos_psd_right": "pmos_psd_x_overhang",
                "nwell_right": "nwell_x_overhang"}[key]
        if filler[key] != filler[side]:
            raise TemplateError(f"{key} is not symmetric in {REFERENCE_CELLS[1]}")
    if not filler["rail_labels"] or filler["rail_pins"] != 2:
        raise TemplateError("the kit's rails carry no Metal1.pin shapes or labels")
    filler["site_width"] = filler.pop("width")
    return filler


def measure_drawn(gds, name, template=None):
    """The template numbers of one of our own cells, for the frame that
    layout/template.rb draws."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise TemplateError(f"can't read {gds}: {error}") from None
    drawn = _measure_cell(layout, name, layers(template if template is not None else load()))
    drawn["site_width"] = None
    return drawn


# COMPARISON
def _dbu(value):
    return round(value * 1000)


def expected(template):
    """The template file's numbers in database units, keyed as measure() keys them."""
    try:
        return {
            "site_width": _dbu(template["site"]["width"]),
            "height": _dbu(template["site"]["height"]),
            "vss_y": [_dbu(v) for v in template["rails"]["vss_y"]],
            "vdd_y": [_dbu(v) for v in template["rails"]["vdd_y"]],
            "contact_size": _dbu(template["rail_contacts"]["size"]),
            "contact_x0": _dbu(template["rail_contacts"]["x0"]),
            "contact_pitch": _dbu(template["rail_contacts"]["pitch"]),
            "contact_vss_y": _dbu(template["rail_contacts"]["vss_y"]),
            "contact_vdd_y": _dbu(template["rail_contacts"]["vdd_y"]),
            "ptap_activ_y": [_dbu(v) for v in template["ptap"]["activ_y"]],
            "ntap_activ_y": [_dbu(v) for v in template["ntap"]["activ_y"]],
            "ptap_psd_y": [_dbu(v) for v in template["ptap"]["psd_y"]],
            "ptap_psd_x_overhang": _dbu(template["ptap"]["psd_x_overhang"]),
            "pmos_psd_y": [_dbu(v) for v in template["pmos_region"]["psd_y"]],
            "pmos_psd_x_overhang": _dbu(template["pmos_region"]["psd_x_overhang"]),
            "nwell_x_overhang": _dbu(template["nwell"]["x_overhang"]),
            "nwell_y": [_dbu(v) for v in template["nwell"]["y"]],
        }
    except KeyError as error:
        raise TemplateError(f"the template file has no {error}") from None


def differences(template, measured, source="kit"):
    """Every template number that differs from the measured one, as text lines."""
    lines = []
    for key, want in expected(template).items():
        got = measured.get(key)
        if got != want:
            lines.append(f"{key}: template {want}, {source} {got} (database units)")
    return lines
