import copy

import pytest

from trpass import template

PDK_ROOT = "/opt/pdk"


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


def test_wrong_layer_fails(measured):
    values = copy.deepcopy(template.load())
    values["pins"]["label"] = [8, 26]
    assert template.differences(values, measured)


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
