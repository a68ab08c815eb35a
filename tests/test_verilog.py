import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from click.testing import CliRunner

from trpass import cells, verilog
from trpass.char.power import states
from trpass.cli import main
from trpass.netlist import evaluate_function

CASES = Path(__file__).parent / "cases" / "views"
TYP = CASES / "lib" / verilog.TYP
OPS = CASES / "ops.lib"
SMALL = CASES / "small.lib"
KIT_TYP = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
           / "sg13g2_stdcell_typ_1p20V_25C.lib")


@pytest.fixture
def project(tmp_path):
    shutil.copytree(CASES / "cells", tmp_path / "cells")
    shutil.copytree(CASES / "lib", tmp_path / "build" / "lib")
    return tmp_path


def run(project, *arguments):
    return CliRunner().invoke(main, ["--root", str(project), *arguments])


def model(project, name, library=None):
    result = run(project, "verilog", name, *(["--lib", str(library)] if library else []))
    assert result.exit_code == 0, result.output
    return project / "build" / "verilog" / f"{name}.v"


def iverilog():
    path = shutil.which("iverilog")
    assert path, "iverilog is not on PATH"
    return path


# FUNCTIONS
def test_function_with_every_operator(project):
    text = model(project, "every_op_1", OPS).read_text()
    assert "  assign X = D | (A & B & C) | (!C & (A ^ !B));\n" in text


def test_liberty_precedence_is_kept():
    # Liberty binds ^ before &, Verilog the other way round
    parsed = verilog.expression("A & B ^ C | D", ["A", "B", "C", "D"], "case")
    assert verilog.to_verilog(parsed) == "D | (A & (B ^ C))"


def test_single_rail_has_no_x_logic(project):
    text = model(project, "xor2_case_1").read_text()
    assert "1'bx" not in text and "legal" not in text
    assert "  assign X = A ^ B;\n" in text


def test_dual_rail_drives_x_unless_complementary(project):
    text = model(project, "xor2_dual_1").read_text()
    assert "  wire legal = (A ^ A_N) & (B ^ B_N);\n" in text
    assert "  assign X = legal ? (A ^ B) : 1'bx;\n" in text
    assert "  assign X_N = legal ? !(A ^ B) : 1'bx;\n" in text


# TABLES
def test_lookup_at_the_stated_point(project):
    library = verilog.Library(TYP)
    cell = cells.load("xor2_case_1", root=project)
    arc = verilog.arcs(cell, library.cell("xor2_case_1"), "X", str(TYP))[0]
    assert (arc.related, arc.when) == ("A", "!B")
    rise, fall = verilog.delays(library, arc)
    assert rise.point == (0.0966, 0.0234)
    assert (rise.at_point, fall.at_point) == (0.21, 0.31)

    text = model(project, "xor2_case_1").read_text()
    assert "  // cell_rise and cell_fall at input slew 0.0966 ns and load 0.0234 pF\n  specify\n" in text
    assert "    if (!B) (A => X) = (0.21, 0.31);\n" in text


def test_first_line_and_a_second_build_match(project):
    path = model(project, "xor2_dual_1")
    first = path.read_bytes()
    assert first.decode().splitlines()[0] == \
        "// Written by trpass verilog from build/lib/trpass_typ_1p20V_25C.lib. Do not edit."
    assert not re.search(r"\b20\d\d\b|\d\d:\d\d", first.decode())
    path.unlink()
    assert model(project, "xor2_dual_1").read_bytes() == first


def test_kit_cell_with_default_arcs(project):
    path = model(project, "sg13g2_xor2_1", KIT_TYP)
    paths = [line.strip() for line in path.read_text().splitlines() if "=>" in line]
    assert len(paths) == 6
    assert [line.split(" (")[0] for line in paths] == ["if", "ifnone", "if", "if", "ifnone", "if"]
    assert "if (!B) (A => X) = (0.241829, 0.179129);" in paths


# FAILURES
def test_missing_cell_fails(project):
    result = run(project, "verilog", "every_op_1")
    assert result.exit_code != 0
    assert "no cell every_op_1 (cells: xor2_case_1, xor2_dual_1)" in result.output


def test_missing_library_fails(project):
    shutil.rmtree(project / "build" / "lib")
    result = run(project, "verilog", "xor2_case_1")
    assert result.exit_code != 0
    assert "trpass_typ_1p20V_25C.lib: no such Liberty file" in result.output


