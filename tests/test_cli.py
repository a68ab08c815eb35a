import os
import shutil
import stat
from pathlib import Path

import pytest
from click.testing import CliRunner

from trpass import ROOT
from trpass.cli import main

CASES = Path(__file__).parent / "cases" / "cli"


@pytest.fixture
def project(tmp_path):
    for folder in ("layout", "tech"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "signoff").mkdir()
    for case in CASES.iterdir():
        shutil.copytree(case, tmp_path / "cells" / case.name)
    return tmp_path


def listing(folder):
    return sorted((str(p.relative_to(folder)), p.stat().st_mtime_ns) for p in folder.rglob("*"))


def run(project, *arguments, env=None):
    return CliRunner().invoke(main, ["--root", str(project), *arguments], env=env)


def fake_signoff(folder, status):
    path = folder / "signoff"
    path.write_text(f'#!/bin/sh\necho "signoff $*"\necho "SIGNOFF FAKE"\nexit {status}\n')
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def test_unknown_cell_fails(project):
    result = run(project, "layout", "nosuch_1")
    assert result.exit_code != 0
    assert "unknown cell 'nosuch_1'" in result.output


def test_macro_that_raises_fails(project):
    before = listing(project / "cells")
    result = run(project, "layout", "raises_1")
    assert result.exit_code != 0
    assert "layout macro failed" in result.output
    assert "leaves the band" in result.output
    assert not (project / "build" / "gds" / "raises_1.gds").exists()
    assert listing(project / "cells") == before


def test_missing_klayout_fails(project, tmp_path_factory):
    empty = tmp_path_factory.mktemp("bin")
    result = run(project, "layout", "inv_case_1", env={"PATH": str(empty)})
    assert result.exit_code != 0
    assert "klayout is not on PATH" in result.output


def test_missing_kit_fails(project, tmp_path_factory):
    result = run(project, "layout", "inv_case_1", env={"PDK_ROOT": str(tmp_path_factory.mktemp("nokit"))})
    assert result.exit_code != 0
    assert "no ihp-sg13g2 kit" in result.output


def test_layout_writes_only_build(project):
    before = listing(project / "cells")
    result = run(project, "layout", "inv_case_1")
    assert result.exit_code == 0, result.output
    assert (project / "build" / "gds" / "inv_case_1.gds").is_file()
    assert (project / "build" / "lef" / "inv_case_1.lef").is_file()
    assert listing(project / "cells") == before


@pytest.mark.parametrize("status", [0, 1, 2])
def test_check_passes_signoff_through(project, tmp_path_factory, capfd, status):
    path = fake_signoff(tmp_path_factory.mktemp("bin"), status)
    result = run(project, "check", "inv_case_1", "--drc", "--lvs", env={"PATH": path})
    assert result.exit_code == status
    assert capfd.readouterr().out == "signoff run signoff/trpass.toml --only drc,lvs\nSIGNOFF FAKE\n"


def test_check_needs_a_check(project):
    result = run(project, "check", "inv_case_1")
    assert result.exit_code != 0
    assert "--drc" in result.output


def test_extract_runs_signoff_extract(project, tmp_path_factory, capfd):
    path = fake_signoff(tmp_path_factory.mktemp("bin"), 0)
    result = run(project, "extract", "inv_case_1", "--pex", "magic", env={"PATH": path})
    assert result.exit_code == 0
    assert capfd.readouterr().out.startswith("signoff extract signoff/trpass.toml inv_case_1\n")


def test_missing_signoff_fails(project, tmp_path_factory):
    empty = tmp_path_factory.mktemp("bin")
    result = run(project, "check", "inv_case_1", "--drc", env={"PATH": str(empty)})
    assert result.exit_code != 0
    assert "signoff is not on PATH" in result.output
