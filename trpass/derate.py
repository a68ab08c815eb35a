import re
from pathlib import Path

LINE = re.compile(r"^set_timing_derate -late -cell_delay (\d+\.\d\d) \[get_lib_cells (\w+)/(\w+)\]$")


class DerateError(RuntimeError):
    pass


def library_name(liberty):
    match = re.search(r"^\s*library\s*\(\s*(\w+)\s*\)", Path(liberty).read_text(), re.MULTILINE)
    if not match:
        raise DerateError(f"{liberty}: no library name")
    return match.group(1)


def path(folder, library):
    """lib/trpass_derate_CORNER.sdc beside the library trpass_CORNER."""
    return Path(folder) / (library.replace("trpass_", "trpass_derate_", 1) + ".sdc")


def factors(file, library):
    """{cell: late cell derate} of a derate file; a garbled line, another library or a cell
    named twice fails."""
    file = Path(file)
    if not file.is_file():
        raise DerateError(f"no derate file {file}")
    lines = file.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise DerateError(f"{file}: the first line is not a comment")
    found = {}
    for line in lines[1:]:
        match = LINE.match(line)
        if not match:
            raise DerateError(f"{file}: an unexpected line: {line}")
        factor, named, cell = match.groups()
        if named != library:
            raise DerateError(f"{file}: derates library {named}, not {library}")
        if cell in found:
            raise DerateError(f"{file}: {cell} is derated twice")
        found[cell] = float(factor)
    return found


def factor(file, library, cell):
    """The factor that a derate file gives a cell, 1.0 where it names none."""
    return factors(file, library).get(cell, 1.0)
