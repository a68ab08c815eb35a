import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from trpass.template import KIT

CORNERS = {
    "typ": ("mos_tt", 1.20, 25),
    "slow": ("mos_ss", 1.08, 125),
    "cold": ("mos_ss", 1.08, -40),
    "sf_hot": ("mos_sf", 1.08, 125),
    "sf_cold": ("mos_sf", 1.08, -40),
    "sf_leak": ("mos_sf", 1.20, 25),
}


class SpiceError(RuntimeError):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_file(*parts):
    return pdk_root().joinpath(KIT, *parts)


def spiceinit():
    return kit_file("libs.tech", "ngspice", ".spiceinit")


def stdcell_spice():
    return kit_file("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


def kit_subckt(name):
    """The lines of one subcircuit of the kit's standard-cell netlist, .subckt to .ends."""
    path = stdcell_spice()
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", path.read_text(),
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SpiceError(f"{path}: no subcircuit {name}")
    return match.group(0).splitlines()


def corner_lines(corner):
    section, vdd, temp = CORNERS[corner]
    return [f".lib cornerMOSlv.lib {section}", f".temp {temp}", f".param vdd={vdd}"]


def workers():
    """One run per core that this process may use, so a taskset pin is kept."""
    return len(os.sched_getaffinity(0))


def pool_map(function, items, jobs=None):
    items = list(items)
    with ThreadPoolExecutor(jobs or workers()) as pool:
        return list(pool.map(lambda item: function(*item), items))


def run_deck(folder, deck, files, fresh=False):
    """Write the deck and its includes into folder, run ngspice there and read its figures.

    A folder whose inputs are unchanged and whose log ends with 'done' is read again
    without a run, unless fresh is set.
    """
    folder = Path(folder)
    inputs = {".spiceinit": spiceinit().read_text()}
    inputs.update({name: text if isinstance(text, str) else "\n".join(text) + "\n"
                   for name, text in files.items()})
    if deck not in inputs:
        raise SpiceError(f"{folder}: no deck {deck} among the files")
    log = folder / "ngspice.log"
    if not fresh and log.exists() and log.read_text().rstrip().endswith("done") and all(
            (folder / name).exists() and (folder / name).read_text() == text
            for name, text in inputs.items()):
        return parse_log(log.read_text())
    folder.mkdir(parents=True, exist_ok=True)
    log.unlink(missing_ok=True)
    for name, text in inputs.items():
        (folder / name).write_text(text)
    env = dict(os.environ, PDK_ROOT=str(pdk_root()), PDK=KIT)
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", deck], cwd=folder, env=env,
                                stdin=subprocess.DEVNULL, stdout=out,
                                stderr=subprocess.STDOUT, check=False).returncode
    if status:
        # a log that ends in 'done' would let the next call reuse this failed run
        with open(log, "a") as out:
            out.write(f"\nexit status {status}\n")
    values = parse_log(log.read_text())
    if status:
        raise SpiceError(f"ngspice exited with status {status} in {folder}")
    return values


def parse_log(text):
    """Every 'name = number' line of an ngspice log, names in lower case.

    A measure that failed prints no number and is left out. A garbled figure and any
    error line other than a failed measure raise.
    """
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([\w().#]+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"a garbled figure: {line.strip()}") from None
    if re.search(r"^\s*Error|fatal|aborted", text, re.MULTILINE | re.IGNORECASE):
        errors = [line for line in text.splitlines()
                  if re.search(r"rror|fatal|aborted", line, re.IGNORECASE)
                  and "measure" not in line]
        if errors:
            raise SpiceError("; ".join(errors[:3]))
    return values
