import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from trpass import cells, mismatch, spice
from trpass.netlist import Network, read_cdl

ROOT = Path(__file__).resolve().parents[1]
DECKS = Path(__file__).parent / "cases" / "write_time_by_currents"

_spec = importlib.util.spec_from_file_location("write_margin_bench",
                                               ROOT / "benches" / "write_margin" / "run.py")
bench_module = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench_module)

# CORNER AND SETTINGS
SLOW = ("mos_ss", 1.08, 125)
VDD = SLOW[1]
SIGMAS = 3.0
JOBS = min(2, spice.workers())
VSTEP = 1e-3                        # DC sweep step, V
TSTEP, TFALL, WINDOW = 100e-12, 1e-12, 1e-9
TMAX = 0.5e-12
DRIVER_NMOS = (0.74, 0.13)          # pull-down of sg13g2_inv_1, W and L in um
DRIVER_PMOS = (1.12, 0.13)          # pull-up of sg13g2_inv_1

# With every restorer held on, the A net stops above the end level from N = 5 on,
# and at N = 4 the net current at the end level is down to 2 uA. N = 3 is the
# largest fan-out with a well-conditioned estimate, and there the restorers take
# 74 uA of the driver's 102 uA at the end level.
FANOUT = 3
STALLED_FANOUT = 8

# The bench time over the estimate must lie within this factor either way. At
# N = 3 the bench takes 243 ps against an estimate of 190 ps, a ratio of 1.28, so
# a factor of 2 in either direction (0.64 or 2.6) falls outside.
#
# The estimate leaves out two effects that pull in opposite directions. N_X lags
# behind A, which slows the bench. A_N does not stay at 0 V as the estimate has
# it: the complement inverter has lifted A_N to 0.32 V, and N_XN with it, when
# N_X passes Vm, which turns MP0 down and speeds the bench up. With A_N held at
# 0 V in the bench deck the write takes 336 ps, 1.77 times the estimate. The
# 3 sigma weaker pull-up of the complement inverter slows A_N, and the N = 3
# write only from 240 ps to 243 ps, so the estimate keeps that inverter nominal.
AGREEMENT = math.sqrt(2)


class MissingMeasure(RuntimeError):
    pass


class Stall(RuntimeError):
    pass


# READING RESULTS

def measure(values, name):
    if name not in values:
        raise MissingMeasure(f"measure {name} did not print a number")
    return values[name]


def read_table(path, count):
    """Sweep and vectors of a wrdata file that holds count vectors."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {2 * count}")
        rows.append([float(field) for field in fields])
    data = np.array(rows)
    if len(data) < 2 or not np.isfinite(data).all():
        raise ValueError(f"{path}: fewer than two rows or a value that is not a number")
    sweep = data[:, 0]
    if not (data[:, 0::2] == sweep[:, None]).all() or not (np.diff(sweep) > 0).all():
        raise ValueError(f"{path}: the sweep columns differ or do not rise")
    return sweep, [data[:, column] for column in range(1, 2 * count, 2)]


# DECK INPUTS

def offsets(devices, table):
    """3 sigma gate offsets by hand: delvto_mm / sqrt(W L), W and L in um."""
    def sigma(dev):
        return table[dev.kind] / math.sqrt(dev.w * dev.l * dev.m)

    return {
        "d_pass_watched": -SIGMAS * sigma(devices["MN0"]),
        "d_pass_copy": SIGMAS * sigma(devices["MN0"]),
        "d_restorer": -SIGMAS * sigma(devices["MP0"]),
        "d_driver": -SIGMAS * table["n"] / math.sqrt(DRIVER_NMOS[0] * DRIVER_NMOS[1]),
        # pull-up of the complement inverter, which the decks keep nominal
        "d_complement": SIGMAS * table["p"] / math.sqrt(DRIVER_PMOS[0] * DRIVER_PMOS[1]),
    }


def corner_lines():
    section, vdd, temp = SLOW
    return [f".lib cornerMOSlv.lib {section}", f".temp {temp}", f".param vdd={vdd}"]


def param_lines(params):
    return [f".param {name}={value:.9g}" for name, value in params.items()]


def size_params(devices):
    params = {}
    for name, role in (("MN0", "pass"), ("MP0", "restorer"), ("MN4", "inverter_n"),
                       ("MP2", "inverter_p")):
        params[f"w_{role}"] = devices[name].w * 1e-6
        params[f"l_{role}"] = devices[name].l * 1e-6
        params[f"ng_{role}"] = devices[name].ng
        params[f"m_{role}"] = devices[name].m
    return params


def cell_lines(ports, devices):
    """The schematic as a subcircuit of the kit's models, offsets on MN0 and MP0 only."""
    lines = [f".subckt xor2_cpl_1 {' '.join(ports)} d_pass=0 d_restorer=0"]
    shifted = {"MN0": "d_pass", "MP0": "d_restorer"}
    for dev in devices.values():
        gate = dev.g
        if dev.name in shifted:
            gate = f"g_{dev.name.lower()}"
            lines.append(f"V{dev.name} {gate} {dev.g} dc {{{shifted[dev.name]}}}")
        lines.append(f"X{dev.name} {dev.d} {gate} {dev.s} {dev.b} {dev.model} "
                     f"w={dev.w:g}u l={dev.l:g}u ng={dev.ng} m={dev.m}")
    lines.append(".ends")
    return lines


