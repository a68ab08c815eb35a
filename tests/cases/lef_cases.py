import klayout.db as db

from trpass import template

NAME = "and2_case_1"
WIDTH = 3.84              # 8 sites
HEIGHT = 3.78

LAYERS = template.layers(template.load())

# Pass-transistor AND, Y = A B, with every device L = 0.13 and every
# source and drain piece 0.34 long:
#   MN1, MP1  inverter A -> AN, W = 0.74 and 1.12
#   N1        gate A, source B, drain Y, W = 0.50
#   N2        gate AN, source A, drain Y, W = 0.42
# A is the inverter gate pin and is also pass-fed (N2), B is pass-fed only.
DEVICES = [                                       # Activ box, gate x range
    ("N1", (0.30, 0.60, 1.11, 1.10), (0.64, 0.77)),
    ("N2", (1.40, 0.60, 2.21, 1.02), (1.74, 1.87)),
    ("MN1", (2.60, 0.60, 3.41, 1.34), (2.94, 3.07)),
    ("MP1", (2.60, 2.20, 3.41, 3.32), (2.94, 3.07)),
]

SHAPES = [
    # FRAME
    ("boundary", (0, 0, WIDTH, HEIGHT)),
    ("metal1", (0, -0.22, WIDTH, 0.22)),
    ("metal1", (0, 3.56, WIDTH, 4.00)),
    ("activ", (0, -0.15, WIDTH, 0.15)),
    ("activ", (0, 3.63, WIDTH, 3.93)),
    *[("cont", (0.16 + 0.48 * k, y, 0.32 + 0.48 * k, y + 0.16)) for k in range(8) for y in (-0.08, 3.70)],

    # DEVICES
    *[("activ", box) for _, box, _ in DEVICES],
    ("gatpoly", (0.64, 0.42, 0.77, 1.93)),          # N1 gate up to its pad
    ("gatpoly", (0.555, 1.63, 0.855, 1.93)),
    ("gatpoly", (1.74, 0.42, 1.87, 2.30)),          # N2 gate up to its pad
    ("gatpoly", (1.655, 2.00, 1.955, 2.30)),
    ("gatpoly", (2.94, 0.42, 3.07, 3.50)),          # inverter gate
    ("gatpoly", (2.77, 1.63, 3.07, 1.93)),

    # CONTACTS
    ("cont", (0.39, 0.77, 0.55, 0.93)),             # N1 source, B
    ("cont", (0.86, 0.77, 1.02, 0.93)),             # N1 drain, Y
    ("cont", (1.49, 0.73, 1.65, 0.89)),             # N2 drain, Y
    ("cont", (1.96, 0.73, 2.12, 0.89)),             # N2 source, A
    ("cont", (2.69, 0.89, 2.85, 1.05)),             # MN1 source, VSS
    ("cont", (3.16, 0.89, 3.32, 1.05)),             # MN1 drain, AN
    ("cont", (2.69, 2.68, 2.85, 2.84)),             # MP1 source, VDD
    ("cont", (3.16, 2.68, 3.32, 2.84)),             # MP1 drain, AN
    ("cont", (0.625, 1.70, 0.785, 1.86)),           # N1 gate pad, A
    ("cont", (1.725, 2.07, 1.885, 2.23)),           # N2 gate pad, AN
    ("cont", (2.84, 1.70, 3.00, 1.86)),             # inverter gate pad, A

    # METAL1
    ("metal1", (2.69, 0, 2.85, 1.05)),              # VSS
    ("metal1", (2.69, 2.68, 2.85, 3.78)),           # VDD
    ("metal1", (3.16, 0.89, 3.32, 2.84)),           # AN
    ("metal1", (1.725, 2.07, 3.32, 2.23)),
    ("metal1", (0.625, 1.70, 3.00, 1.86)),          # A
    ("metal1", (1.96, 0.73, 2.12, 1.86)),
    ("metal1", (0.39, 0.77, 0.55, 1.45)),           # B
    ("metal1", (0.86, 0.73, 1.65, 0.93)),           # Y
    ("metal1", (1.17, 0.73, 1.33, 1.50)),
]

LABELS = {
    "A": (1.30, 1.78),
    "B": (0.47, 1.10),
    "Y": (1.25, 1.20),
    "VDD": (1.92, 3.78),
    "VSS": (1.92, 0.0),
}


def um(value):
    return round(value * 1000)


def write(path, name=NAME, width=None, labels=None, extra=(), reverse=False):
    """Write the case as a flat GDS.

    width replaces the boundary width in database units, labels replaces
    the pin labels (a dict or a list of name and point pairs, so a name
    can repeat), extra adds (layer, box) shapes, and reverse inserts every
    shape and label in the opposite order.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    shapes = [*SHAPES, *extra]
    labels = LABELS if labels is None else labels
    texts = list(labels.items()) if isinstance(labels, dict) else list(labels)
    if reverse:
        shapes.reverse()
        texts.reverse()

    for key, (x1, y1, x2, y2) in shapes:
        box = db.Box(um(x1), um(y1), um(x2), um(y2))
        if key == "boundary" and width is not None:
            box = db.Box(0, 0, width, box.top)
        top.shapes(layout.layer(*LAYERS[key])).insert(box)
    for text, (x, y) in texts:
        top.shapes(layout.layer(*LAYERS["metal1_text"])).insert(db.Text(text, db.Trans(um(x), um(y))))

    layout.write(str(path))
    return path
