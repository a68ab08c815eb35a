import hashlib
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from trpass import spice
from trpass.template import KIT

MODELS = "cornerMOSlv.lib"
VERSION = "45"
MARK = "trpass"
OPTIONS = ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
ERROR = re.compile(r"^\s*(error|fatal)|\berror:|aborted|out of interval|no such variable|could not find",
                   re.IGNORECASE)


class CharError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float

    @property
    def library(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"{self.temp:g}".replace("-", "m")
        return f"trpass_{self.name}_{volts}V_{temp}C"

    def lines(self):
        return [f".lib {MODELS} {self.section}", f".temp {self.temp:g}"]


def corner(name):
    if name not in spice.CORNERS:
        raise CharError(f"unknown corner '{name}' (corners: {', '.join(spice.CORNERS)})")
    section, vdd, temp = spice.CORNERS[name]
    return Corner(name, section, vdd, temp)


class Setup:
    """The kit files that every deck needs, looked up once and refused when absent."""

    def __init__(self, kit=KIT, pdk_root=None):
        if kit != KIT:
            raise CharError(f"the cells are characterised with {KIT}, not with the kit '{kit}'")
        self.kit = kit
        self.pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
        folder = self.pdk_root / kit
        if not folder.is_dir():
            raise CharError(f"no kit {kit} under {self.pdk_root}")
        self.spiceinit = folder / "libs.tech" / "ngspice" / ".spiceinit"
        if not self.spiceinit.is_file():
            raise CharError(f"no .spiceinit at {self.spiceinit}")
        self.models = folder / "libs.tech" / "ngspice" / "models" / MODELS
        if not self.models.is_file():
            raise CharError(f"no model file {self.models}")
        self.version = ngspice_version()
        # a run folder is read again only for the same kit and the same ngspice
        self.identity = "\n".join([str(self.models), hashlib.sha256(self.models.read_bytes()).hexdigest(),
                                   self.version]) + "\n"

    def environment(self):
        return dict(os.environ, PDK_ROOT=str(self.pdk_root), PDK=self.kit)


def ngspice_version():
    if shutil.which("ngspice") is None:
        raise CharError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-v"], stdin=subprocess.DEVNULL, capture_output=True, text=True)
    found = re.search(r"ngspice-(\d+)", result.stdout + result.stderr)
    if not found or found.group(1) != VERSION:
        banner = (result.stdout + result.stderr).strip().splitlines()
        raise CharError(f"the characteriser needs ngspice-{VERSION}, and ngspice -v says "
                        f"{' '.join(banner[:2]) or 'nothing'}")
    return found.group(0)


@dataclass
class Result:
    values: dict
    seconds: float


def run(setup, folder, deck, netlist, fresh=False):
    """Run one deck in its own folder, beside a copy of the kit's .spiceinit and of the netlist.

    A folder whose inputs are unchanged and whose log is complete is read again without a run.
    """
    folder = Path(folder)
    inputs = {".spiceinit": setup.spiceinit.read_text(), "cell.spice": Path(netlist).read_text(),
              "deck.sp": deck, "kit": setup.identity}
    log = folder / "ngspice.log"
    times = folder / "seconds"
    if not fresh and log.is_file() and times.is_file() and all(
            (folder / name).is_file() and (folder / name).read_text() == text
            for name, text in inputs.items()):
        try:
            return Result(parse(log.read_text(), folder), float(times.read_text()))
        except (CharError, ValueError):
            pass
    folder.mkdir(parents=True, exist_ok=True)
    log.unlink(missing_ok=True)
    times.unlink(missing_ok=True)
    for name, text in inputs.items():
        (folder / name).write_text(text)
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=setup.environment(),
                                   stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    if process.returncode:
        raise CharError(f"ngspice exited with status {process.returncode} in {folder}")
    values = parse(log.read_text(), folder)
    times.write_text(f"{seconds:.3f}\n")
    return Result(values, seconds)


def parse(text, where="ngspice"):
    """The 'trpass NAME VALUE' lines of a log. Any error line or garbled figure line raises."""
    values = {}
    done = False
    for number, line in enumerate(text.splitlines(), 1):
        if ERROR.search(line):
            raise CharError(f"{where}: line {number}: {line.strip()}")
        if not line.startswith(MARK + " "):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise CharError(f"{where}: line {number} cannot be read: {line.strip()}")
        try:
            value = float(fields[2])
        except ValueError:
            raise CharError(f"{where}: line {number} cannot be read: {line.strip()}") from None
        if not math.isfinite(value):
            raise CharError(f"{where}: line {number} holds no finite figure: {line.strip()}")
        if fields[1] == "done":
            done = True
            continue
        if fields[1] in values:
            raise CharError(f"{where}: line {number} repeats {fields[1]}")
        values[fields[1]] = value
    if not done:
        raise CharError(f"{where}: the log ends before the deck's last line")
    return values


def take(values, key, where):
    if key not in values:
        raise CharError(f"{where}: no figure {key}; a measure failed or was never run")
    return values[key]
