import math
import re

from trpass.spice import kit_file

SIGMAS = 3.0


def mismatch_lib():
    return kit_file("libs.tech", "ngspice", "models", "sg13g2_moslv_mismatch.lib")


def coefficients(path=None):
    """delvto_mm of sg13g2_lv_nmos and sg13g2_lv_pmos, in V um, keyed 'n' and 'p'."""
    path = path or mismatch_lib()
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


def sigma_vth(kind, w, l, m=1, table=None):
    """delvto = agauss(0, delvto_mm/sqrt(m*l*w*1e12), 1) in sg13g2_moslv_mod_mismatch.lib."""
    table = table or coefficients()
    return table[kind] / math.sqrt(m * w * l)


def weaker(kind, w, l, m=1, sigmas=SIGMAS, table=None):
    """Gate offset that weakens a device by the given sigmas (a lower gate weakens an nMOS)."""
    sign = -1 if kind == "n" else 1
    return sign * sigmas * sigma_vth(kind, w, l, m, table)


def stronger(kind, w, l, m=1, sigmas=SIGMAS, table=None):
    return -weaker(kind, w, l, m, sigmas, table)
