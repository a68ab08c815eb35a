import os
import shutil
import subprocess
import sys
from pathlib import Path

import click

from trpass import ROOT, cells
from trpass.template import KIT, path as template_path

CONFIG = "signoff/trpass.toml"


class Failure(click.ClickException):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise Failure(f"{name} is not on PATH")
    return path


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise Failure("PDK_ROOT is not set")
    if not (Path(root) / KIT).is_dir():
        raise Failure(f"no {KIT} kit under PDK_ROOT={root}")
    return Path(root)


def load_cell(root, name):
    try:
        return cells.load(name, root=root)
    except cells.CellError as error:
        raise Failure(str(error)) from None


def build_dir(root, kind):
    folder = Path(root) / "build" / kind
    folder.mkdir(parents=True, exist_ok=True)
    return folder


@click.group()
@click.option("--root", type=click.Path(file_okay=False, path_type=Path), default=ROOT,
              show_default=True, help="project folder")
@click.pass_context
def main(context, root):
    """Build, characterise and check the trpass cells."""
    context.obj = root.resolve()


# LAYOUT
def run_macro(root, cell):
    klayout = tool("klayout")
    if not cell.macro.is_file():
        raise Failure(f"{cell.name}: no layout macro {cell.macro}")
    gds = build_dir(root, "gds") / f"{cell.name}.gds"
    partial = gds.with_suffix(".gds.part")
    partial.unlink(missing_ok=True)

    env = dict(os.environ, KLAYOUT_PATH=str(pdk_root() / KIT / "libs.tech" / "klayout"))
    command = [klayout, "-zz", "-rd", f"root={root}", "-rd", f"out={partial}", "-r", str(cell.macro)]
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    if result.returncode != 0 or not partial.is_file():
        partial.unlink(missing_ok=True)
        detail = (result.stderr or result.stdout).strip().splitlines()[-8:]
        raise Failure(f"{cell.name}: the layout macro failed (klayout exit {result.returncode})\n"
                      + "\n".join(detail))
    partial.replace(gds)
    return gds


def write_lef(root, cell, gds):
    from trpass import lef

    out = build_dir(root, "lef") / f"{cell.name}.lef"
    try:
        return lef.write_lef(gds, cell, out, template=template_path(root))
    except lef.LefError as error:
        raise Failure(f"{cell.name}: {error}") from None


@main.command()
@click.argument("cell_names", metavar="CELL", nargs=-1, required=True)
@click.pass_obj
def layout(root, cell_names):
    """Run each cell's macro and write its GDS and LEF under build/."""
    for name in cell_names:
        cell = load_cell(root, name)
        gds = run_macro(root, cell)
        out = write_lef(root, cell, gds)
        click.echo(f"{cell.name}: {gds.relative_to(root)} {out.relative_to(root)}")


@main.command()
@click.argument("cell_names", metavar="CELL", nargs=-1, required=True)
@click.pass_obj
def lef(root, cell_names):
    """Write the LEF of each cell from its GDS under build/gds."""
    for name in cell_names:
        cell = load_cell(root, name)
        gds = root / "build" / "gds" / f"{cell.name}.gds"
        out = write_lef(root, cell, gds)
        click.echo(f"{cell.name}: {out.relative_to(root)}")


# SIGN-OFF
def signoff(root, arguments):
    command = [tool("signoff"), *arguments]
    result = subprocess.run(command, cwd=root)
    sys.exit(result.returncode)


@main.command()
@click.argument("name", metavar="CELL")
@click.option("--drc", is_flag=True, help="the kit's DRC deck")
@click.option("--lvs", is_flag=True, help="layout against schematic")
@click.pass_obj
def check(root, name, drc, lvs):
    """Run signoff's drc and lvs checks; its output and exit status pass through."""
    load_cell(root, name)
    checks = [flag for flag, wanted in (("drc", drc), ("lvs", lvs)) if wanted]
    if not checks:
        raise Failure("give --drc, --lvs or both")
    signoff(root, ["run", CONFIG, "--only", ",".join(checks)])


@main.command()
@click.argument("name", metavar="CELL")
@click.option("--pex", type=click.Choice(["magic"]), default="magic", show_default=True,
              help="extractor")
