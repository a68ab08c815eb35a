#!/usr/bin/env python3
"""Write-margin bench of xor2_cpl_1 at the write-margin corners."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CELL = "xor2_cpl_1"
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"
RUNS = ROOT / "build" / "bench" / CELL

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = "ihp-sg13g2"                  # the environment may name another kit
KIT = Path(PDK_ROOT) / PDK
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
MISMATCH_LIB = KIT / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
KIT_SPICE = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

CORNERS = {
    "slow": ("mos_ss", 1.08, 125),
    "cold": ("mos_ss", 1.08, -40),
    "sf_hot": ("mos_sf", 1.08, 125),
    "sf_cold": ("mos_sf", 1.08, -40),
}
SUPPLIES = ("VDD", "VSS")
SIGMAS = 3.0
DRIVER_NMOS = (0.74, 0.13)          # sg13g2_inv_1 pull-down, W and L in um
TEDGE = 1e-9
TRAMP = 100e-12
WINDOW = 10e-9
DRIVER_MODES = {"chain": 1, "pair": 0}
FRESH = False
VARIANT = ""                        # run subfolder for a non-default window or offset
NETLIST = None                      # an extracted netlist in place of the CDL


# NETLIST

class Device:
    def __init__(self, fields):
        self.name, self.d, self.g, self.s, self.b, self.model = fields[:6]
        params = dict(field.split("=", 1) for field in fields[6:])
        self.kind = "n" if "nmos" in self.model else "p"
        self.w = to_um(params["w"])
        self.l = to_um(params["l"])
        self.m = int(params.get("m", "1"))
        self.ng = int(params.get("ng", "1"))

    def channel(self):
        return (self.d, self.s)


def to_um(text):
    scale = {"u": 1.0, "n": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


def read_cdl(path):
    ports, pininfo, devices = [], {}, []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].upper() == ".SUBCKT":
            ports = fields[2:]
        elif fields[0] == "*.PININFO":
            pininfo = dict(field.split(":") for field in fields[1:])
        elif fields[0][0] in "Mm":
            devices.append(Device(fields))
    if not ports or not devices:
        raise ValueError(f"{path}: no .SUBCKT line or no M device lines")
    return ports, pininfo, devices


class Cell:
    def __init__(self, path):
        self.ports, self.pininfo, self.devices = read_cdl(path)
        self.inputs = [pin for pin in self.ports if self.pininfo.get(pin) == "I"]
        self.pass_devices = [dev for dev in self.devices if dev.kind == "n"
                             and not set(dev.channel()) & set(SUPPLIES)]
        self.pass_nodes = sorted({node for dev in self.pass_devices for node in dev.channel()
                                  if node not in self.ports})
        self.restorers = {dev.d: dev for dev in self.devices if dev.kind == "p"
                          and dev.s == "VDD" and dev.d in self.pass_nodes
                          and dev.g in self.pass_nodes}
        self.inverters = {}
        self.inverter_devices = set()
        for node in self.pass_nodes:
            pull_down = [dev for dev in self.devices
                         if dev.kind == "n" and dev.g == node and dev.s == "VSS"]
            for dev in pull_down:
                pull_up = [other for other in self.devices if other.kind == "p"
                           and other.g == node and other.s == "VDD" and other.d == dev.d]
                if pull_up:
                    self.inverters.setdefault(node, (dev, pull_up[0]))
                    self.inverter_devices.update((dev, pull_up[0]))

    def gate_loads(self, node):
        loads = []
        for dev in self.devices:
            if dev.g != node:
                continue
            if dev in self.inverter_devices:
                role = f"output inverter to {dev.d}"
            elif dev in self.restorers.values():
                role = f"restorer of {dev.d}"
            elif dev in self.pass_devices:
                role = "PASS GATE"
            else:
                role = "other gate"
            loads.append((dev.name, role))
        return loads

    def evaluate(self, levels):
        """Switch-level value of every pass node and the device that sets it."""
        values = {}
        for node in self.pass_nodes:
            for dev in self.pass_devices:
                if node not in dev.channel() or not levels.get(dev.g, 0):
                    continue
                source = dev.s if dev.d == node else dev.d
                if source in levels:
                    values[node] = (levels[source], dev, source)
        return values

    def restorer_sizes(self):
        return sorted({dev.w for dev in self.restorers.values()})


def rails(a, b):
    return {"A": a, "A_N": 1 - a, "B": b, "B_N": 1 - b}


def transitions():
    cases = []
    for b in (1, 0):
        for a0 in (1, 0):
            cases.append((f"a{'fall' if a0 else 'rise'}_b{b}", "A", (a0, b), (1 - a0, b)))
    for a in (0, 1):
        for b0 in (0, 1):
            cases.append((f"b{'fall' if b0 else 'rise'}_a{a}", "B", (a, b0), (a, 1 - b0)))
    return cases


def fight_of(cell, start, end):
    """The pass node that falls from a held high, and the devices that fight."""
    before = cell.evaluate(rails(*start))
    after = cell.evaluate(rails(*end))
    for node in cell.pass_nodes:
        if before[node][0] == 1 and after[node][0] == 0:
            level, device, source = after[node]
            return node, device, source, cell.restorers[node]
    raise ValueError(f"no falling pass node for {start} to {end}")


# MISMATCH

def mismatch_coefficients(path=MISMATCH_LIB):
    text = path.read_text()
    found = {}
    for kind in ("nmos", "pmos"):
        name = f"sg13g2_lv_{kind}_delvto_mm"
        match = re.search(rf"^\.param\s+{name}\s*=[ \t]*([0-9.eE+-]+)[ \t]*$", text, re.MULTILINE)
        try:
            value = float(match.group(1))
        except (AttributeError, ValueError):
            raise ValueError(f"{path}: no number for {name}") from None
        if value <= 0:
            raise ValueError(f"{path}: {name} = {value} is not positive")
        found[kind[0]] = value
    return found


def sigma_vth(kind, w, l, m=1, coefficients=None):
    """delvto = agauss(0, delvto_mm/sqrt(m*l*w*1e12), 1) in sg13g2_moslv_mod_mismatch.lib."""
    coefficients = coefficients or mismatch_coefficients()
    return coefficients[kind] / math.sqrt(m * w * l)


# GENERATED NETLISTS

def gate_net(dev):
    return f"g_{dev.name.lower()}"


def offset_name(dev):
    return f"d_{dev.name.lower()}"


def offset_params(cell, offsets):
    return " ".join(f"{offset_name(dev)}={offsets.get(dev.name, 0.0):.6g}"
                    for dev in cell.devices)


def cell_subckt(cell, offsets, restorer_w=None, held=None, name=CELL):
    params = offset_params(cell, offsets)
    lines = [f".subckt {name} {' '.join(cell.ports)} {params}"]
    for dev in cell.devices:
        width = dev.w
        if restorer_w is not None and dev in cell.restorers.values():
            width = restorer_w
        gate = "VSS" if held is not None and dev is held else dev.g
        model = f"sg13_lv_{'nmos' if dev.kind == 'n' else 'pmos'}"
        lines.append(f"V{dev.name} {gate_net(dev)} {gate} dc {{{offset_name(dev)}}}")
        lines.append(f"X{dev.name} {dev.d} {gate_net(dev)} {dev.s} {dev.b} {model} "
                     f"w={width:.4g}u l={dev.l:.4g}u ng={dev.ng} m={dev.m}")
    lines.append(".ends")
    return lines


# Magic names the pieces of a net NET__SUFFIX, so a device is matched to the
# schematic by its kind, its gate net and the set of its channel nets.
def base_net(name):
    return name.split("__", 1)[0].upper()


def extracted_subckt(path, cell, offsets, held=None, name=CELL):
    params = offset_params(cell, offsets)
    lines, found = [], set()
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            if fields[1] != name:
                raise ValueError(f"{path}: subcircuit {fields[1]}, not {name}")
            lines.append(f"{line} {params}")
            continue
        model = fields[5] if len(fields) > 5 else ""
        if fields[0][0] in "Xx" and model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            drain, gate, source = fields[1:4]
            kind = "n" if model.endswith("nmos") else "p"
            matches = [dev for dev in cell.devices if dev.kind == kind
                       and dev.g.upper() == base_net(gate)
                       and {dev.d.upper(), dev.s.upper()} == {base_net(drain), base_net(source)}]
            if len(matches) != 1:
                raise ValueError(f"{path}: {fields[0]} matches {len(matches)} schematic devices")
            dev = matches[0]
            found.add(dev.name)
            net = f"g_{fields[0].lower()}"
            tied = "VSS" if held is not None and dev is held else gate
            lines.append(f"V{fields[0]} {net} {tied} dc {{{offset_name(dev)}}}")
            lines.append(" ".join([fields[0], drain, net, *fields[3:]]))
            continue
        lines.append(line)
    missing = sorted(dev.name for dev in cell.devices if dev.name not in found)
    if missing:
        raise ValueError(f"{path}: no extracted device for {', '.join(missing)}")
    return lines


def output_inverter_subckt(cell):
    node = cell.pass_nodes[0]
    nmos, pmos = cell.inverters[node]
    return [
        f".subckt {CELL}_outinv y a vdd vss",
        f"XN y a vss vss sg13_lv_nmos w={nmos.w:.4g}u l={nmos.l:.4g}u ng={nmos.ng} m={nmos.m}",
        f"XP y a vdd vdd sg13_lv_pmos w={pmos.w:.4g}u l={pmos.l:.4g}u ng={pmos.ng} m={pmos.m}",
        ".ends",
    ]


def driver_subckt():
    """The kit's sg13g2_inv_1 with a gate offset source on its pull-down."""
    text = KIT_SPICE.read_text()
    match = re.search(r"^\.subckt sg13g2_inv_1 Y A VDD VSS\n(.*?)^\.ends", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    lines = [".subckt sg13g2_inv_1_off Y A VDD VSS dn=0", "VN an A dc {dn}"]
    for line in match.group(1).splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("XN"):
            fields[2] = "an"
        if fields:
            lines.append(" ".join(fields))
    lines.append(".ends")
    return lines


# RUNS

def corner_lines(corner):
    section, vdd, temp = CORNERS[corner]
    return [f".lib cornerMOSlv.lib {section}", f".temp {temp}", f".param vdd={vdd}"]


def run_deck(folder, deck, files):
    inputs = {".spiceinit": SPICEINIT.read_text(), deck: (HERE / deck).read_text(),
              "drivers.spice": (HERE / "drivers.spice").read_text()}
    inputs.update({filename: "\n".join(lines) + "\n" for filename, lines in files.items()})
    log = folder / "ngspice.log"
    if not FRESH and log.exists() and log.read_text().rstrip().endswith("done") and all(
            (folder / name).exists() and (folder / name).read_text() == text
            for name, text in inputs.items()):
        return parse_log(log.read_text())
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in inputs.items():
        (folder / name).write_text(text)
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK=PDK)
    with open(folder / "ngspice.log", "w") as log:
        status = subprocess.run(["ngspice", deck], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                                stdout=log, stderr=subprocess.STDOUT, check=False).returncode
    values = parse_log((folder / "ngspice.log").read_text())
    if status:
        raise RuntimeError(f"ngspice exited with status {status} in {folder}")
    return values


