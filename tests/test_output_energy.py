from pathlib import Path

import pytest

from char_project import read_cell
from cycle_energy import cycle, folder_name, stated
from trpass import cells
from trpass.char import timing
from trpass.char.runner import corner

ROOT = Path(__file__).resolve().parent.parent
LIBRARIES = {"typ": ROOT / "lib" / "trpass_typ_1p20V_25C.lib", "slow": ROOT / "lib" / "trpass_slow_1p08V_125C.lib"}
LIMIT = 0.05


def netlist(name):
    path = ROOT / "build" / "extracted" / f"{name}.spice"
    if not path.is_file():
        pytest.fail(f"no {path}; run make views first")
    return path


# OUTPUT ENERGY AGAINST WHAT THE SUPPLIES DELIVER

# The truth is what VDD, the held inputs and the switching pair's drivers deliver over the cycle,
# less the loads' energy and less what the switching pins' own entries hold, because a power
# analysis adds those up apart from the outputs. VDD counts with its own charge.
HELD_INPUTS = ("the output entries take the mean of what VDD gives and VSS takes back, and leave out "
               "the held A source, so charge that leaves xor2_cpl_1 through its pass-fed inputs is lost")


@pytest.mark.xfail(strict=True, reason=HELD_INPUTS)
@pytest.mark.parametrize("pin, side", [("B", (("A", 1),)), ("A", (("B", 0),))], ids=["B_cycle_A_high", "A_cycle_B_low"])
def test_cpl_output_energy_counts_vdd_and_the_held_inputs(tmp_path, pin, side):
    cell = cells.load("xor2_cpl_1")
    vdd = corner("typ").vdd
    row, column = 1, 0
    library = read_cell(LIBRARIES["typ"], cell.name)
    supplies = cycle(cell, netlist(cell.name), "typ", pin, side, timing.SLEWS[row], timing.LOADS[column],
                     folder_name(tmp_path, cell, "typ", pin, side, row, column))
    entries = stated(library, cell, vdd, pin, side, row, column)
    truth = supplies.vdd + supplies.held + supplies.drivers - entries.loads - entries.pins
    assert entries.outputs == pytest.approx(truth, rel=LIMIT, abs=0)
