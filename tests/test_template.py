import copy
import os
import re
import subprocess
from pathlib import Path

import pytest

from trpass import ROOT, template

PDK_ROOT = "/opt/pdk"
CASES = Path(__file__).parent / "cases" / "template"


@pytest.fixture(scope="module")
def measured():
    return template.measure(pdk_root=PDK_ROOT)


def test_template_matches_kit(measured):
    assert template.differences(template.load(), measured) == []


# Every number of the template file, one database unit off
NUMBERS = [
    ("site", "width", None), ("site", "height", None),
    ("rails", "vss_y", 0), ("rails", "vss_y", 1), ("rails", "vdd_y", 0), ("rails", "vdd_y", 1),
    ("rail_contacts", "size", None), ("rail_contacts", "x0", None), ("rail_contacts", "pitch", None),
    ("rail_contacts", "vss_y", None), ("rail_contacts", "vdd_y", None),
    ("ptap", "activ_y", 0), ("ptap", "activ_y", 1), ("ptap", "psd_y", 0), ("ptap", "psd_y", 1),
    ("ptap", "psd_x_overhang", None), ("ntap", "activ_y", 0), ("ntap", "activ_y", 1),
    ("pmos_region", "psd_y", 0), ("pmos_region", "psd_y", 1), ("pmos_region", "psd_x_overhang", None),
    ("nwell", "x_overhang", None), ("nwell", "y", 0), ("nwell", "y", 1),
]


@pytest.mark.parametrize("section,key,index", NUMBERS)
@pytest.mark.parametrize("step", [0.001, -0.001])
def test_one_database_unit_off_fails(measured, section, key, index, step):
    values = copy.deepcopy(template.load())
    if index is None:
        values[section][key] = round(values[section][key] + step, 3)
    else:
        values[section][key][index] = round(values[section][key][index] + step, 3)
    assert len(template.differences(values, measured)) == 1


# A layer of the measurement one datatype off finds no kit shapes on it
@pytest.mark.parametrize("key", template.MEASURED_LAYERS)
def test_wrong_layer_fails(key):
    values = copy.deepcopy(template.load())
    values["layers"][key][1] += 1
    with pytest.raises(template.TemplateError):
        template.measure(pdk_root=PDK_ROOT, template=values)


def test_missing_measured_layer_fails():
    values = copy.deepcopy(template.load())
    del values["layers"]["psd"]
    with pytest.raises(template.TemplateError, match="has no psd"):
        template.measure(pdk_root=PDK_ROOT, template=values)


@pytest.mark.parametrize("number", [[8], [8, 0, 0], [8, "0"], [8.5, 0], [-8, 0], [True, 0], "8/0"])
def test_garbled_layer_fails(number):
    values = copy.deepcopy(template.load())
    values["layers"]["metal1"] = number
    with pytest.raises(template.TemplateError, match="metal1 is not"):
        template.layers(values)


def test_missing_layer_table_fails():
    values = copy.deepcopy(template.load())
    del values["layers"]
    with pytest.raises(template.TemplateError, match=r"no \[layers\]"):
        template.layers(values)


# LAYER TABLE AGAINST THE KIT
# The kit's layer properties name each GDS layer and datatype. Each key of our
# table is the kit's layer name in lower case, with its purpose.
KIT_NAMES = {
    "activ": "Activ.drawing", "gatpoly": "GatPoly.drawing", "gatpoly_pin": "GatPoly.pin",
    "cont": "Cont.drawing", "metal1": "Metal1.drawing", "metal1_pin": "Metal1.pin",
    "metal1_text": "Metal1.text", "psd": "pSD.drawing", "nwell": "NWell.drawing",
    "text": "TEXT.drawing", "boundary": "prBoundary.boundary", "via1": "Via1.drawing",
    "metal2": "Metal2.drawing", "via2": "Via2.drawing", "metal3": "Metal3.drawing",
    "via3": "Via3.drawing", "metal4": "Metal4.drawing", "via4": "Via4.drawing",
    "metal5": "Metal5.drawing", "topvia1": "TopVia1.drawing", "topmetal1": "TopMetal1.drawing",
    "topvia2": "TopVia2.drawing", "topmetal2": "TopMetal2.drawing",
}


def kit_layer_properties():
    path = Path(PDK_ROOT) / template.KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    text = path.read_text()
    entries = re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)</source>", text)
    return {name: (int(layer), int(datatype)) for name, layer, datatype in entries}


def test_layer_table_matches_kit_layer_properties():
    kit = kit_layer_properties()
    table = template.layers(template.load())
    assert sorted(table) == sorted(KIT_NAMES)
    assert {key: kit.get(KIT_NAMES[key]) for key in table} == table


def test_missing_number_fails(measured):
    values = copy.deepcopy(template.load())
    del values["ntap"]["activ_y"]
    with pytest.raises(template.TemplateError, match="activ_y"):
        template.differences(values, measured)


def test_missing_kit_gds_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="no kit GDS"):
        template.measure(pdk_root=tmp_path)