def run_deck(folder, deck, params, extra=None):
    files = {deck: (DECKS / deck).read_text(), "corner.spice": corner_lines(),
             "params.spice": param_lines(params), **(extra or {})}
    return spice.run_deck(folder, deck, files, fresh=True)


# CURRENTS, CHARGES AND THE INTEGRAL

def dc_currents(folder, devices, shifts, vstop=VDD):
    """Driver pull-down and held-on restorer currents into A, and Vm, on one A grid."""
    params = {**shifts, **size_params(devices), "vstep": VSTEP, "vstop": vstop}
    jobs = [(folder / "driver", "driver.sp", params), (folder / "restorer", "restorer.sp", params)]
    driver_values, restorer_values = spice.pool_map(run_deck, jobs, JOBS)
    vm = measure(restorer_values, "vm")

    sweep, (driver,) = read_table(folder / "driver" / "driver.txt", 1)
    grid, (watched, copy, node_watched, node_copy) = read_table(
        folder / "restorer" / "restorer.txt", 4)
    if len(grid) > len(sweep) or not np.allclose(grid, sweep[:len(grid)]):
        raise ValueError("the driver and restorer sweeps are not on one grid")
    size = len(grid)

    # tables against the measures, to catch a column read in the wrong place
    for values, name, table, volts in ((driver_values, "i_mid", driver, VDD / 2),
                                       (restorer_values, "i_watched", watched, VDD / 4),
                                       (restorer_values, "i_copy", copy, VDD / 4)):
        if not np.isclose(np.interp(volts, sweep[:len(table)], table), measure(values, name),
                          rtol=1e-4, atol=1e-12):
            raise ValueError(f"the table of {name} does not match its measure")
    return {"sweep": grid, "driver": -driver[:size], "watched": -watched, "copy": -copy,
            "node_watched": node_watched, "node_copy": node_copy, "vm": vm}


def end_level(sweep, node, vm):
    """Level of A at which the held-on N_X of the watched cell rises through Vm."""
    above = np.nonzero(node >= vm)[0]
    if len(above) == 0 or above[0] == 0:
        raise ValueError(f"N_X does not cross Vm = {vm:.4f} V within the sweep")
    index = above[0]
    share = (vm - node[index - 1]) / (node[index] - node[index - 1])
    return sweep[index - 1] + share * (sweep[index] - sweep[index - 1])


def pin_charges(folder, devices, ports, shifts, level):
    params = {**shifts, "vend": level, "tstep": TSTEP, "tfall": TFALL, "tramp": bench_module.TRAMP,
              "tsettle": 50e-12, "twindow": TSTEP + WINDOW, "tstop": TSTEP + WINDOW + 10e-12,
              "tmax": TMAX}
    values = run_deck(folder / "charge", "charge.sp", params,
                      {"cell.spice": cell_lines(ports, devices)})
    return charges(values), driver_delay(values, bench_module.TRAMP)


def charges(values):
    """Charge that each piece gives up over the swing, less its DC current over the window."""
    found = {}
    for piece in ("watched", "copy", "driver", "complement"):
        found[piece] = measure(values, f"q_{piece}") - measure(values, f"i_{piece}") * WINDOW
        if not found[piece] > 0:
            raise ValueError(f"charge of the {piece} piece is {found[piece]:.4g} C")
    return found