def test_small_library_passes(project):
    text = model(project, "xor2_case_1", SMALL).read_text()
    assert "    if (!B) (A => X) = (0.12, 0.14);\n" in text


BROKEN = {
    "garbled": ('values ("0.05, 0.07, 0.09"', 'values ("0.05, 0.07, 0.09" ((', "liberty-parser cannot read"),
    "not a library": ("library (small)", "cell_library (small)", "not library"),
    "time unit": ('"1ns"', '"1ps"', "time_unit is '1ps'"),
    "load unit": ("(1,pf)", "(1,ff)", "capacitive_load_unit"),
    "no cell_fall": ("cell_fall (delay_3x3)", "cell_fall_missing (delay_3x3)", "when !B: no cell_fall"),
    "unparseable function": ('"(A^B)"', '"(A^^B)"', "cannot read the function '(A^^B)'"),
    "function not an input": ('"(A^B)"', '"(A^Q)"', "names Q, which is not an input"),
    "function not the description's": ('"(A^B)"', '"!(A^B)"', "is not the description's 'A ^ B'"),
    "function twice": ('function : "(A^B)";', 'function : "(A^B)"; function : "(A^B)";', "function is given 2 times"),
    "pin missing": ("pin (B)", "pin (C)", "the description has A B X"),
    "pin direction": ('pin (B) {\n      direction : "input"', 'pin (B) {\n      direction : "output"',
                      "pin B is output"),
    "pin twice": ("pin (B) {", "pin (B) { }\n    pin (B) {", "pin B appears twice"),
    "cell twice": ("cell (xor2_case_1) {", "cell (xor2_case_1) { }\n  cell (xor2_case_1) {", "appears 2 times"),
    "no timing": ("timing ()", "timing_missing ()", "pin X: no timing group"),
    "related pin": ('related_pin : "A";\n        timing_sense : negative', 'related_pin : "Q";\n        '
                    'timing_sense : negative', "related_pin Q is not an input"),
    "timing type": ("timing_type : combinational;\n        when : \"B\"",
                    "timing_type : rising_edge;\n        when : \"B\"", "combinational arcs only"),
    "one path twice": ('when : "B";', 'when : "!B";', "two timing groups for one path"),
    "unknown template": ("cell_rise (delay_3x3)", "cell_rise (delay_4x4)", "no table template 'delay_4x4'"),
    "swapped axes": ("variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
                     "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;",
                     "the views read input slew then load"),
    "short row": ('"0.06, 0.12, 0.16"', '"0.06, 0.12"', "values are 3 rows of 3, 2, 3 entries, the index is 3x3"),
    "not a number": ('"0.06, 0.12, 0.16"', '"0.06, O.12, 0.16"', "not a number: '0.06, O.12, 0.16'"),
    "one slew": ('index_1 ("0.01, 0.1, 1");\n          index_2 ("0.001, 0.02, 0.1");\n          '
                 'values ("0.05, 0.07, 0.09", "0.06, 0.12, 0.16", "0.11, 0.17, 0.3");',
                 'index_1 ("0.01");\n          index_2 ("0.001, 0.02, 0.1");\n          '
                 'values ("0.05, 0.07, 0.09");', "no second slew"),
    "points disagree": ("0.020", "0.03", "disagree on the stated point"),
    "rise and fall points": ('index_2 ("0.001, 0.02, 0.1");\n          values ("0.04',
                             'index_2 ("0.001, 0.03, 0.1");\n          values ("0.04', "different grid points"),
    "negative delay": ('"0.05, 0.14, 0.15"', '"0.05, -0.001, 0.15"', "cell_fall is negative (-0.001 ns)"),
}


@pytest.mark.parametrize("case", BROKEN, ids=list(BROKEN))
def test_broken_library_fails(project, tmp_path_factory, case):
    old, new, message = BROKEN[case]
    text = SMALL.read_text()
    assert old in text
    path = tmp_path_factory.mktemp("lib") / "broken.lib"
    path.write_text(text.replace(old, new))
    result = run(project, "verilog", "xor2_case_1", "--lib", str(path))
    assert result.exit_code != 0
    assert message in result.output
    assert not (project / "build" / "verilog" / "xor2_case_1.v").exists()


