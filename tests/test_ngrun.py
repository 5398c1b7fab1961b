"""benches/ngrun.py: reading ngspice logs and tables, and the corner from the environment.

The logs and tables are in tests/cases/; each opens with '#' lines that say what it stands for, which
are taken off before the text is read.
"""

from pathlib import Path

import numpy as np
import pytest

import ngrun
from ngrun import RunError

CASES = Path(__file__).resolve().parent / "cases"


def body(name):
    """A case file's text without its opening '#' comment lines."""
    lines = (CASES / name).read_text().split("\n")
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    return "\n".join(lines)


def table(name, tmp_path):
    """A case table written without its comment, as ngspice would have written it."""
    path = tmp_path / name
    path.write_text(body(name))
    return path


# check_log

@pytest.mark.parametrize("name", ["log_clean.log", "log_clean_uic.log"])
def test_clean_log_passes(name):
    ngrun.check_log(body(name), name)


@pytest.mark.parametrize("name, says", [
    ("log_timestep.log", "Timestep too small"),
    ("log_aborted.log", "simulation(s) aborted"),
    ("log_error.log", "Error: circuit not parsed"),
    ("log_no_tran.log", "no transient analysis ran"),
])
def test_bad_log_raises_and_says_why(name, says):
    with pytest.raises(RunError) as error:
        ngrun.check_log(body(name), name)
    assert says in str(error.value) and name in str(error.value)


# read_table

def test_good_table_reads_exactly(tmp_path):
    data = ngrun.read_table(table("table_good.txt", tmp_path), ["vctrl", "ck"])
    assert list(data) == ["time", "vctrl", "ck"]
    assert np.array_equal(data["time"], [0.0, 1e-12, 2.5e-12])
    assert np.array_equal(data["vctrl"], [0.346, 0.3459999999999, 0.3459999999871])
    assert np.array_equal(data["ck"], [0.0, 1.25e-3, -2.78532752418e-10])


def test_missing_table_raises(tmp_path):
    with pytest.raises(RunError, match="was not written"):
        ngrun.read_table(tmp_path / "ring.txt", ["vctrl", "ck"])


@pytest.mark.parametrize("name, names, says", [
    ("table_empty.txt", ["vctrl", "ck"], "no data"),
    ("table_garbled.txt", ["vctrl", "ck"], "not numbers"),
    ("table_ragged.txt", ["vctrl", "ck"], "not numbers|ragged"),
    ("table_rows_short.txt", ["vctrl", "ck"], "ragged"),
    ("table_good.txt", ["vctrl", "ck", "clkout"], "columns"),     # a vector asked for that was not written
    ("table_good.txt", ["vctrl"], "columns"),                     # a column more than asked for
])
def test_bad_table_raises(name, names, says, tmp_path):
    with pytest.raises(RunError, match=says):
        ngrun.read_table(table(name, tmp_path), names)


# Corner

def signoff_env(tmp_path):
    (tmp_path / "header.spice").write_text("* corner header\n")
    (tmp_path / "cells.spice").write_text("* leaf cells\n")
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.665", "SIGNOFF_TEMP": "125", "SIGNOFF_CORNER": "ss",
            "SIGNOFF_KR": "1.2", "SIGNOFF_KC": "1.2", "SIGNOFF_CW": "0.15e-15", "SIGNOFF_CSPINE": "50e-15"}


def test_corner_reads_the_environment(tmp_path):
    corner = ngrun.Corner(signoff_env(tmp_path))
    assert (corner.name, corner.vdd, corner.temp, corner.folder) == ("ss", 0.665, 125.0, tmp_path)
    assert corner.params == {"kr": 1.2, "kc": 1.2, "cw": 0.15e-15, "cspine": 50e-15}
    assert corner.includes("vco.spice").split("\n")[:2] == [f'.include "{tmp_path / "header.spice"}"',
                                                            f'.include "{tmp_path / "cells.spice"}"']


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                  "SIGNOFF_TEMP", "SIGNOFF_CORNER", "SIGNOFF_KR", "SIGNOFF_KC",
                                  "SIGNOFF_CW", "SIGNOFF_CSPINE"])
def test_corner_without_a_signoff_variable_raises(name, tmp_path):
    env = signoff_env(tmp_path)
    del env[name]
    with pytest.raises(RunError, match="(?i)" + name.removeprefix("SIGNOFF_")):
        ngrun.Corner(env)


def test_corner_with_a_missing_netlist_raises(tmp_path):
    env = signoff_env(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(RunError, match="cells.spice"):
        ngrun.Corner(env)


def test_corner_outside_signoff_raises(monkeypatch):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RunError, match="not started by signoff"):
        ngrun.Corner()


# print_figure

def test_print_figure(capsys):
    ngrun.print_figure("lock_phase_ps", 37.0)
    ngrun.print_figure("count_err", 0)
    assert capsys.readouterr().out == "lock_phase_ps = 37\ncount_err = 0\n"


@pytest.mark.parametrize("value", [None, float("nan"), float("inf")])
def test_print_figure_without_a_value_raises(value):
    with pytest.raises(RunError):
        ngrun.print_figure("lock_phase_ps", value)


def test_tran_tail_saves_and_writes_the_same_vectors():
    lines = ngrun.tran_tail(12.5e-9, 3e-12, "bands", ["vctrl", "ck"])
    assert lines[0] == ".tran 1p 1.250000e-08 0 3e-12"
    assert "save v(vctrl) v(ck)" in lines and "wrdata bands.txt v(vctrl) v(ck)" in lines
    assert lines.index("run") < lines.index("wrdata bands.txt v(vctrl) v(ck)") and lines[-2:] == [".endc", ".end"]
