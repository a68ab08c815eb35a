import importlib.util
import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from trpass import lef
from trpass.cells import Cell

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_GDS = KIT / "gds" / "sg13g2_stdcell.gds"
KIT_LEF = KIT / "lef" / "sg13g2_stdcell.lef"

# The kit LEF prints areas to 4 decimals and ours are exact on the 0.001 um
# grid, so a match is within half a unit of the kit's last place.
KIT_TOLERANCE = 0.00005 + 1e-9

_spec = importlib.util.spec_from_file_location("lef_cases", Path(__file__).parent / "cases" / "lef_cases.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)

CASE_CELL = Cell(name=cases.NAME, family="case", inputs=["A", "B"], outputs=["Y"], function={"Y": "A&B"})


# LEF READING
def _macros(text):
    macros = {}
    for macro in re.finditer(r"^MACRO (\S+)\n(.*?)^END \1$", text, re.S | re.M):
        body = macro.group(2)
        pins = {pin.group(1): pin.group(2)
                for pin in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1$", body, re.S | re.M)}
        obs = re.search(r"^  OBS\n(.*?)^  END$", body, re.S | re.M)
        size = re.search(r"SIZE (\S+) BY (\S+) ;", body).groups()
        macros[macro.group(1)] = {"pins": pins, "obs": obs.group(1) if obs else "", "size": size}
    return macros


def _kit_macros():
    macros = _macros(KIT_LEF.read_text())
    assert len(macros) > 80, f"{KIT_LEF}: only {len(macros)} macros read"
    return macros


def _antenna(block):
    gate = re.search(r"ANTENNAGATEAREA (\S+) LAYER Metal1 ;", block)
    diff = re.search(r"ANTENNADIFFAREA (\S+) LAYER Metal1 ;", block)
    return (float(gate.group(1)) if gate else 0.0, float(diff.group(1)) if diff else 0.0)


def _antenna_lines(block):
    return [line.strip() for line in block.splitlines() if "ANTENNA" in line]


def _direction(block):
    return re.search(r"DIRECTION (\S+) ;", block).group(1)


def _metal1(block):
    region = db.Region()
    layer = None
    for line in block.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and layer == "Metal1":
            region.insert(db.Box(*[round(float(value) * 1000) for value in words[1:5]]))
    return region.merged()


# KIT CELLS
# Each kit cell is copied into its own GDS under tmp_path, so the writer
# sees one flat cell as it does with ours.
def _kit_cell(name, folder):
    source = db.Layout()
    source.read(str(KIT_GDS))
    layout = db.Layout()
    layout.dbu = source.dbu
    layout.create_cell(name).copy_tree(source.cell(name))
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def _kit_description(name, pins):
    inputs = [pin for pin, block in pins.items() if pin not in ("VDD", "VSS") and _direction(block) == "INPUT"]
    outputs = [pin for pin, block in pins.items() if pin not in ("VDD", "VSS") and _direction(block) != "INPUT"]
    return Cell(name=name, family="kit", inputs=inputs, outputs=outputs, function={})


# ANTENNA AGAINST THE KIT
# sg13g2_sighold has a pin (SH) with both a gate and a diffusion area, as a
# pass-fed input of ours has.
@pytest.mark.parametrize("name", ["sg13g2_inv_1", "sg13g2_xor2_1", "sg13g2_sighold"])
def test_kit_cell_antenna(name, tmp_path):
    kit = _kit_macros()[name]
    ours = lef.antenna_areas(_kit_cell(name, tmp_path), name)

    signals = {pin for pin in kit["pins"] if pin not in ("VDD", "VSS")}
    assert set(ours) == signals
    for pin in signals:
        gate, diff = _antenna(kit["pins"][pin])
        assert ours[pin][0] == pytest.approx(gate, abs=KIT_TOLERANCE), f"{pin} gate"
        assert ours[pin][1] == pytest.approx(diff, abs=KIT_TOLERANCE), f"{pin} diffusion"


def test_kit_library_antenna(tmp_path):
    misses = []
    checked = 0
    for name, kit in sorted(_kit_macros().items()):
        path = _kit_cell(name, tmp_path)

        # sg13g2_sdfbbp_1 routes through Via1 and Metal2, which the writer refuses
        if name == "sg13g2_sdfbbp_1":
            with pytest.raises(lef.LefError, match="Via1"):
                lef.antenna_areas(path, name)
            continue

        ours = lef.antenna_areas(path, name)
        for pin in sorted(set(kit["pins"]) - {"VDD", "VSS"}):
            expected = _antenna(kit["pins"][pin])
            got = ours.get(pin)
            if got is None or any(abs(a - b) > KIT_TOLERANCE for a, b in zip(got, expected)):
                misses.append(f"{name} {pin}: ours {got}, kit {expected}")
            checked += 1
    assert checked > 150
    assert not misses, "\n".join(misses)


@pytest.mark.parametrize("name", ["sg13g2_inv_1", "sg13g2_xor2_1", "sg13g2_sighold"])
def test_kit_cell_lef(name, tmp_path):
    kit = _kit_macros()[name]
    cell = _kit_description(name, kit["pins"])
    ours = _macros(lef.write_lef(_kit_cell(name, tmp_path), cell, tmp_path / f"{name}.lef").read_text())[name]

    assert ours["size"] == kit["size"]
    assert set(ours["pins"]) == set(kit["pins"])
    for pin, block in ours["pins"].items():
        assert (_metal1(block) ^ _metal1(kit["pins"][pin])).is_empty(), pin
        assert _antenna_lines(block) == _antenna_lines(kit["pins"][pin]), pin
        if _direction(kit["pins"][pin]) in ("INPUT", "OUTPUT"):
            assert _direction(block) == _direction(kit["pins"][pin]), pin
    assert (_metal1(ours["obs"]) ^ _metal1(kit["obs"])).is_empty()


# HAND CALCULATION
# Every device has L = 0.13 um and source and drain pieces 0.34 um long.
# The taps under the rails carry VDD and VSS and are not reported.
def test_case_antenna_by_hand(tmp_path):
    areas = lef.antenna_areas(cases.write(tmp_path / "case.gds"), cases.NAME)

    gate_a = 0.13 * (0.74 + 1.12 + 0.50)    # MN1, MP1 and N1 = 0.3068
    diff_a = 0.34 * 0.42                    # N2 source = 0.1428
    diff_b = 0.34 * 0.50                    # N1 source = 0.17
    diff_y = 0.34 * 0.50 + 0.34 * 0.42      # N1 and N2 drains = 0.3128

    assert set(areas) == {"A", "B", "Y"}
    assert areas["A"] == pytest.approx((gate_a, diff_a), abs=1e-6)
    assert areas["B"] == pytest.approx((0.0, diff_b), abs=1e-6)
    assert areas["Y"] == pytest.approx((0.0, diff_y), abs=1e-6)


def test_case_lef(tmp_path):
    text = lef.write_lef(cases.write(tmp_path / "case.gds"), CASE_CELL, tmp_path / "out" / "case.lef").read_text()
    macro = _macros(text)[cases.NAME]
    pins = macro["pins"]

    assert text.startswith("VERSION 5.7 ;\n")
    assert text.endswith("END LIBRARY\n")
    assert macro["size"] == ("3.84", "3.78")
    assert "  SITE CoreSite ;\n" in text and "  SYMMETRY X Y ;\n" in text

    assert _antenna_lines(pins["A"]) == [
        "ANTENNADIFFAREA 0.1428 LAYER Metal1 ;",
        "ANTENNAMODEL OXIDE1 ;",
        "ANTENNAGATEAREA 0.3068 LAYER Metal1 ;",
    ]
    assert _antenna_lines(pins["B"]) == ["ANTENNADIFFAREA 0.17 LAYER Metal1 ;"]
    assert _antenna_lines(pins["Y"]) == ["ANTENNADIFFAREA 0.3128 LAYER Metal1 ;"]
    assert _direction(pins["A"]) == "INPUT" and _direction(pins["Y"]) == "OUTPUT"
    assert "USE POWER ;" in pins["VDD"] and "USE GROUND ;" in pins["VSS"]
    assert "SHAPE ABUTMENT ;" in pins["VDD"] and "SHAPE ABUTMENT ;" in pins["VSS"]
    assert not _antenna_lines(pins["VDD"]) and not _antenna_lines(pins["VSS"])

    # the Y island is a bar and a column, written as two overlapping rectangles
    assert [line.strip() for line in pins["Y"].splitlines() if line.strip().startswith("RECT")] == [
        "RECT 0.86 0.73 1.65 0.93 ;",
        "RECT 1.17 0.73 1.33 1.5 ;",
    ]
    # the internal node AN is the only obstruction
    an = db.Region([db.Box(3160, 890, 3320, 2840), db.Box(1725, 2070, 3320, 2230)]).merged()
    assert (_metal1(macro["obs"]) ^ an).is_empty()


def test_same_bytes(tmp_path):
    gds = cases.write(tmp_path / "case.gds")
    first = lef.write_lef(gds, CASE_CELL, tmp_path / "first.lef").read_bytes()
    second = lef.write_lef(gds, CASE_CELL, tmp_path / "second.lef").read_bytes()
    reversed_gds = cases.write(tmp_path / "reversed.gds", reverse=True)
    third = lef.write_lef(reversed_gds, CASE_CELL, tmp_path / "third.lef").read_bytes()
    assert first == second == third


# FAILURES
def test_missing_gds(tmp_path):
    with pytest.raises(lef.LefError, match="no such GDS"):
        lef.write_lef(tmp_path / "none.gds", CASE_CELL, tmp_path / "case.lef")
    with pytest.raises(lef.LefError, match="no such GDS"):
        lef.antenna_areas(tmp_path / "none.gds", cases.NAME)
    assert not (tmp_path / "case.lef").exists()


def test_garbled_gds(tmp_path):
    path = tmp_path / "case.gds"
    path.write_text("MACRO and2_case_1\nEND and2_case_1\n")
    with pytest.raises(lef.LefError, match="not a GDS"):
        lef.write_lef(path, CASE_CELL, tmp_path / "case.lef")


def test_truncated_gds(tmp_path):
    path = cases.write(tmp_path / "case.gds")
    path.write_bytes(path.read_bytes()[:300])
    with pytest.raises(lef.LefError, match="unreadable GDS"):
        lef.write_lef(path, CASE_CELL, tmp_path / "case.lef")


def test_missing_cell(tmp_path):
    path = cases.write(tmp_path / "case.gds", name="or2_case_1")
    with pytest.raises(lef.LefError, match="no cell and2_case_1"):
        lef.write_lef(path, CASE_CELL, tmp_path / "case.lef")


@pytest.mark.parametrize("width", [3839, 3841, 4080])
def test_width_off_sites(tmp_path, width):
    path = cases.write(tmp_path / "case.gds", width=width)
    with pytest.raises(lef.LefError, match="whole number"):
        lef.write_lef(path, CASE_CELL, tmp_path / "case.lef")


def test_missing_boundary(tmp_path):
    path = tmp_path / "case.gds"
    cases.write(path)
    layout = db.Layout()
    layout.read(str(path))
    layout.clear_layer(layout.find_layer(*cases.LAYERS["boundary"]))
    layout.write(str(path))
    with pytest.raises(lef.LefError, match="prBoundary"):
        lef.write_lef(path, CASE_CELL, tmp_path / "case.lef")


# a label off the metal, a pin left unlabelled, a label that names no pin
LABEL_FAULTS = {
    "on_no_metal1": ({**cases.LABELS, "B": (0.47, 2.60)}, "label B .* on no Metal1"),
    "missing": ({name: point for name, point in cases.LABELS.items() if name != "B"},
                "pin B of and2_case_1 has no label"),
    "not_a_pin": ({**cases.LABELS, "AN": (3.24, 1.50)}, "label AN is not a pin"),
}


@pytest.mark.parametrize("labels,message", LABEL_FAULTS.values(), ids=LABEL_FAULTS.keys())
def test_label_faults(tmp_path, labels, message):
    path = cases.write(tmp_path / "case.gds", labels=labels)
    with pytest.raises(lef.LefError, match=message):
        lef.write_lef(path, CASE_CELL, tmp_path / "case.lef")


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_two_labels_on_one_island(tmp_path, first, second):
    labels = [*cases.LABELS.items(), (second, cases.LABELS[first])]
    path = cases.write(tmp_path / "case.gds", labels=labels)
    with pytest.raises(lef.LefError, match="labels A and B are on one Metal1 island"):
        lef.write_lef(path, CASE_CELL, tmp_path / "case.lef")


def test_one_pin_on_two_islands(tmp_path):
    labels = [*cases.LABELS.items(), ("B", (3.24, 1.50))]
    path = cases.write(tmp_path / "case.gds", labels=labels)
    with pytest.raises(lef.LefError, match="pin B is labelled on 2 separate Metal1 islands"):
        lef.write_lef(path, CASE_CELL, tmp_path / "case.lef")


def test_slanted_metal1(tmp_path):
    path = cases.write(tmp_path / "case.gds")
    layout = db.Layout()
    layout.read(str(path))
    triangle = db.Polygon([db.Point(1000, 2500), db.Point(1300, 2500), db.Point(1300, 2800)])
    layout.cell(cases.NAME).shapes(layout.find_layer(*cases.LAYERS["metal1"])).insert(triangle)
    layout.write(str(path))
    with pytest.raises(lef.LefError, match="slanted edge"):
        lef.write_lef(path, CASE_CELL, tmp_path / "case.lef")


def test_upper_metal_refused(tmp_path):
    path = cases.write(tmp_path / "case.gds", extra=[("metal2", (1.0, 2.5, 2.0, 2.7))])
    with pytest.raises(lef.LefError, match="Metal2"):
        lef.antenna_areas(path, cases.NAME)


def test_missing_template(tmp_path):
    path = cases.write(tmp_path / "case.gds")
    with pytest.raises(lef.LefError, match="row template"):
        lef.write_lef(path, CASE_CELL, tmp_path / "case.lef", template=tmp_path / "none.toml")


# OUTPUT GATES AND ROUNDING
# N2's source piece (pin A) is 0.34 um long; growing its Activ upward from
# y = 1.02 sets A's diffusion to 0.34 x height.
def _grown_source(height):
    return [("activ", (1.87, 1.02, 2.21, 0.60 + height))]


A_AS_OUTPUT = Cell(name=cases.NAME, family="case", inputs=["B", "Y"], outputs=["A"], function={"A": "B"})


@pytest.mark.parametrize("height,refused", [(0.470, True), (0.471, False)])
def test_output_gate_needs_its_diffusion(tmp_path, height, refused):
    # 0.34 x 0.470 = 0.1598 and 0.34 x 0.471 = 0.16014 um2 against 0.16
    gds = cases.write(tmp_path / "case.gds", extra=_grown_source(height))
    out = tmp_path / "case.lef"
    if refused:
        with pytest.raises(lef.LefError, match="output A drives 0.3068 um2 of gate"):
            lef.write_lef(gds, A_AS_OUTPUT, out)
    else:
        assert "ANTENNAGATEAREA 0.3068" in lef.write_lef(gds, A_AS_OUTPUT, out).read_text()


def test_input_gate_is_left_to_the_router(tmp_path):
    gds = cases.write(tmp_path / "case.gds", extra=_grown_source(0.470))
    assert lef.write_lef(gds, CASE_CELL, tmp_path / "case.lef").is_file()


def test_areas_round_to_the_safe_side(tmp_path):
    # diffusion 0.34 x 0.470 + 0.001 x 0.170 = 0.15997 is written 0.1599,
    # not 0.16; a sliver of gate 0.13 x 0.007 = 0.00091 under the inverter
    # gate makes A's gate 0.30771, written 0.3078
    edge = [("activ", (2.210, 0.60, 2.211, 0.77))]
    sliver = [("activ", (2.90, 1.950, 3.10, 1.957))]
    gds = cases.write(tmp_path / "case.gds", extra=[*_grown_source(0.470), *edge, *sliver])
    pins = _macros(lef.write_lef(gds, CASE_CELL, tmp_path / "case.lef").read_text())[cases.NAME]["pins"]
    assert _antenna_lines(pins["A"]) == [
        "ANTENNADIFFAREA 0.1599 LAYER Metal1 ;",
        "ANTENNAMODEL OXIDE1 ;",
        "ANTENNAGATEAREA 0.3078 LAYER Metal1 ;",
    ]


@pytest.mark.parametrize("inputs", [["A", "B"], ["B", "A"]])
def test_pins_in_port_order(tmp_path, inputs):
    cell = Cell(name=cases.NAME, family="case", inputs=inputs, outputs=["Y"], function={"Y": "A&B"})
    text = lef.write_lef(cases.write(tmp_path / "case.gds"), cell, tmp_path / "case.lef").read_text()
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == [*inputs, "Y", "VDD", "VSS"]


@pytest.mark.parametrize("key", ["gatpoly", "metal2"])
def test_template_without_a_layer_fails(tmp_path, key):
    path = cases.write(tmp_path / "case.gds")
    text = lef.TEMPLATE.read_text()
    template = tmp_path / "template.toml"
    template.write_text("\n".join(line for line in text.splitlines() if not line.startswith(f"{key} =")))
    with pytest.raises(lef.LefError, match=f"the layer table has no {key}"):
        lef.write_lef(path, CASE_CELL, tmp_path / "case.lef", template=template)
