"""doc/margins.py: the margin of a figure to its row, the worst of a corner's points, the table."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import margins  # noqa: E402

CASE = ROOT / "tests" / "cases" / "margins_values.csv"
LIMITS = {"corner": [{"name": "tt", "temp": 25}, {"name": "ss", "temp": 125}, {"name": "ff", "temp": -40}],
          "spec": [
    {"name": "range_high", "min": 6.0, "unit": "GHz"}, {"name": "range_high_w2", "min": 6.0, "unit": "GHz"},
    {"name": "static_phase", "max": 20, "unit": "ps"}, {"name": "static_phase_w2", "max": 20, "unit": "ps"},
    {"name": "bw_low", "min": 6, "unit": "MHz"}, {"name": "bw_low_w2", "min": 6, "unit": "MHz"},
    {"name": "lock_typical", "max": 30}]}


def test_margin_sign_of_min_and_max_rows():
    assert margins.margin(6.5, {"name": "a", "min": 6.0}) == pytest.approx(0.5)
    assert margins.margin(12, {"name": "b", "max": 20}) == pytest.approx(8)
    assert margins.margin(25, {"name": "b", "max": 20}) == pytest.approx(-5)
    assert margins.margin(13, {"name": "c", "min": 6, "max": 14}) == pytest.approx(1)
    with pytest.raises(ValueError):
        margins.margin(1, {"name": "d"})


def test_worst_in_both_orders():
    row_min, row_max = {"name": "a", "min": 6.0}, {"name": "b", "max": 20}
    assert margins.worst([7.5, 6.5], row_min) == 6.5
    assert margins.plain_beside([(7.5, -40.0), (6.5, 125.0)], set(), row_min) == (6.5, True)
    assert margins.plain_beside([(6.5, 125.0), (7.5, -40.0)], set(), row_min) == (6.5, True)
    assert margins.plain_beside([(6.5, 125.0), (7.5, -40.0)], {-40.0}, row_min) == (7.5, False)
    assert margins.worst([6.5, 7.5], row_min) == 6.5
    assert margins.worst([12, 15], row_max) == 15
    assert margins.worst([15, 12], row_max) == 15


def test_table_from_known_values():
    lines = margins.table(margins.read_values(CASE), LIMITS)
    by = {(c[1].strip(), c[2].strip()): [x.strip() for x in c] for c in (line.split("|") for line in lines[2:])}
    tt = by[("range_high", "tt")]
    assert tt[4] == "6.5 GHz *" and tt[5] == "+0.5" and tt[6] == "6.25 GHz" and tt[7] == "+0.25" and tt[8] == "-0.25"
    # ss doubled wires at 125 C beside the plain run at 125 C (7.0), ff's at -40 C beside -40 C's (14.0)
    hs, hf = by[("range_high", "ss")], by[("range_high", "ff")]
    assert hs[4] == "7 GHz" and hs[8] == "-0.25" and hf[4] == "14 GHz" and hf[8] == "-0.5"
    ss = by[("static_phase", "ss")]
    assert ss[5] == "+8" and ss[7] == "+5" and ss[8] == "-3"
    ff = by[("bw_low", "ff")]
    assert ff[5] == "+1" and ff[6] == "no figure" and ff[8] == ""
    assert ("lock_typical", "tt") not in by          # no _w2 partner: not in the table


def test_missing_and_garbled_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        margins.read_values(tmp_path / "none.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value\nrange_high,tt temp=25,fast\n")
    with pytest.raises(ValueError):
        margins.read_values(bad)
    bad.write_text("row,where,value\nrange_high,nokit temp=25,6.0\n")
    with pytest.raises(ValueError):
        margins.read_values(bad)
    bad.write_text("name,value\nrange_high,6.0\n")
    with pytest.raises(ValueError):
        margins.read_values(bad)
