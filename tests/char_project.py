import shutil
from pathlib import Path

from liberty.parser import parse_liberty

CASES = Path(__file__).parent / "cases" / "char"


def project(root, *names):
    """A project folder holding the named test cells as if built and extracted."""
    for name in names:
        source = CASES / name
        (root / "cells" / name).mkdir(parents=True)
        for suffix in ("toml", "cdl"):
            shutil.copy(source / f"{name}.{suffix}", root / "cells" / name)
        for folder, suffix in (("extracted", "spice"), ("lef", "lef")):
            (root / "build" / folder).mkdir(parents=True, exist_ok=True)
            shutil.copy(source / f"{name}.{suffix}", root / "build" / folder)
    return root


def text(value):
    return str(value).strip('"')


def read_cell(path, name):
    return parse_liberty(Path(path).read_text()).get_group("cell", name)