def test_garbled_kit_gds_fails(tmp_path):
    path = tmp_path / template.KIT / template.KIT_GDS
    path.parent.mkdir(parents=True)
    path.write_bytes(b"not a GDS stream\n" * 8)
    with pytest.raises(template.TemplateError, match="can't read"):
        template.measure(pdk_root=tmp_path)


def test_unknown_kit_fails():
    with pytest.raises(template.TemplateError, match="nokit"):
        template.measure(kit="nokit", pdk_root=PDK_ROOT)


# The frame of a drawn cell: the case inverter of the command-line tests,
# three sites wide, built with layout/template.rb.
def test_drawn_frame_matches_template(tmp_path):
    import shutil

    from click.testing import CliRunner

    from trpass import ROOT
    from trpass.cli import main

    for folder in ("layout", "tech"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    shutil.copytree(ROOT / "tests" / "cases" / "cli" / "inv_case_1", tmp_path / "cells" / "inv_case_1")
    result = CliRunner().invoke(main, ["--root", str(tmp_path), "layout", "inv_case_1"])
    assert result.exit_code == 0, result.output

    drawn = template.measure_drawn(tmp_path / "build" / "gds" / "inv_case_1.gds", "inv_case_1")
    lines = template.differences(template.load(), drawn, source="inv_case_1")
    assert lines == ["site_width: template 480, inv_case_1 None (database units)"]
    assert drawn["width"] == 3 * 480


# TEMPLATE LIBRARY
def run_macro(macro, tmp_path, root=ROOT):
    env = dict(os.environ, KLAYOUT_PATH=str(Path(PDK_ROOT) / template.KIT / "libs.tech" / "klayout"))
    command = ["klayout", "-zz", "-rd", f"root={root}", "-r", str(CASES / macro)]
    return subprocess.run(command, cwd=tmp_path, env=env, capture_output=True, text=True)


@pytest.fixture(scope="module")
def geometry(tmp_path_factory):
    result = run_macro("geometry.rb", tmp_path_factory.mktemp("geometry"))
    assert result.returncode == 0, result.stdout + result.stderr
    devices, lines = {}, []
    for line in result.stdout.splitlines():
        name, _, rest = line.partition(" ")
        if rest.startswith("columns="):
            fields = dict(field.split("=") for field in rest.split())
            devices[name] = {key: [float(v) for v in value.split(",")] for key, value in fields.items()}
        else:
            lines.append(line)
    return devices, lines


# Offsets of the PCells, read from the PCells themselves
@pytest.mark.parametrize("name,x,columns,gates", [
    ("nmos_013", 0.20, [0.15, 0.66], [0.34]),
    ("nmos_020", 1.30, [0.15, 0.73], [0.34]),
    ("pmos_013_ng2", 2.40, [0.15, 0.66, 1.17], [0.34, 0.85]),
    ("pmos_narrow", 4.00, [0.15, 0.72], [0.37]),
])
def test_device_geometry(geometry, name, x, columns, gates):
    device = geometry[0][name]
    assert device["columns"] == pytest.approx([x + c for c in columns], abs=1e-9)
    assert device["gates"] == pytest.approx([x + g for g in gates], abs=1e-9)


# A strip of the PCell's size puts its columns where the PCell puts them
@pytest.mark.parametrize("strip,pcell,shift", [
    ("strip_013", "nmos_013", 5.00), ("strip_020", "nmos_020", 5.00), ("strip_013_ng2", "pmos_013_ng2", 5.00),
])
def test_strip_geometry_matches_pcell(geometry, strip, pcell, shift):
    drawn, placed = geometry[0][strip], geometry[0][pcell]
    assert drawn["columns"] == pytest.approx([c + shift for c in placed["columns"]], abs=1e-9)
    assert drawn["gates"] == pytest.approx([g + shift for g in placed["gates"]], abs=1e-9)
    assert drawn["length"] == placed["length"]


def test_contact_is_centred(geometry):
    lines = geometry[1]
    assert "cont (9420,920;9580,1080)" in lines
    assert "pad (9350,850;9650,1150)" in lines


def test_ruby_reader_gives_the_same_layer_table(geometry):
    read = dict(line.removeprefix("layer ").split("=") for line in geometry[1] if line.startswith("layer "))
    table = template.layers(template.load())
    assert {key: tuple(int(n) for n in value.split("/")) for key, value in read.items()} == table


def test_unknown_layer_fails(tmp_path):
    result = run_macro("missing_layer.rb", tmp_path)
    assert result.returncode != 0
    assert "gives no layer nolayer" in result.stdout + result.stderr


def test_garbled_layer_in_ruby_fails(tmp_path):
    import shutil

    for folder in ("layout", "tech"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    path = tmp_path / "tech" / "template.toml"
    path.write_text(path.read_text().replace("metal1 = [8, 0]", "metal1 = [8.5, 0]"))
    result = run_macro("missing_layer.rb", tmp_path, root=tmp_path)
    assert result.returncode != 0
    assert "layer metal1 in tech/template.toml is not [layer, datatype]" in result.stdout + result.stderr
