from pathlib import Path

import pytest

from char_project import read_cell
from cycle_energy import cycle, folder_name, output_load, stated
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


@pytest.fixture(scope="module")
def measure(tmp_path_factory):
    """Supplies and Liberty sum of one cycle, each deck run once for the whole file."""
    root, found = tmp_path_factory.mktemp("cycles"), {}

    def one(name, corner_name, pin, side, row, column):
        key = (name, corner_name, pin, side, row, column)
        if key not in found:
            cell = cells.load(name)
            library = read_cell(LIBRARIES[corner_name], name)
            supplies = cycle(cell, netlist(name), corner_name, pin, side, timing.SLEWS[row],
                             output_load(library, cell, column),
                             folder_name(root, cell, corner_name, pin, side, row, column))
            found[key] = supplies, stated(library, cell, corner(corner_name).vdd, pin, side, row, column)
        return found[key]
    return one


# OUTPUT ENERGY AGAINST WHAT THE SUPPLIES DELIVER

# The truth is what VDD, the held inputs and the switching pair's drivers deliver over the cycle,
# less the loads' energy and less what the switching pins' own entries hold, because a power
# analysis adds those up apart from the outputs. VDD counts with its own charge.
@pytest.mark.parametrize("pin, side", [("B", (("A", 1),)), ("A", (("B", 0),))], ids=["B_cycle_A_high", "A_cycle_B_low"])
def test_cpl_output_energy_counts_vdd_and_the_held_inputs(measure, pin, side):
    supplies, entries = measure("xor2_cpl_1", "typ", pin, side, 1, 0)
    truth = supplies.vdd + supplies.held + supplies.drivers - entries.loads - entries.pins
    assert entries.outputs == pytest.approx(truth, rel=LIMIT, abs=0)


# ONE FULL CYCLE AS A POWER ANALYSIS SUMS IT

CYCLES = [(name, corner_name, pin, side) for name in ("xor2_cmos_1", "xor2_cpl_1") for corner_name in ("typ", "slow")
          for pin, side in (("A", (("B", 0),)), ("A", (("B", 1),)), ("B", (("A", 0),)), ("B", (("A", 1),)))]
POINTS = [(0, 0), (1, 0), (3, 3), (6, 6), (0, 6)]
CASES = [(*cycle_, row, column) for cycle_ in CYCLES for row, column in POINTS]
IDS = [f"{name}-{corner_name}-{pin}-{side[0][0]}{side[0][1]}-{row}{column}"
       for name, corner_name, pin, side, row, column in CASES]

# At the fastest slew and the heaviest load the characteriser's time step, a hundredth of the
# window, leaves xor2_cmos_1's output entries at slow 0.6 fJ to 0.7 fJ (6 % to 7 %) above a
# cycle deck with a step of a tenth of the ramp.
HEAVY_LOAD_STEP = ("the characteriser's step at the heaviest load and the fastest slew leaves the output "
                   "entries of xor2_cmos_1 at slow 6 % to 7 % high")
OUTPUT_CASES = [pytest.param(*case, marks=pytest.mark.xfail(strict=True, reason=HEAVY_LOAD_STEP))
                if case[0] == "xor2_cmos_1" and case[1] == "slow" and case[4:] == (0, 6) else case for case in CASES]


@pytest.mark.parametrize("name, corner_name, pin, side, row, column", CASES, ids=IDS)
def test_a_power_analysis_of_one_cycle_resimulates(measure, name, corner_name, pin, side, row, column):
    supplies, entries = measure(name, corner_name, pin, side, row, column)
    truth = supplies.vdd + supplies.held + supplies.drivers
    assert entries.total == pytest.approx(truth, rel=LIMIT, abs=0)


@pytest.mark.parametrize("name, corner_name, pin, side, row, column", OUTPUT_CASES, ids=IDS)
def test_output_entries_of_one_cycle_resimulate(measure, name, corner_name, pin, side, row, column):
    # the outputs alone, which the loads' energy hides in the total at a heavy load
    supplies, entries = measure(name, corner_name, pin, side, row, column)
    truth = supplies.vdd + supplies.held + supplies.drivers - entries.loads - entries.pins
    assert entries.outputs == pytest.approx(truth, rel=LIMIT, abs=0)


# OPENSTA'S SWITCHING ENERGY OF A PASS-FED NET

# OpenSTA 3.1.0 gives a net's switching energy from the larger of its pins' summed rise and fall
# capacitances (GraphDelayCalc::loadCap, as read in its source), not from the rise capacitance on
# a rise and the fall capacitance on a fall. This case applies that rule by arithmetic; OpenSTA
# itself is not run.
STA_LARGER_CAPACITANCE = ("OpenSTA counts A and A_N at their fall capacitance on both edges, which lies "
                          "above the rise capacitance on a pass-fed pin, so an A cycle of xor2_cpl_1 reads high")


@pytest.mark.xfail(strict=True, reason=STA_LARGER_CAPACITANCE)
def test_an_opensta_sum_of_an_a_cycle_resimulates(measure):
    supplies, entries = measure("xor2_cpl_1", "typ", "A", (("B", 0),), 1, 0)
    vdd = corner("typ").vdd
    library = read_cell(LIBRARIES["typ"], "xor2_cpl_1")
    larger = 0.0
    for name in ("A", "A_N"):
        group = library.get_group("pin", name)
        rise, fall = float(group["rise_capacitance"]), float(group["fall_capacitance"])
        larger += (max(rise, fall) - (rise + fall) / 2) * vdd ** 2 * 1e-12
    total = entries.total + larger
    assert total == pytest.approx(supplies.vdd + supplies.held + supplies.drivers, rel=LIMIT, abs=0)