def test_zero_delay_passes(project, tmp_path_factory):
    path = tmp_path_factory.mktemp("lib") / "zero.lib"
    path.write_text(SMALL.read_text().replace('"0.05, 0.14, 0.15"', '"0.05, 0, 0.15"'))
    assert "    if (!B) (A => X) = (0.12, 0.0);\n" in model(project, "xor2_case_1", path).read_text()


# SIMULATION
def assignment(cell, levels):
    pins = ", ".join(cell.inputs)
    bits = "".join(str(levels[pin]) for pin in cell.inputs)
    return f"{{{pins}}} = {len(cell.inputs)}'b{bits};"


def bench_text(cell, sensitise):
    """Checks every legal vector, x on each equal rail pair, and the delay from A to X."""
    lines = ["`timescale 1ns/1ps", "module testbench;",
             *[f"  reg {pin};" for pin in cell.inputs], *[f"  wire {pin};" for pin in cell.outputs],
             f"  {cell.name} dut ({', '.join(f'.{pin}({pin})' for pin in [*cell.inputs, *cell.outputs])});",
             "  integer errors = 0;", "  real start, first, second;", "  reg level;",
             "  initial begin #1000 $display(\"TIMEOUT\"); $finish; end", "  initial begin"]

    for levels in states(cell):
        lines += [f"    {assignment(cell, levels)} #5;"]
        for output in cell.outputs:
            wanted = evaluate_function(cell.function[output], levels)
            lines += [f"    if ({output} !== 1'b{wanted}) begin errors = errors + 1; "
                      f"$display(\"FUNCTION {output} at {assignment(cell, levels)}\"); end"]

    for pin, complement in cell.rail_pairs:
        if not complement:
            continue
        for level in (0, 1):
            levels = cell.pin_levels({true: 0 for true, _ in cell.rail_pairs})
            levels[pin] = levels[complement] = level
            lines += [f"    {assignment(cell, levels)} #5;"]
            for output in cell.outputs:
                lines += [f"    if ({output} !== 1'bx) begin errors = errors + 1; "
                          f"$display(\"NOT X {output} with {pin} = {complement} = {level}\"); end"]

    low = cell.pin_levels({**sensitise, "A": 0})
    high = cell.pin_levels({**sensitise, "A": 1})
    lines += [f"    {assignment(cell, low)} #5;",
              f"    start = $realtime; {assignment(cell, high)} @(X); first = $realtime - start; level = X; #5;",
              f"    start = $realtime; {assignment(cell, low)} @(X); second = $realtime - start;",
              "    if (level) $display(\"DELAY %.3f %.3f\", first, second);",
              "    else $display(\"DELAY %.3f %.3f\", second, first);",
              "    $display(\"ERRORS %0d\", errors);", "    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


# Both rails switch together, so the simulator takes the smaller of the A and
# A_N paths. The case library gives the A_N arcs the larger delays.
SIMULATED = {
    "xor2_case_1": (TYP, {"B": 0}, (0.21, 0.31)),
    "xor2_dual_1": (TYP, {"B": 0}, (0.21, 0.31)),
    "every_op_1": (OPS, {"B": 1, "C": 0, "D": 0}, (0.41, 0.51)),
}


@pytest.mark.parametrize("name", SIMULATED)
def test_model_simulates(project, tmp_path, name):
    library, sensitise, (rise, fall) = SIMULATED[name]
    cell = cells.load(name, root=project)
    path = model(project, name, library)
    bench = tmp_path / "testbench.v"
    bench.write_text(bench_text(cell, sensitise))
    binary = tmp_path / "testbench.vvp"

    compiled = subprocess.run([iverilog(), "-g2012", "-gspecify", "-o", str(binary), str(path), str(bench)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr

    lines = result.stdout.splitlines()
    assert "ERRORS 0" in lines, result.stdout
    delay = [line.split()[1:] for line in lines if line.startswith("DELAY")]
    assert delay, result.stdout
    assert [round(float(value) * 1000) for value in delay[0]] == [round(rise * 1000), round(fall * 1000)]


@pytest.mark.parametrize("name, library", [("xor2_case_1", TYP), ("xor2_dual_1", TYP), ("every_op_1", OPS),
                                           ("sg13g2_xor2_1", KIT_TYP)])
def test_model_compiles(project, tmp_path, name, library):
    path = model(project, name, library)
    compiled = subprocess.run([iverilog(), "-g2012", "-o", str(tmp_path / "model.vvp"), str(path)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    assert not compiled.stderr
