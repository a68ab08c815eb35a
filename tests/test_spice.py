import os
import threading
from pathlib import Path

import pytest

from trpass import spice
from trpass.template import KIT

CASES = Path(__file__).parent / "cases" / "write_margin"


# CORNERS

def test_corner_table():
    assert spice.CORNERS["slow"] == ("mos_ss", 1.08, 125)
    assert spice.CORNERS["cold"] == ("mos_ss", 1.08, -40)
    assert spice.CORNERS["sf_hot"] == ("mos_sf", 1.08, 125)
    assert spice.CORNERS["sf_cold"] == ("mos_sf", 1.08, -40)


def test_corner_lines():
    assert spice.corner_lines("slow") == [".lib cornerMOSlv.lib mos_ss", ".temp 125",
                                          ".param vdd=1.08"]
    assert spice.corner_lines("sf_cold") == [".lib cornerMOSlv.lib mos_sf", ".temp -40",
                                             ".param vdd=1.08"]
    with pytest.raises(KeyError):
        spice.corner_lines("nocorner")


def test_kit_files_follow_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert spice.spiceinit() == tmp_path / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    assert spice.stdcell_spice().name == "sg13g2_stdcell.spice"


# WORKERS

@pytest.mark.parametrize("cores", [{5}, {0, 1, 2, 3}])
def test_workers_follow_affinity(monkeypatch, cores):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: cores)
    assert spice.workers() == len(cores)


def test_pool_map_keeps_order():
    assert spice.pool_map(lambda a, b: a * b, [(1, 2), (3, 4), (5, 6)], jobs=2) == [2, 12, 30]


def test_pool_map_default_is_workers(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {3})
    threads = set()

    def record(value):
        threads.add(threading.get_ident())
        return value

    assert spice.pool_map(record, [(index,) for index in range(20)]) == list(range(20))
    assert len(threads) == 1


def test_pool_map_raises_from_worker():
    def fail(value):
        if value == 2:
            raise spice.SpiceError("run 2")
        return value

    with pytest.raises(spice.SpiceError, match="run 2"):
        spice.pool_map(fail, [(1,), (2,), (3,)], jobs=2)


# LOG PARSING

def test_parse_log_reads_measures():
    values = spice.parse_log((CASES / "write_ok.txt").read_text())
    assert values == {"vpeak": 1.554975e-06, "tdrv": 1.05e-09, "tpin": 1.10838e-09,
                      "tflip": 1.17116e-09, "trestore": 1.44268e-09, "v_x": 1.08,
                      "v_x_n": 6.728639e-07, "t_x": 1.24521e-09, "t_x_n": 1.34921e-09}


def test_parse_log_reads_print_lines():
    assert spice.parse_log("v(fought) = 1.000925e-01\nx1.n_x = 1.080000e+00\n") == {
        "v(fought)": 0.1000925, "x1.n_x": 1.08}


# Each write_NAME_failed.txt is write_ok.txt with the line of NAME replaced by the
# two lines ngspice 45 prints for a measure that failed.
@pytest.mark.parametrize("name", ["tdrv", "tpin", "tflip", "trestore", "v_x", "t_x", "t_x_n"])
def test_failed_measure_is_left_out(name):
    values = spice.parse_log((CASES / f"write_{name}_failed.txt").read_text())
    expect = spice.parse_log((CASES / "write_ok.txt").read_text())
    del expect[name]
    assert values == expect


@pytest.mark.parametrize("line", ["tflip               =  failed",
                                  "tflip               =",
                                  "tflip               =  1.17116e-09x"])
def test_unreadable_value_is_missing(line):
    text = (CASES / "write_ok.txt").read_text().replace("tflip               =   1.17116e-09",
                                                        line)
    assert "tflip" not in spice.parse_log(text)


@pytest.mark.parametrize("value", ["1.17116e-09.3", "1.17116e"])
def test_garbled_value_fails(value):
    text = (CASES / "write_ok.txt").read_text().replace("1.17116e-09", value)
    with pytest.raises(spice.SpiceError, match="a garbled figure: tflip"):
        spice.parse_log(text)


# write_aborted.txt is composed from the messages ngspice prints for a timestep
# failure. None of the bench decks could be made to fail this way here.
def test_parse_log_raises_on_aborted_run():
    with pytest.raises(spice.SpiceError, match="aborted"):
        spice.parse_log((CASES / "write_aborted.txt").read_text())


def test_parse_log_raises_on_error_line():
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.parse_log("Error: unknown subckt: x1 a b nosub\nv(a) = 1.0\n")


# RUNS WITH NGSPICE

def test_ngspice_missing_include_fails(tmp_path):
    deck = (CASES / "missing_include.sp").read_text()
    with pytest.raises(spice.SpiceError, match="nofile.spice"):
        spice.run_deck(tmp_path / "run", "missing_include.sp", {"missing_include.sp": deck})


def test_ngspice_failed_measure_is_missing(tmp_path):
    deck = (CASES / "measure_fail.sp").read_text()
    values = spice.run_deck(tmp_path / "run", "measure_fail.sp", {"measure_fail.sp": deck})
    log = (tmp_path / "run" / "ngspice.log").read_text()
    assert "tbad" in log and "failed" in log
    assert "tgood" in values and "tbad" not in values


