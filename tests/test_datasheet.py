import os
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest
from click.testing import CliRunner

from trpass import ROOT, datasheet, verilog
from trpass.cli import main

CASES = Path(__file__).parent / "cases" / "views"
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
WIDTHS = {"xor2_case_1": 3.84, "xor2_dual_1": 5.76}


def draw(path, name, width, empty=False):
    """A stand-in layout: the row frame, both rails and one strip of Activ."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    if not empty:
        cell.shapes(layout.layer(189, 4)).insert(db.DBox(0, 0, width, 3.78))
        for bottom in (-0.25, 3.53):
            cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, bottom, width, bottom + 0.5))
        cell.shapes(layout.layer(1, 0)).insert(db.DBox(0.3, 0.5, width - 0.3, 1.2))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


@pytest.fixture
def project(tmp_path):
    shutil.copytree(CASES / "cells", tmp_path / "cells")
    shutil.copytree(CASES / "lef", tmp_path / "lef")
    shutil.copytree(CASES / "lib", tmp_path / "lib")
    shutil.copytree(CASES / "reports", tmp_path / "reports")
    shutil.copytree(ROOT / "tech", tmp_path / "tech")
    for name, width in WIDTHS.items():
        draw(tmp_path / "build" / "gds" / f"{name}.gds", name, width)
    return tmp_path


def run(project, *arguments, env=None):
    return CliRunner().invoke(main, ["--root", str(project), *arguments], env=env)


def sheet(project, name):
    result = run(project, "datasheet", name, "--lib-dir", str(project / "lib"))
    assert result.exit_code == 0, result.output
    return (project / "doc" / "datasheets" / f"{name}.md").read_text()


def rows(text, heading):
    section = text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0]
    lines = [line for line in section.splitlines() if line.startswith("| ")]
    return [[entry.strip() for entry in line.strip("|").split("|")] for line in lines[1:]]


def edit(project, corner, old, new, count=-1):
    path = project / "lib" / (verilog.TYP if corner == "typ" else verilog.SLOW)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))


# WORST OVER ARCS
def test_worst_takes_the_larger_in_both_orders():
    assert datasheet.worst([(0.2, "A"), (0.3, "B")]) == (0.3, ["B"])
    assert datasheet.worst([(0.3, "B"), (0.2, "A")]) == (0.3, ["B"])


def test_worst_names_every_pin_that_ties():
    assert datasheet.worst([(0.3, "A"), (0.2, "B"), (0.3, "A_N"), (0.3, "A")]) == (0.3, ["A", "A_N"])


def test_worst_of_nothing_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst([])


# FIGURES
# Hand-read from tests/cases/views/lib: at the second slew and load each table
# is its base plus 0.11 ns (or 0.0011 pJ). The worst X rise is the last arc of
# X, the worst X_N rise the first arc of X_N.
TIMING = {
    ("X", "rise", "typ"): ["290.0", "B_N", "650.0", "B_N", "4.70", "B_N"],
    ("X", "rise", "slow"): ["470.0", "B_N", "1190.0", "B_N", "6.50", "B_N"],
    ("X", "fall", "typ"): ["360.0", "A_N", "860.0", "A_N", "6.10", "A_N"],
    ("X", "fall", "slow"): ["610.0", "A_N", "1610.0", "A_N", "8.60", "A_N"],
    ("X_N", "rise", "typ"): ["360.0", "A", "860.0", "A", "6.10", "A"],
    ("X_N", "rise", "slow"): ["610.0", "A", "1610.0", "A", "8.60", "A"],
    ("X_N", "fall", "typ"): ["370.0", "B_N", "890.0", "B_N", "6.30", "B_N"],
    ("X_N", "fall", "slow"): ["630.0", "B_N", "1670.0", "B_N", "8.90", "B_N"],
}


def test_figures_equal_the_liberty_values(project):
    text = sheet(project, "xor2_dual_1")
    assert {tuple(row[:3]): row[3:] for row in rows(text, "Timing and energy")} == TIMING
    assert "an input slew of 0.0966 ns and a load of 0.0234 pF at both corners" in text
    assert rows(text, "Function") == [["X", "`(A^B)`"], ["X_N", "`!(A^B)`"]]
    assert rows(text, "Pins") == [
        ["A", "input", "2.00", "2.10", "2.20", "2.31", "1", ""],
        ["A_N", "input", "2.20", "2.30", "2.42", "2.53", "1", ""],
        ["B", "input", "3.00", "3.10", "3.30", "3.41", "", ""],
        ["B_N", "input", "3.20", "3.30", "3.52", "3.63", "", ""],
        ["X", "output", "", "", "", "", "", "300.0"],
        ["X_N", "output", "", "", "", "", "", "310.0"],
    ]
    assert rows(text, "Size") == [["10", "5.76", "3.78", "21.7728", "12"]]
    assert "| state | typ (nW) | slow (nW) |" in text
    assert rows(text, "Leakage") == [
        ["`!A&A_N&!B&B_N`", "0.100", "1.000"],
        ["`A&!A_N&!B&B_N`", "0.110", "1.100"],
        ["`!A&A_N&B&!B_N`", "0.120", "1.200"],
        ["`A&!A_N&B&!B_N`", "0.130", "1.300"],
        ["cell mean", "0.115", "1.150"],
    ]
    assert "every rail pair (A and A_N, B and B_N) is complementary" in text
    pins = text.split("## Pins\n", 1)[1].split("\n## ", 1)[0]
    assert pins.rstrip().splitlines()[-1] == ("The fall capacitance of A and A_N is their charge over swing over 1.30 "
                                              '("Characterisation", section Pass-fed pins).')


def test_a_cell_without_pass_fed_pins_says_nothing_on_them(project):
    assert "charge over swing" not in sheet(project, "xor2_case_1")


def replace_once(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_context_figures_equal_the_report(project):
    assert rows(sheet(project, "xor2_dual_1"), "Timing in context") == [
        ["A A_N", "typ", "-3.0", "+40.1", "1.12", "-1.5", "+44.2", "yes"],
        ["A A_N", "slow", "-2.0", "+60.3", "1.21", "+0.5", "+70.8", "yes"],
        ["B B_N", "typ", "-14.2", "+2.0", "1.12", "-9.6", "+13.0", "yes"],
        ["B B_N", "slow", "-17.0", "-1.0", "1.21", "-10.1", "+9.9", "no"],
    ]
    assert rows(sheet(project, "xor2_case_1"), "Timing in context")[0] == [
        "A", "typ", "+4.1", "+9.0", "1.00", "+4.1", "+9.0", "yes"]


def test_context_bound_just_inside_and_just_past(project):
    replace_once(project / "reports" / "context.md", "| 1.21 | -10.1 | 9.9 |", "| 1.21 | -10.0 | 9.9 |")
    assert rows(sheet(project, "xor2_dual_1"), "Timing in context")[3][-1] == "yes"


@pytest.mark.parametrize("old, new, message", [
    ("| xor2_dual_1 | slow | B |", "| xor2_dual_1 | slow | C |", "no summary row of xor2_dual_1 for B at slow"),
    ("| xor2_dual_1 | typ | A | -3.0 |", "| xor2_dual_1 | typ | A | -3.x |", "not a number"),
    ("| 1.21 | -10.1 | 9.9 |", "| 1.21 | -10.1 |", "has 7 entries"),
    ("| STA fastest (%) |", "| STA fast (%) |", "no summary table"),
    ("| xor2_dual_1 | slow | A |", "| xor2_dual_1 | slow | B |", "given twice"),
])
def test_garbled_context_report_fails(project, old, new, message):
    replace_once(project / "reports" / "context.md", old, new)
    fails(project, message)


@pytest.mark.parametrize("old, new, message", [
    ("cell_delay 1.21", "cell_delay 1.25", "gives a derate of 1.21 on A, the derate file 1.25"),
    ("cell_delay 1.21 [get_lib_cells trpass_slow_1p08V_125C/xor2_dual_1]",
     "cell_delay 1.21 [get_lib_cells trpass_slow_1p08V_125C/xor2_case_1]", "the derate file 1.00"),
    ("\nset_timing", "\nset_timing_derate -late -cell_delay 1.30 [get_lib_cells "
     "trpass_slow_1p08V_125C/xor2_dual_1]\nset_timing", "derated twice"),
    ("trpass_slow_1p08V_125C/", "trpass_typ_1p20V_25C/", "not trpass_slow_1p08V_125C"),
])
def test_derate_differing_from_the_derate_file_fails(project, old, new, message):
    replace_once(project / "lib" / "trpass_derate_slow_1p08V_125C.sdc", old, new)
    fails(project, message)


def test_missing_derate_file_fails(project):
    (project / "lib" / "trpass_derate_typ_1p20V_25C.sdc").unlink()
    fails(project, "no derate file")


def test_missing_context_report_fails(project):
    (project / "reports" / "context.md").unlink()
    fails(project, "reports/context.md; run the context bench")


def test_single_rail_page(project):
    text = sheet(project, "xor2_case_1")
    assert rows(text, "Size") == [["13", "3.84", "3.78", "14.5152", "8"]]
    assert "| state | typ (pW) | slow (pW) |" in text
    assert rows(text, "Leakage")[-1] == ["cell mean", "65.0", "650.0"]
    assert "rail pair" not in text


def test_leakage_unit_changes_at_one_nanowatt():
    assert datasheet.leakage_unit([999.9, 10.0])[0] == "pW"
    assert datasheet.leakage_unit([1000.0, 10.0])[0] == "nW"


def test_first_line_sources_and_a_second_build_match(project):
    text = sheet(project, "xor2_dual_1")
    picture = (project / "doc" / "datasheets" / "xor2_dual_1.png").read_bytes()
    assert text.splitlines()[0] == ("<!-- Written by trpass datasheet from lib/trpass_typ_1p20V_25C.lib and "
                                    "lib/trpass_slow_1p08V_125C.lib. Do not edit. -->")
    assert not re.search(r"\b20\d\d\b|\d\d:\d\d", text)
    sources = text.split("## Sources\n", 1)[1]
    for name in ("lib/trpass_typ_1p20V_25C.lib", "lib/trpass_slow_1p08V_125C.lib",
                 "`trpass char xor2_dual_1 --corner typ --corner slow`", "build/extracted/xor2_dual_1.spice",
                 "`signoff extract`", "lef/xor2_dual_1.lef", "`trpass layout xor2_dual_1`",
                 "cells/xor2_dual_1/xor2_dual_1.cdl", "build/gds/xor2_dual_1.gds", "reports/context.md"):
        assert name in sources
    assert "![xor2_dual_1 layout](xor2_dual_1.png)" in text
    assert sheet(project, "xor2_dual_1") == text
    assert (project / "doc" / "datasheets" / "xor2_dual_1.png").read_bytes() == picture


def test_default_library_folder(project):
    shutil.copytree(project / "lib", project / "build" / "lib")
    result = run(project, "datasheet", "xor2_case_1")
    assert result.exit_code == 0, result.output
    assert "from build/lib/trpass_typ_1p20V_25C.lib" in (project / "doc" / "datasheets" / "xor2_case_1.md").read_text()


# PICTURE
def test_picture_size_limit(project, tmp_path):
    gds = project / "build" / "gds" / "xor2_dual_1.gds"
    first = datasheet.render(gds, LYP, tmp_path / "first.png", "xor2_dual_1")
    size = first.stat().st_size
    assert 0 < size < datasheet.LIMIT
    assert datasheet.render(gds, LYP, tmp_path / "at.png", "xor2_dual_1", limit=size).is_file()
    with pytest.raises(datasheet.DatasheetError, match=f"more than {size - 1}"):
        datasheet.render(gds, LYP, tmp_path / "over.png", "xor2_dual_1", limit=size - 1)
    assert not (tmp_path / "over.png").exists()


def test_picture_is_1200_pixels_wide(project):
    sheet(project, "xor2_dual_1")
    header = (project / "doc" / "datasheets" / "xor2_dual_1.png").read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(header[16:20], "big") == 1200


# FAILURES
def fails(project, message, name="xor2_dual_1", env=None):
    result = run(project, "datasheet", name, "--lib-dir", str(project / "lib"), env=env)
    assert result.exit_code != 0
    assert message in result.output
    assert not (project / "doc" / "datasheets" / f"{name}.md").exists()


def test_missing_gds_fails(project):
    (project / "build" / "gds" / "xor2_dual_1.gds").unlink()
    fails(project, "xor2_dual_1.gds: no such GDS file")


def test_gds_without_the_cell_fails(project):
    draw(project / "build" / "gds" / "xor2_dual_1.gds", "other_1", 5.76)
    fails(project, "xor2_dual_1.gds: no cell xor2_dual_1")


def test_empty_cell_fails(project):
    draw(project / "build" / "gds" / "xor2_dual_1.gds", "xor2_dual_1", 5.76, empty=True)
    fails(project, "cell xor2_dual_1 is empty")


def test_garbled_gds_fails(project):
    (project / "build" / "gds" / "xor2_dual_1.gds").write_text("not a layout\n")
    fails(project, "xor2_dual_1.gds: unreadable layout")


def test_missing_lef_fails(project):
    (project / "lef" / "xor2_dual_1.lef").unlink()
    fails(project, "xor2_dual_1.lef: no such LEF file")


def test_lef_without_the_macro_fails(project):
    path = project / "lef" / "xor2_dual_1.lef"
    path.write_text(path.read_text().replace("xor2_dual_1", "other_1"))
    fails(project, "no MACRO xor2_dual_1")


def test_lef_without_size_fails(project):
    path = project / "lef" / "xor2_dual_1.lef"
    path.write_text(path.read_text().replace("  SIZE 5.76 BY 3.78 ;\n", ""))
    fails(project, "MACRO xor2_dual_1 has no SIZE")


def test_width_off_the_site_grid_fails(project):
    path = project / "lef" / "xor2_dual_1.lef"
    path.write_text(path.read_text().replace("SIZE 5.76 BY", "SIZE 5.761 BY"))
    fails(project, "5.761 um wide, not a whole number of 0.48 um sites")


def test_missing_schematic_fails(project):
    (project / "cells" / "xor2_dual_1" / "xor2_dual_1.cdl").unlink()
    fails(project, "xor2_dual_1.cdl: cannot read the schematic")


def test_missing_library_fails(project):
    (project / "lib" / verilog.SLOW).unlink()
    fails(project, "trpass_slow_1p08V_125C.lib: no such Liberty file")


def test_cell_missing_from_one_corner_fails(project):
    shutil.copy(CASES / "ops.lib", project / "lib" / verilog.SLOW)
    fails(project, "no cell xor2_dual_1 (cells: every_op_1)")


def test_corners_with_different_functions_fail(project):
    edit(project, "slow", 'function : "!(A^B)";', 'function : "!(B^A)";')
    fails(project, "the corners give X_N different functions")


def test_leakage_state_missing_at_one_corner_fails(project):
    edit(project, "slow", 'when : "A&!A_N&B&!B_N";', 'when : "A&!A_N&B&B_N";')
    fails(project, "the leakage state A&!A_N&B&!B_N is missing at slow")


def test_tables_on_different_points_fail(project):
    old = 'rise_power (POWER_7x7ds1) {\n          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");\n' \
          '          index_2 ("0.001, 0.0234,'
    edit(project, "typ", old, old.replace("0.0234", "0.025"), count=1)
    fails(project, "xor2_case_1: the tables disagree on the stated point", name="xor2_case_1")


def test_output_without_internal_power_fails(project):
    edit(project, "typ", "      internal_power () {\n        related_pin", "      energy () {\n        related_pin")
    fails(project, "pin X: no internal_power group")


def test_input_without_rise_capacitance_fails(project):
    edit(project, "typ", "      rise_capacitance : 0.002;\n", "")
    fails(project, "pin A: no rise_capacitance")


def test_missing_kit_fails(project, tmp_path_factory):
    fails(project, "no ihp-sg13g2 kit", env={"PDK_ROOT": str(tmp_path_factory.mktemp("nokit"))})


def test_missing_row_template_fails(project):
    shutil.rmtree(project / "tech")
    fails(project, "no site width")
