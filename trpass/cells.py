import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from trpass import ROOT

SUPPLIES = ("VDD", "VSS")
NAME = re.compile(r"^[a-z][a-z0-9]*(_[a-z0-9]+)*_[0-9]+$")


class CellError(Exception):
    pass


@dataclass
class Cell:
    name: str
    family: str
    inputs: list
    outputs: list
    function: dict
    legal: str = ""
    notes: dict = field(default_factory=dict)
    fanout: dict = field(default_factory=dict)
    folder: Path = None

    @property
    def ports(self):
        return [*self.inputs, *self.outputs, *SUPPLIES]

    @property
    def rail_pairs(self):
        """(true, complement) input pairs, such as (A, A_N); a single-rail input pairs with None."""
        pins = [pin for pin in self.inputs if not pin.endswith("_N") or pin[:-2] not in self.inputs]
        return [(pin, f"{pin}_N" if f"{pin}_N" in self.inputs else None) for pin in pins]

    @property
    def output_pairs(self):
        pins = [pin for pin in self.outputs if not pin.endswith("_N") or pin[:-2] not in self.outputs]
        return [(pin, f"{pin}_N" if f"{pin}_N" in self.outputs else None) for pin in pins]

    def pin_levels(self, levels):
        """Every input pin's level from the levels of the true pins."""
        found = {}
        for pin, complement in self.rail_pairs:
            found[pin] = levels[pin]
            if complement:
                found[complement] = 1 - levels[pin]
        return found

    @property
    def schematic(self):
        return self.folder / f"{self.name}.cdl"

    @property
    def macro(self):
        return self.folder / f"{self.name}.rb"

    def direction(self, pin):
        if pin in self.inputs:
            return "INPUT"
        if pin in self.outputs:
            return "OUTPUT"
        if pin in SUPPLIES:
            return "INOUT"
        raise CellError(f"{self.name}: no pin {pin}")


def names(root=ROOT):
    folder = Path(root) / "cells"
    return sorted(p.name for p in folder.iterdir() if (p / f"{p.name}.toml").is_file())


def load(name, root=ROOT):
    folder = Path(root) / "cells" / name
    path = folder / f"{name}.toml"
    if not NAME.match(name) or not path.is_file():
        known = ", ".join(names(root)) or "none"
        raise CellError(f"unknown cell '{name}' (cells: {known})")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: {error}") from None

    missing = [key for key in ("name", "family", "inputs", "outputs", "function") if key not in data]
    if missing:
        raise CellError(f"{path}: missing {', '.join(missing)}")
    if data["name"] != name:
        raise CellError(f"{path}: name is '{data['name']}', folder is '{name}'")
    if set(data["function"]) != set(data["outputs"]):
        raise CellError(f"{path}: function must give every output and nothing else")
    pins = [*data["inputs"], *data["outputs"]]
    if len(set(pins)) != len(pins) or set(pins) & set(SUPPLIES):
        raise CellError(f"{path}: pin names repeat or name a supply")

    return Cell(
        name=name,
        family=data["family"],
        inputs=list(data["inputs"]),
        outputs=list(data["outputs"]),
        function=dict(data["function"]),
        legal=data.get("legal", ""),
        notes=dict(data.get("notes", {})),
        fanout=dict(data.get("fanout", {})),
        folder=folder,
    )