def parse_log(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([\w().#]+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    if re.search(r"^\s*Error|fatal|aborted", text, re.MULTILINE | re.IGNORECASE):
        errors = [line for line in text.splitlines()
                  if re.search(r"rror|fatal|aborted", line, re.IGNORECASE)
                  and "measure" not in line]
        if errors:
            raise RuntimeError("; ".join(errors[:3]))
    return values


class Bench:
    def __init__(self, cell, restorer_w=None, jobs=None, tag=""):
        self.cell = cell
        self.restorer_w = restorer_w
        self.jobs = jobs or os.cpu_count()
        self.tag = tag
        self.coefficients = mismatch_coefficients()
        self.vm = {}

    def folder(self, corner, name):
        return RUNS.joinpath(corner, VARIANT, self.tag, name)

    def restorer_width(self):
        if self.restorer_w is not None:
            return self.restorer_w
        return self.cell.restorer_sizes()[-1]

    def offsets(self, device, restorer):
        pass_sigma = sigma_vth("n", device.w, device.l, device.m, self.coefficients)
        restorer_sigma = sigma_vth("p", self.restorer_width(), restorer.l, restorer.m,
                                   self.coefficients)
        # a lower gate weakens an nMOS and strengthens a pMOS
        return {device.name: -SIGMAS * pass_sigma, restorer.name: -SIGMAS * restorer_sigma}

    def driver_offset(self):
        return -SIGMAS * sigma_vth("n", *DRIVER_NMOS, coefficients=self.coefficients)

    def case_lines(self, start, end, chain, **extra):
        params = {
            "a0": start[0], "b0": start[1], "a1": end[0], "b1": end[1],
            "tedge": TEDGE, "tramp": TRAMP, "tstop": TEDGE + WINDOW, "chain": chain,
            "vm": extra.pop("vm", 0.0), "fsel": extra.pop("fsel", 1),
            "sel_a": 0, "sel_an": 0, "sel_b": 0, "sel_bn": 0, "d_drv_a": extra.pop("d_drv_a", 0.0),
            "d_drv_an": extra.pop("d_drv_an", 0.0),
        }
        if "trigger" in extra:
            params["sel_" + extra.pop("trigger").lower().replace("_", "")] = 1
        return [f".param {key}={value:.6g}" for key, value in params.items()]

    def common(self, corner, offsets, held=None):
        if NETLIST is not None:
            if self.restorer_w is not None:
                raise ValueError("an extracted netlist has its own restorer width")
            netlist = extracted_subckt(NETLIST, self.cell, offsets, held)
        else:
            netlist = cell_subckt(self.cell, offsets, self.restorer_w, held)
        lines = netlist + output_inverter_subckt(self.cell) + driver_subckt()
        return {"corner.spice": corner_lines(corner), "cell.spice": lines}

    def switching_level(self, corner):
        files = self.common(corner, {})
        values = run_deck(self.folder(corner, "vm"), "vm.sp", files)
        self.vm[corner] = values["vm"]
        return values["vm"]

    def levels(self, corner, vector):
        files = self.common(corner, {})
        files["case.spice"] = self.case_lines(vector, vector, 1)
        name = f"levels_a{vector[0]}b{vector[1]}"
        return run_deck(self.folder(corner, name), "levels.sp", files)

    def fight_setup(self, case):
        name, pin, start, end = case
        node, device, source, restorer = fight_of(self.cell, start, end)
        offsets = self.offsets(device, restorer)
        drivers = {"d_drv_a" if source == "A" else "d_drv_an": self.driver_offset()}
        return node, device, source, restorer, offsets, drivers

    def fight(self, corner, case):
        name, pin, start, end = case
        node, device, source, restorer, offsets, drivers = self.fight_setup(case)
        files = self.common(corner, offsets, held=restorer)
        files["case.spice"] = self.case_lines(end, end, 1, fsel=int(node == "N_X"),
                                              **drivers)
        values = run_deck(self.folder(corner, f"fight_{name}"), "fight.sp", files)
        return values["v(fought)"]

    def write(self, corner, case, mode, copies=0, copy_mode="fight"):
        name, pin, start, end = case
        node, device, source, restorer, offsets, drivers = self.fight_setup(case)
        copy_offsets = {
            "fight": offsets,
            "nominal": {},
            "load": {device.name: -offsets[device.name], restorer.name: offsets[restorer.name]},
        }[copy_mode]
        files = self.common(corner, offsets)
        files["case.spice"] = self.case_lines(
            start, end, DRIVER_MODES[mode], vm=self.vm[corner], fsel=int(node == "N_X"),
            trigger=source if pin == "A" else device.g, **drivers)
        files["copies.spice"] = copy_lines(self.cell, copies, copy_offsets)
        run = f"write_{name}_{mode}" + (f"_n{copies + 1}" if copies else "")
        values = run_deck(self.folder(corner, run), "write.sp", files)
        return judge(values, self.vm[corner], CORNERS[corner][1], start, end)

    def map(self, function, items):
        with ThreadPoolExecutor(self.jobs) as pool:
            return list(pool.map(lambda item: function(*item), items))


def copy_lines(cell, copies, offsets):
    lines = ["* further cells on the same A, A_N, B and B_N nets"]
    values = " ".join(f"{offset_name(dev)}={offsets.get(dev.name, 0.0):.6g}"
                      for dev in cell.devices)
    for index in range(2, copies + 2):
        lines.append(f"XC{index} a a_n b b_n cx{index} cxn{index} vdd 0 {CELL} {values}")
        for load in range(2):
            lines.append(f"XLC{index}_{load} lc{index}_{load} cx{index} vdd 0 sg13g2_inv_1")
            lines.append(f"XLCN{index}_{load} lcn{index}_{load} cxn{index} vdd 0 sg13g2_inv_1")
    return lines


def judge(values, vm, vdd, start, end):
    expect_x = end[0] ^ end[1]
    vlow = values.get("vlow", vdd)
    settled = ("vx" in values and "vxn" in values
               and abs(values["vx"] - vdd * expect_x) < 0.1 * vdd
               and abs(values["vxn"] - vdd * (1 - expect_x)) < 0.1 * vdd)
    flipped = vlow < vm and "tflip" in values and settled
    result = {"vlow": vlow, "margin": vm - vlow, "flipped": flipped}
    if "tflip" in values:
        result["from_edge"] = values["tflip"] - (TEDGE + TRAMP / 2)
    if "tflip" in values and "tpin" in values:
        result["delay"] = values["tflip"] - values["tpin"]
    if "trestore" in values and "tpin" in values:
        result["restore"] = values["trestore"] - values["tpin"]
    return result


# REPORTS

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def volts(value, digits=3):
    text = f"{value:.{digits}f}"
    return text.lstrip("-") if float(text) == 0 else text


def ps(seconds):
    return "-" if seconds is None else f"{seconds * 1e12:.0f}"


def structure_report(cell):
    out = ["Pass devices and their gate nets:", ""]
    rows = [(dev.name, dev.g, f"{dev.d} / {dev.s}", "yes" if dev.g in cell.inputs else "NO")
            for dev in cell.pass_devices]
    out.append(table(("device", "gate", "channel", "gate is an input pin"), rows))
    out += ["", "nMOS-only pass nodes and the gates they drive:", ""]
    rows = []
    bad = []
    for node in cell.pass_nodes:
        loads = cell.gate_loads(node)
        rows.append((node, ", ".join(f"{name} ({role})" for name, role in loads)))
        bad += [name for name, role in loads if role in ("PASS GATE", "other gate")]
    out.append(table(("node", "gate loads"), rows))
    bad += [dev.name for dev in cell.pass_devices if dev.g not in cell.inputs]
    out += ["", "pass gate rule: " + ("VIOLATED by " + ", ".join(bad) if bad else "met")]
    return "\n".join(out), not bad


def sigma_report(bench):
    cell = bench.cell
    coefficients = bench.coefficients
    rows = []
    seen = set()
    devices = list(cell.pass_devices) + list(cell.restorers.values())
    for dev in devices:
        width = bench.restorer_width() if dev in cell.restorers.values() else dev.w
        key = (dev.kind, width, dev.l)
        if key in seen:
            continue
        seen.add(key)
        sigma = sigma_vth(dev.kind, width, dev.l, dev.m, coefficients)
        role = "restorer pMOS" if dev in cell.restorers.values() else "pass nMOS"
        rows.append((role, f"{width:.3g} / {dev.l:.3g}", coefficients[dev.kind],
                     f"{sigma * 1e3:.2f}", f"{SIGMAS * sigma * 1e3:.1f}"))
    sigma = sigma_vth("n", *DRIVER_NMOS, coefficients=coefficients)
    rows.append(("inv_1 pull-down", f"{DRIVER_NMOS[0]} / {DRIVER_NMOS[1]}", coefficients["n"],
                 f"{sigma * 1e3:.2f}", f"{SIGMAS * sigma * 1e3:.1f}"))
    header = ("device", "W / L (um)", "delvto_mm (V um)", "sigma Vth (mV)",
              f"{SIGMAS:g} sigma (mV)")
    return table(header, rows)


def margin(bench, corners):
    cases = transitions()
    out = []
    for corner in corners:
        bench.switching_level(corner)
    fights = bench.map(bench.fight, [(corner, case) for corner in corners for case in cases])
    writes = bench.map(bench.write, [(corner, case, mode) for corner in corners
                                     for case in cases for mode in DRIVER_MODES])
    fight_at = dict(zip([(corner, case[0]) for corner in corners for case in cases], fights))
    write_at = dict(zip([(corner, case[0], mode) for corner in corners for case in cases
                         for mode in DRIVER_MODES], writes))
    summary = []
    for corner in corners:
        vm = bench.vm[corner]
        worst_fight = max(fight_at[(corner, case[0])] for case in cases)
        results = [write_at[(corner, case[0], mode)] for case in cases for mode in DRIVER_MODES]
        flips = all(result["flipped"] for result in results)
        delays = [result.get("delay") for result in results]
        restores = [result.get("restore") for result in results]
        summary.append((corner, f"{vm:.3f}", f"{worst_fight:.3f}", f"{vm - worst_fight:+.3f}",
                        volts(max(r["vlow"] for r in results)),
                        f"{min(r['margin'] for r in results):+.3f}",
                        "yes" if flips else "NO",
                        ps(max(d for d in delays if d is not None) if any(delays) else None),
                        ps(max(r for r in restores if r is not None) if any(restores) else None)))
    out.append(table(("corner", "Vm (V)", "static fight level (V)", "static margin (V)",
                      "lowest level, worst case (V)", "transient margin (V)", "all flip",
                      "worst delay to Vm (ps)", "worst restore to 90 % (ps)"), summary))
    out.append("")
    rows = []
    for case in cases:
        node, device, source, restorer, offsets, drivers = bench.fight_setup(case)
        row = [case[0], node, f"{device.name} from {source}", restorer.name]
        for corner in corners:
            modes = [write_at[(corner, case[0], mode)] for mode in DRIVER_MODES]
            delays = [result.get("delay") for result in modes]
            delay = None if None in delays else max(delays)
            row.append(f"{fight_at[(corner, case[0])]:.3f} / {ps(delay)}")
        rows.append(row)
    out.append(table(["case", "fought node", "pull-down", "restorer"]
                     + [f"{corner} fight V / delay ps" for corner in corners], rows))
    ok = all(r["flipped"] for r in writes) and all(
        fight_at[(corner, case[0])] < bench.vm[corner] for corner in corners for case in cases)
    return "\n".join(out), ok


def levels_report(bench, corners):
    vectors = [(a, b) for a in (0, 1) for b in (0, 1)]
    results = bench.map(bench.levels, [(corner, vector) for corner in corners
                                       for vector in vectors])
    at = dict(zip([(corner, vector) for corner in corners for vector in vectors], results))
    roles = {"b": "pass gate", "b_n": "pass gate", "a": "pass source", "a_n": "pass source",
             "x1.n_x": "pass node", "x1.n_xn": "pass node", "x": "output", "x_n": "output"}
    rows = []
    full_rail = logic = True
    for net, role in roles.items():
        row = [net.replace("x1.", "").upper(), role]
        for corner in corners:
            vdd = CORNERS[corner][1]
            levels = [at[(corner, vector)][f"v({net})"] for vector in vectors]
            row.append(f"{volts(min(levels), 4)} / {max(levels):.4f}")
            if role == "pass gate":
                full_rail &= min(levels) < 0.01 * vdd and max(levels) > 0.99 * vdd
        rows.append(row)
    for corner in corners:
        vdd = CORNERS[corner][1]
        for vector in vectors:
            expect = bool(vector[0] ^ vector[1])
            logic &= (at[(corner, vector)]["v(x)"] > vdd / 2) == expect
            logic &= (at[(corner, vector)]["v(x_n)"] > vdd / 2) != expect
    text = table(["net", "role"] + [f"{corner} low / high (V)" for corner in corners], rows)
    text += (f"\n\npass gates at full rail (within 1 % of VSS and VDD) at every corner: "
             f"{'yes' if full_rail else 'NO'}"
             f"\nX = A xor B and X_N its complement at every corner: {'yes' if logic else 'NO'}")
    return text, full_rail and logic


def flips_everywhere(bench, corners, cases, copies=0, copy_mode="fight"):
    for corner in corners:
        if corner not in bench.vm:
            bench.switching_level(corner)
    items = [(corner, case, mode, copies, copy_mode) for corner in corners
             for case in cases for mode in DRIVER_MODES]
    results = bench.map(bench.write, items)
    return all(result["flipped"] for result in results), results


def statics_everywhere(bench, corners, cases):
    for corner in corners:
        if corner not in bench.vm:
            bench.switching_level(corner)
    items = [(corner, case) for corner in corners for case in cases]
    levels = bench.map(bench.fight, items)
    return all(level < bench.vm[corner] for (corner, case), level in zip(items, levels)), levels


def sweep(cell, corners, widths, jobs):
    cases = transitions()
    rows = []
    for width in widths:
        bench = Bench(cell, restorer_w=width, jobs=jobs, tag=f"sweep/w{width:.3f}")
        flips, results = flips_everywhere(bench, corners, cases)
        statics, levels = statics_everywhere(bench, corners, cases)
        static_margin = min(bench.vm[corner] - level for (corner, case), level
                            in zip([(c, k) for c in corners for k in cases], levels))
        delays = [r["delay"] for r in results if "delay" in r]
        restores = [r["restore"] for r in results if "restore" in r]
        rows.append((f"{width:.2f}", "yes" if statics else "no", f"{static_margin:+.3f}",
                     "yes" if flips else "no",
                     f"{min(r['margin'] for r in results):+.3f}",
                     ps(max(delays)) if delays else "-",
                     ps(max(restores)) if restores else "-"))
        print(f"  restorer {width:.2f} um: static {'pass' if statics else 'fail'}, "
              f"write {'flips' if flips else 'FAILS'}", file=sys.stderr, flush=True)
    return rows


def largest(predicate, low, high, step):
    """Largest value on the step grid in [low, high] for which predicate holds."""
    low_index, high_index = 0, int(round((high - low) / step))
    if not predicate(low):
        return None
    if predicate(low + high_index * step):
        return low + high_index * step
    while high_index - low_index > 1:
        middle = (low_index + high_index) // 2
        if predicate(low + middle * step):
            low_index = middle
        else:
            high_index = middle
    return low + low_index * step


def largest_count(predicate, cap):
    """Largest count up to cap for which predicate holds, doubling before bisecting."""
    if not predicate(1):
        return None
    good = 1
    while good < cap:
        trial = min(2 * good, cap)
        if not predicate(trial):
            return int(round(largest(predicate, good, trial - 1, 1)))
        good = trial
    return cap


def restorer_limit(cell, corners, jobs):
    cases = transitions()

    def holds(width):
        bench = Bench(cell, restorer_w=round(width, 3), jobs=jobs, tag=f"sweep/w{width:.3f}")
        return statics_everywhere(bench, corners, cases)[0]

    return largest(holds, 0.15, 8.0, 0.01)


FANOUT_CASES = ("afall_b1", "arise_b1")
COPY_MODES = {
    "fight": "every copy with the offsets of the watched cell",
    "load": "copies with the pass nMOS and the restorer both stronger",
    "nominal": "copies without offsets",
}


def fanout_bench(cell, jobs, copy_mode):
    return Bench(cell, jobs=jobs, tag=f"fanout/{copy_mode}")


def fanout_limit(cell, corners, jobs, copy_mode, cap):
    cases = [case for case in transitions() if case[0] in FANOUT_CASES]

    def holds(count):
        bench = fanout_bench(cell, jobs, copy_mode)
        return flips_everywhere(bench, corners, cases, int(round(count)) - 1, copy_mode)[0]

    return largest_count(holds, cap)


def fanout_table(cell, corners, jobs, counts, copy_mode):
    cases = [case for case in transitions() if case[0] in FANOUT_CASES]
    bench = fanout_bench(cell, jobs, copy_mode)
    for corner in corners:
        bench.switching_level(corner)
    items = [(corner, case, mode, count - 1, copy_mode) for count in counts
             for corner in corners for case in cases for mode in DRIVER_MODES]
    results = dict(zip([(item[0], item[1][0], item[2], item[3] + 1) for item in items],
                       bench.map(bench.write, items)))
    rows = []
    for count in counts:
        row = [str(count)]
        for corner in corners:
            for mode in DRIVER_MODES:
                mine = [results[(corner, case[0], mode, count)] for case in cases]
                if all(result["flipped"] for result in mine):
                    row.append(ps(max(result["from_edge"] for result in mine)))
                else:
                    row.append("no flip")
        rows.append(row)
    header = ["cells"] + [f"{corner} {mode}" for corner in corners for mode in DRIVER_MODES]
    return table(header, rows)


# COMMAND LINE

PARTS = ("structure", "levels", "margin", "sweep", "fanout")


def main():
    global FRESH, SIGMAS, WINDOW, VARIANT, NETLIST
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", nargs="*", metavar="PART",
                        help=f"one or more of {', '.join(PARTS)}, or all (the default)")
    parser.add_argument("--corner", action="append", choices=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--widths", default="0.15,0.2,0.25,0.3,0.4,0.5,0.75,1,1.5,2,3,4,6,10,20,40")
    parser.add_argument("--fanout-cap", type=int, default=64)
    parser.add_argument("--fanout-counts", help="tabulate these fan-outs without the search")
    parser.add_argument("--sigmas", type=float, default=SIGMAS, help="mismatch offset in sigma")
    parser.add_argument("--window", type=float, default=WINDOW * 1e9,
                        help="time allowed for a write, in ns")
    parser.add_argument("--fresh", action="store_true", help="run every deck again")
    parser.add_argument("--netlist", type=Path,
                        help="the extracted netlist (build/extracted/xor2_cpl_1.spice) in place of the CDL")
    args = parser.parse_args()
    FRESH = args.fresh
    variant = []
    if args.netlist is not None:
        if not args.netlist.is_file():
            parser.error(f"no netlist {args.netlist}")
        NETLIST = args.netlist.resolve()
        variant.append("extracted")
    if args.sigmas != SIGMAS:
        variant.append(f"sigma{args.sigmas:g}")
    if args.window != WINDOW * 1e9:
        variant.append(f"window{args.window:g}")
    SIGMAS, WINDOW, VARIANT = args.sigmas, args.window * 1e-9, "_".join(variant)
    corners = args.corner or list(CORNERS)
    what = set(args.what or ["all"])
    if what - set(PARTS) - {"all"}:
        parser.error(f"unknown part {', '.join(sorted(what - set(PARTS) - {'all'}))}")
    if "all" in what:
        what = set(PARTS)
    cell = Cell(CDL)
    bench = Bench(cell, jobs=args.jobs)
    ok = True
    report = []

    def say(text=""):
        print(text, flush=True)
        report.append(text)

    if "structure" in what:
        text, good = structure_report(cell)
        ok &= good
        say("## Structure\n")
        say(text)
        say()
    if "levels" in what:
        text, good = levels_report(bench, corners)
        ok &= good
        say("## Levels over all four input vectors\n")
        say(text)
        say()
    if "margin" in what:
        say("## Mismatch offsets\n")
        say(sigma_report(bench))
        say()
        text, good = margin(bench, corners)
        ok &= good
        say(f"## Write margin, restorer {bench.restorer_width():.2f} um\n")
        say(text)
        say()
    if "sweep" in what:
        widths = [float(width) for width in args.widths.split(",")]
        rows = sweep(cell, corners, widths, args.jobs)
        say("## Restorer width sweep\n")
        say(table(("restorer W (um)", "static fight below Vm everywhere", "least static margin (V)",
                   "write flips everywhere", "least transient margin (V)", "worst delay to Vm (ps)",
                   "worst restore to 90 % (ps)"), rows))
        static_limit = restorer_limit(cell, corners, args.jobs)
        flipping = 0.0
        for row in rows:
            if row[3] != "yes":
                break
            flipping = float(row[0])
        chosen = bench.restorer_width()
        say(f"\nlargest restorer with the static fight below Vm at every corner: "
            f"{static_limit:.2f} um ({static_limit / chosen:.1f} times {chosen:.2f} um)")
        say(f"largest restorer of the sweep up to which the transient write flips at every "
            f"corner: {flipping:.2f} um ({flipping / chosen:.0f} times {chosen:.2f} um)\n")
    if "fanout" in what:
        say("## Fan-out of one inv_1 on A and one on A_N\n")
    if "fanout" in what and args.fanout_counts:
        counts = [int(count) for count in args.fanout_counts.split(",")]
        for mode in COPY_MODES:
            say(f"Worst time in ps from the driver input edge to the fought node at Vm, "
                f"copies in the '{mode}' mode:\n")
            say(fanout_table(cell, corners, args.jobs, counts, mode))
            say()
    elif "fanout" in what:
        limits = {mode: fanout_limit(cell, corners, args.jobs, mode, args.fanout_cap)
                  for mode in COPY_MODES}
        for mode, text in COPY_MODES.items():
            limit = limits[mode]
            say(f"- {text}: largest fan-out that flips at every corner "
                f"{limit if limit else 'none'}{' (cap reached)' if limit == args.fanout_cap else ''}")
        worst = min(limit or 0 for limit in limits.values())
        counts = sorted({1, 2, 4, 8, 16, worst, worst + 1} - {0})
        say(f"\nWorst time in ps from the driver input edge to the fought node at Vm, copies "
            f"in the '{min(limits, key=lambda m: limits[m] or 0)}' mode:\n")
        say(fanout_table(cell, corners, args.jobs, counts,
                         min(limits, key=lambda mode: limits[mode] or 0)))
        say()
    RUNS.mkdir(parents=True, exist_ok=True)
    name = "all" if what == set(PARTS) else "_".join(part for part in PARTS if part in what)
    name += f"_{VARIANT}" if VARIANT else ""
    (RUNS / f"report_{name}.md").write_text("\n".join(report) + "\n")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