def driver_delay(values, ramp):
    """Delay from the input at 50 % to an equivalent step of the full pull-down current.

    The driver removes q_ramp from its held output while the input ramps, against
    full * ramp for an input that stepped at its start.
    """
    removed = -measure(values, "q_ramp")
    full = -measure(values, "i_ramp")
    if not full > 0:
        raise ValueError(f"driver pull-down current after the ramp is {full:.4g} A")
    return ramp / 2 - removed / full


def write_time(currents, found, delay, level, count):
    """Delay plus C times the integral of dV / I(V) from VDD down to the end level."""
    sweep = currents["sweep"]
    net = currents["driver"] - currents["watched"] - (count - 1) * currents["copy"]
    inside = sweep > level
    volts = np.concatenate(([level], sweep[inside]))
    amps = np.concatenate(([np.interp(level, sweep, net)], net[inside]))
    if volts[-1] < VDD - VSTEP / 2:
        raise ValueError(f"the sweep stops at {volts[-1]:.4f} V, below VDD")
    if (amps <= 0).any():
        raise Stall(f"net pull-down current of the A net is {amps[amps <= 0][-1] * 1e6:.2f} uA at "
                    f"{volts[amps <= 0][-1]:.3f} V, above the end level {level:.3f} V, "
                    f"with {count} cells")
    charge = found["driver"] + found["complement"] + found["watched"] + (count - 1) * found["copy"]
    capacitance = charge / (VDD - level)
    integral = np.trapezoid(1 / amps, volts)
    return {"capacitance": capacitance, "integral": capacitance * integral, "delay": delay,
            "total": delay + capacitance * integral, "net_at_end": amps[0]}


def agrees(simulated, estimated, factor=AGREEMENT):
    if not (simulated > 0 and estimated > 0):
        raise ValueError(f"times must be positive: {simulated!r}, {estimated!r}")
    return 1 / factor <= simulated / estimated <= factor


# FIXTURES

@pytest.fixture(scope="module")
def design():
    cell = cells.load("xor2_cpl_1")
    network = Network.from_cell(cell)
    ports, _, found = read_cdl(cell.schematic)
    devices = {dev.name: dev for dev in found}
    fight = [fight for fight in bench_module.fanout_fights(cell, network)
             if fight.case.name == "afall_b1"]
    assert len(fight) == 1 and fight[0].node == "N_X"
    return {"cell": cell, "network": network, "ports": ports, "devices": devices,
            "fight": fight[0], "shifts": offsets(devices, mismatch.coefficients())}


@pytest.fixture(scope="module")
def bench(design, tmp_path_factory):
    return bench_module.Bench(design["cell"], design["network"],
                              tmp_path_factory.mktemp("write_time") / "runs", jobs=JOBS)