# RUN FOLDERS

@pytest.fixture
def fake_ngspice(monkeypatch, tmp_path):
    """An ngspice on PATH that counts its runs, notes its kit and prints one figure."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text('#!/bin/sh\necho "$PDK $1" >> "$COUNT_FILE"\n'
                      'echo "${EXTRA_LINE:-}"\necho "vm = 0.5"\n'
                      'echo "ngspice-45 done"\nexit "${EXIT_STATUS:-0}"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("COUNT_FILE", str(tmp_path / "count"))
    monkeypatch.setenv("PDK", "nokit")
    return tmp_path / "count"


def count(path):
    return len(path.read_text().splitlines()) if path.exists() else 0


def deck_files(corner="slow"):
    return {"vm.sp": "vm deck\n.end\n", "corner.spice": spice.corner_lines(corner)}


def test_run_deck_writes_folder(tmp_path, fake_ngspice):
    folder = tmp_path / "vm"
    assert spice.run_deck(folder, "vm.sp", deck_files()) == {"vm": 0.5}
    assert (folder / "vm.sp").read_text() == "vm deck\n.end\n"
    assert (folder / "corner.spice").read_text() == "\n".join(spice.corner_lines("slow")) + "\n"
    assert (folder / ".spiceinit").read_text() == spice.spiceinit().read_text()
    assert fake_ngspice.read_text() == f"{KIT} vm.sp\n"


def test_run_deck_reuses_unchanged_folder(tmp_path, fake_ngspice):
    folder = tmp_path / "vm"
    assert spice.run_deck(folder, "vm.sp", deck_files()) == {"vm": 0.5}
    assert spice.run_deck(folder, "vm.sp", deck_files()) == {"vm": 0.5}
    assert count(fake_ngspice) == 1


def test_run_deck_reruns_changed_input(tmp_path, fake_ngspice):
    folder = tmp_path / "vm"
    spice.run_deck(folder, "vm.sp", deck_files())
    spice.run_deck(folder, "vm.sp", deck_files("cold"))
    assert count(fake_ngspice) == 2
    assert "mos_ss" in (folder / "corner.spice").read_text()
    assert ".temp -40" in (folder / "corner.spice").read_text()


def test_run_deck_reruns_unfinished_log(tmp_path, fake_ngspice):
    folder = tmp_path / "vm"
    spice.run_deck(folder, "vm.sp", deck_files())
    (folder / "ngspice.log").write_text("vm = 0.5\n")
    spice.run_deck(folder, "vm.sp", deck_files())
    assert count(fake_ngspice) == 2


def test_run_deck_reruns_when_fresh(tmp_path, fake_ngspice):
    folder = tmp_path / "vm"
    spice.run_deck(folder, "vm.sp", deck_files())
    spice.run_deck(folder, "vm.sp", deck_files(), fresh=True)
    assert count(fake_ngspice) == 2


def test_run_deck_without_deck_fails(tmp_path, fake_ngspice):
    with pytest.raises(spice.SpiceError, match="no deck vm.sp"):
        spice.run_deck(tmp_path / "vm", "vm.sp", {"corner.spice": []})
    assert count(fake_ngspice) == 0


def test_run_deck_without_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        spice.run_deck(tmp_path / "vm", "vm.sp", deck_files())


def test_run_deck_fails_on_exit_status(monkeypatch, tmp_path, fake_ngspice):
    monkeypatch.setenv("EXIT_STATUS", "139")
    with pytest.raises(spice.SpiceError, match="status 139"):
        spice.run_deck(tmp_path / "vm", "vm.sp", deck_files())


# The fake ngspice prints 'done' before it exits non-zero, as a crash at exit would.
def test_run_deck_failed_run_is_not_reused(monkeypatch, tmp_path, fake_ngspice):
    monkeypatch.setenv("EXIT_STATUS", "139")
    for runs in (1, 2):
        with pytest.raises(spice.SpiceError, match="status 139"):
            spice.run_deck(tmp_path / "vm", "vm.sp", deck_files())
        assert count(fake_ngspice) == runs
        log = (tmp_path / "vm" / "ngspice.log").read_text()
        assert log.endswith("ngspice-45 done\n\nexit status 139\n")
    monkeypatch.delenv("EXIT_STATUS")
    assert spice.run_deck(tmp_path / "vm", "vm.sp", deck_files()) == {"vm": 0.5}
    assert count(fake_ngspice) == 3


def test_run_deck_fails_on_error_in_log(monkeypatch, tmp_path, fake_ngspice):
    monkeypatch.setenv("EXTRA_LINE", "Error: unknown subckt: x1 a b nosub")
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        spice.run_deck(tmp_path / "vm", "vm.sp", deck_files())


def test_kit_subcircuit():
    lines = spice.kit_subckt("sg13g2_inv_1")
    assert lines[0].split()[:2] == [".subckt", "sg13g2_inv_1"]
    assert lines[-1].lower().startswith(".ends")
    with pytest.raises(spice.SpiceError, match="no subcircuit nokit_inv_1"):
        spice.kit_subckt("nokit_inv_1")
