"""benches/lpfread.py: R, C1, C2 of the loop filter read from a netlist at a corner's kr, kc."""

from pathlib import Path

from numpy.testing import assert_allclose
import pytest

import lpfread
from lpfread import NetlistError

CASES = Path(__file__).resolve().parent / "cases"
BUILT = Path(__file__).resolve().parent.parent / "build" / "cells" / "lpf.spice"
PARAMS = {"kr": 1.2, "kc": 0.8, "cw": 0.15e-15}


def test_known_filter():
    found = lpfread.read((CASES / "blocks_lpf.spice").read_text(), PARAMS)
    # R = (3k + 5k) * 1.2; C1 = 2 x 20p x 0.8 (m=2); C2 = 1.5p x 0.8 + the 0.15 fF wire
    assert_allclose(found["r_ohm"], 9600.0, rtol=1e-12)
    assert_allclose(found["c1_f"], 32e-12, rtol=1e-12)
    assert_allclose(found["c2_f"], 1.2e-12 + 0.15e-15, rtol=1e-12)


def test_built_filter():
    if not BUILT.is_file():
        pytest.fail("build/cells/lpf.spice missing: make netlists first")
    found = lpfread.read(BUILT.read_text(), {"kr": 1.2, "kc": 0.8, "cw": 0.0})
    # R 2.5k (two 1.25k halves) x 1.2; C1 75p x 0.8; C2 1.25p x 0.8; GEAR's and PRE's switches not counted
    assert_allclose([found["r_ohm"], found["c1_f"], found["c2_f"]], [3000.0, 60e-12, 1.0e-12], rtol=1e-12)


def test_kr_and_kc_not_swapped():
    found = lpfread.read((CASES / "blocks_lpf.spice").read_text(), {"kr": 0.8, "kc": 1.2, "cw": 0.0})
    assert_allclose([found["r_ohm"], found["c1_f"], found["c2_f"]], [6400.0, 48e-12, 1.8e-12], rtol=1e-12)


def test_numbers_and_expressions():
    assert lpfread.number("4k", {}) == 4e3
    assert_allclose(lpfread.number("1.5meg", {}), 1.5e6)
    assert_allclose(lpfread.number("{64Meg/21*kr}", {"kr": 2.0}), 64e6 / 21 * 2)
    assert_allclose(lpfread.number("2.5e-15", {}), 2.5e-15)


@pytest.mark.parametrize("text", ["4kk", "{4k*kx}", "{4k*kr*}", "abc", "{__import__('os')}"])
def test_garbled_values_fail(text):
    with pytest.raises(NetlistError):
        lpfread.number(text, {"kr": 1.0})


def test_garbled_netlist_fails():
    with pytest.raises(NetlistError):
        lpfread.read((CASES / "blocks_lpf_garbled.spice").read_text(), PARAMS)


def test_branched_resistor_path_fails():
    with pytest.raises(NetlistError, match="branches"):
        lpfread.read((CASES / "blocks_lpf_branched.spice").read_text(), PARAMS)


def test_missing_subckt_and_empty_file_fail():
    with pytest.raises(NetlistError, match="no subcircuit"):
        lpfread.read((CASES / "blocks_lpf.spice").read_text(), PARAMS, name="lpf2")
    with pytest.raises(NetlistError):
        lpfread.read("", PARAMS)