@pytest.fixture(scope="module")
def calculation(design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("currents")
    currents = dc_currents(folder, design["devices"], design["shifts"])
    level = end_level(currents["sweep"], currents["node_watched"], currents["vm"])
    found, delay = pin_charges(folder, design["devices"], design["ports"], design["shifts"], level)
    return {"currents": currents, "level": level, "charges": found, "delay": delay}


def simulated(bench, design, count):
    result = bench.write("slow", design["fight"], "chain", copies=count - 1, copy_mode="load")
    assert result["flipped"], result
    return result["from_edge"]


def summary(calculation, count, estimate, simulated_time):
    currents = calculation["currents"]
    level = calculation["level"]
    lines = [f"end level {level:.4f} V (Vm {currents['vm']:.4f} V, copy N_X "
             f"{np.interp(level, currents['sweep'], currents['node_copy']):.3f} V), "
             f"driver delay {calculation['delay'] * 1e12:.1f} ps"]
    for piece, charge in calculation["charges"].items():
        lines.append(f"  {piece}: {charge * 1e15:.3f} fC, "
                     f"{charge / (VDD - level) * 1e15:.3f} fF")
    for volts in (VDD, 0.8, 0.6, 0.5, 0.4, level):
        amps = [np.interp(volts, currents["sweep"], currents[name]) * 1e6
                for name in ("driver", "watched", "copy")]
        lines.append(f"  A at {volts:.3f} V: driver {amps[0]:.2f} uA, watched {amps[1]:.2f} uA, "
                     f"copy {amps[2]:.2f} uA, net {amps[0] - amps[1] - (count - 1) * amps[2]:.2f} uA")
    lines.append(f"N = {count}: C {estimate['capacitance'] * 1e15:.2f} fF, integral "
                 f"{estimate['integral'] * 1e12:.1f} ps, estimate {estimate['total'] * 1e12:.1f} ps, "
                 f"bench {simulated_time * 1e12:.1f} ps, ratio {simulated_time / estimate['total']:.3f}")
    print("\n".join(lines))


# AGAINST THE BENCH

def test_offsets_are_the_bench_offsets(design, bench):
    shifts, fight = design["shifts"], design["fight"]
    assert bench.offsets(fight) == pytest.approx({"MN0": shifts["d_pass_watched"],
                                                  "MP0": shifts["d_restorer"]}, rel=1e-9)
    assert bench.copy_offsets(fight, "load") == pytest.approx(
        {"MN0": shifts["d_pass_copy"], "MP0": shifts["d_restorer"]}, rel=1e-9)
    assert bench.driver_offsets(fight) == pytest.approx(
        {"dn_a": shifts["d_driver"], "dp_a_n": shifts["d_complement"]}, rel=1e-9)
    assert shifts["d_complement"] == pytest.approx(0.017297, abs=1e-6)
    assert spice.CORNERS["slow"] == SLOW


def test_switching_level_is_the_bench_level(calculation, bench):
    assert calculation["currents"]["vm"] == pytest.approx(bench.switching_level("slow", "N_X"),
                                                          abs=1e-3)


def test_write_time_agrees_with_currents(calculation, bench, design):
    estimate = write_time(calculation["currents"], calculation["charges"], calculation["delay"],
                          calculation["level"], FANOUT)
    bench_time = simulated(bench, design, FANOUT)
    summary(calculation, FANOUT, estimate, bench_time)
    assert agrees(bench_time, estimate["total"]), (bench_time, estimate["total"])


@pytest.mark.xfail(strict=True, raises=Stall,
                   reason="held-on restorers out-pull the driver at 0.42 V, above the 0.29 V "
                          "end level, and the bench's chain write completes only because the "
                          "complement inverter lifts A_N and so N_XN")
def test_write_time_agrees_with_currents_at_eight(calculation, bench, design):
    bench_time = simulated(bench, design, STALLED_FANOUT)
    estimate = write_time(calculation["currents"], calculation["charges"], calculation["delay"],
                          calculation["level"], STALLED_FANOUT)
    assert agrees(bench_time, estimate["total"]), (bench_time, estimate["total"])


# THE CHECK ITSELF

@pytest.mark.parametrize("ratio, inside", [
    (1.0, True), (1.41, True), (1.415, False), (1 / 1.41, True), (1 / 1.415, False),
    (2.0, False), (0.5, False),
])
def test_agreement_limits(ratio, inside):
    assert agrees(ratio * 200e-12, 200e-12) is inside


@pytest.mark.parametrize("times", [(0.0, 1e-10), (1e-10, 0.0), (-1e-10, 1e-10), (None, 1e-10)])
def test_agreement_needs_two_times(times):
    with pytest.raises((ValueError, TypeError)):
        agrees(*times)


def flat_currents(driver, restorer=0.0):
    sweep = np.arange(0, 1081) * VSTEP
    return {"sweep": sweep, "driver": np.full_like(sweep, driver),
            "watched": np.full_like(sweep, restorer), "copy": np.full_like(sweep, restorer)}


def test_write_time_of_constant_current():
    found = {"driver": 1e-15, "complement": 2e-15, "watched": 3e-15, "copy": 2e-15}
    estimate = write_time(flat_currents(115e-6, 5e-6), found, 10e-12, 0.28, 3)
    # 10 fC over 0.8 V, 100 uA net: 12.5 fF * 0.8 V / 100 uA = 100 ps
    assert estimate["capacitance"] == pytest.approx(12.5e-15, rel=1e-9, abs=0)
    assert estimate["total"] == pytest.approx(110e-12, rel=1e-6, abs=0)


@pytest.mark.parametrize("dips", [(0.35, 0.6), (0.6, 0.35)])
def test_stall_names_the_highest_level(dips):
    currents = flat_currents(100e-6)
    for volts, depth in zip(dips, (150e-6, 120e-6)):
        currents["copy"][np.abs(currents["sweep"] - volts) < 0.0105] = depth / 2
    found = {"driver": 1e-15, "complement": 1e-15, "watched": 1e-15, "copy": 1e-15}
    with pytest.raises(Stall, match="at 0.610 V"):
        write_time(currents, found, 0.0, 0.28, 3)


def test_stall_just_past_zero():
    found = {"driver": 1e-15, "complement": 1e-15, "watched": 1e-15, "copy": 1e-15}
    currents = flat_currents(100e-6)
    currents["copy"][500] = 50e-6
    with pytest.raises(Stall):
        write_time(currents, found, 0.0, 0.28, 3)
    currents["copy"][500] = 50e-6 - 1e-9
    assert write_time(currents, found, 0.0, 0.28, 3)["total"] > 0


def test_sweep_short_of_vdd_fails():
    currents = flat_currents(100e-6)
    currents = {name: values[:1000] for name, values in currents.items()}
    with pytest.raises(ValueError, match="below VDD"):
        write_time(currents, {"driver": 1e-15, "complement": 1e-15, "watched": 1e-15,
                              "copy": 1e-15}, 0.0, 0.28, 3)


def test_end_level_interpolates():
    sweep = np.array([0.2, 0.3, 0.4])
    assert end_level(sweep, np.array([0.3, 0.5, 0.9]), 0.6) == pytest.approx(0.325)
    assert end_level(sweep, np.array([0.3, 0.6, 0.9]), 0.6) == pytest.approx(0.3)


@pytest.mark.parametrize("node", [[0.7, 0.8, 0.9], [0.1, 0.2, 0.3]])
def test_end_level_outside_the_sweep_fails(node):
    with pytest.raises(ValueError, match="does not cross"):
        end_level(np.array([0.2, 0.3, 0.4]), np.array(node), 0.545)


# MISSING AND GARBLED MEASURES

# charge_failed_measure.txt is the log of charge.sp with the i_copy line replaced by
# the two lines ngspice prints for a measure that fails.
def test_failed_measure_in_log_fails():
    values = spice.parse_log((DECKS / "charge_failed_measure.txt").read_text())
    assert "i_copy" not in values and "q_copy" in values
    with pytest.raises(MissingMeasure, match="i_copy"):
        charges(values)


@pytest.mark.parametrize("name", ["q_ramp", "i_ramp"])
def test_missing_ramp_measure_fails(name):
    values = {"q_ramp": -1.5e-15, "i_ramp": -1.4e-4}
    del values[name]
    with pytest.raises(MissingMeasure, match=name):
        driver_delay(values, 100e-12)


def test_garbled_measure_fails():
    text = (DECKS / "charge_failed_measure.txt").read_text()
    with pytest.raises(spice.SpiceError, match="garbled"):
        spice.parse_log(text.replace("2.95570e-14", "2.95.570e-14"))
    values = spice.parse_log(text.replace("2.95570e-14", "nan"))
    with pytest.raises(MissingMeasure, match="q_copy"):
        charges(values)


def test_charge_of_wrong_sign_fails():
    values = {f"{kind}_{piece}": 0.0 for kind in "qi"
              for piece in ("watched", "copy", "driver", "complement")}
    with pytest.raises(ValueError, match="watched"):
        charges(values)


@pytest.mark.parametrize("text, match", [
    (" 0.0 1e-6\n 0.001 2e-6 0.001\n", "columns"),
    (" 0.0 1e-6\n 0.001 two\n", "could not convert"),
    (" 0.0 1e-6\n 0.001 nan\n", "not a number"),
    (" 0.0 1e-6\n", "fewer than two"),
    ("", "fewer than two"),
    (" 0.001 1e-6\n 0.0 2e-6\n", "do not rise"),
])
def test_garbled_table_fails(tmp_path, text, match):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=match):
        read_table(path, 1)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "nokit.txt", 1)


def test_sweep_that_misses_vm_fails(design, tmp_path):
    with pytest.raises(MissingMeasure, match="vm"):
        dc_currents(tmp_path, design["devices"], design["shifts"], vstop=0.3)