@click.pass_obj
def extract(root, name, pex):
    """Extract a cell with signoff into build/extracted/CELL.spice."""
    load_cell(root, name)
    signoff(root, ["extract", CONFIG, name])


# CHARACTERISATION
@main.command()
@click.argument("cell_names", metavar="CELL", nargs=-1, required=True)
@click.option("--corner", "corners", multiple=True, required=True, help="typ, slow, ...; repeat for more")
@click.option("--jobs", type=int, help="ngspice runs at once (default: one per core of this process)")
@click.option("--fresh", is_flag=True, help="run every deck again")
@click.option("--kit", default=KIT, show_default=True, help="process kit under PDK_ROOT")
@click.pass_obj
def char(root, cell_names, corners, jobs, fresh, kit):
    """Characterise extracted cells and write the corner libraries under build/lib."""
    from trpass.char.flow import characterise
    from trpass.char.runner import CharError

    try:
        written = characterise(cell_names, corners, root, jobs=jobs, fresh=fresh, kit=kit, say=click.echo)
    except CharError as error:
        raise Failure(str(error)) from None
    for path in written:
        click.echo(f"wrote {path.relative_to(root)}")


# VIEWS
def source(root, path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(root))
    except ValueError:
        return str(path)


@main.command()
@click.argument("cell_names", metavar="CELL", nargs=-1, required=True)
@click.option("--lib", "library_path", type=click.Path(dir_okay=False, path_type=Path), default=None,
              help="Liberty file  [default: build/lib/trpass_typ_1p20V_25C.lib]")
@click.pass_obj
def verilog(root, cell_names, library_path):
    """Write the Verilog model of each cell from the typical Liberty into build/verilog."""
    from trpass import verilog as models

    library_path = library_path or root / "build" / "lib" / models.TYP
    try:
        library = models.Library(library_path)
    except models.LibertyError as error:
        raise Failure(str(error)) from None
    for name in cell_names:
        cell = load_cell(root, name)
        out = build_dir(root, "verilog") / f"{cell.name}.v"
        try:
            models.write_model(cell, library, out, source(root, library_path))
        except models.LibertyError as error:
            raise Failure(str(error)) from None
        click.echo(f"{cell.name}: {out.relative_to(root)}")


@main.command()
@click.argument("cell_names", metavar="CELL", nargs=-1, required=True)
@click.option("--lib-dir", type=click.Path(file_okay=False, path_type=Path), default=None,
              help="folder of the corner libraries  [default: build/lib]")
@click.option("--context", type=click.Path(dir_okay=False, path_type=Path), default=None,
              help="the context bench's report  [default: reports/context.md]")
@click.pass_obj
def datasheet(root, cell_names, lib_dir, context):
    """Write the one-page datasheet of each cell into doc/datasheets."""
    from trpass import datasheet as sheets
    from trpass import template
    from trpass import verilog as models

    lib_dir = lib_dir or root / "build" / "lib"
    lyp = pdk_root() / KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    try:
        libraries = {"typ": models.Library(lib_dir / models.TYP), "slow": models.Library(lib_dir / models.SLOW)}
    except models.LibertyError as error:
        raise Failure(str(error)) from None
    try:
        site_width = float(template.load(root)["site"]["width"])
    except (template.TemplateError, KeyError, TypeError, ValueError) as error:
        raise Failure(f"{template_path(root)}: no site width ({error})") from None

    for name in cell_names:
        cell = load_cell(root, name)
        files = {"lef": root / "lef" / f"{cell.name}.lef", "gds": root / "build" / "gds" / f"{cell.name}.gds",
                 "cdl": cell.schematic, "context": context or root / "reports" / "context.md"}
        labels = {key: source(root, path) for key, path in files.items()}
        labels.update({corner: source(root, library.path) for corner, library in libraries.items()})
        try:
            out, picture = sheets.write(cell, libraries, files, labels, site_width, lyp,
                                        root / "doc" / "datasheets")
        except (sheets.DatasheetError, models.LibertyError) as error:
            raise Failure(str(error)) from None
        click.echo(f"{cell.name}: {out.relative_to(root)} {picture.relative_to(root)}")
