"""benches/ring.py (solve, windows, read); the loop bench's own tests are in tests/test_loop.py."""


import math

import numpy as np
from numpy.testing import assert_allclose
import pytest

import ngrun
import ring
from measure import MeasureError

VDD = 0.7

# ring.solve: taps 0..7 at (0.30 + 0.40*k/7)*VDD, 0.04 V apart; the ring's frequency bends over.
VOLTS = [ring.tap_volts(VDD, k) for k in range(8)]
FREQS = np.array([2.40, 2.55, 2.68, 2.79, 2.88, 2.96, 3.03, 3.09]) * 1e9


@pytest.mark.parametrize("target, vctrl, slope", [
    (3.00e9, 0.41 + 0.04 * 0.04 / 0.07, 0.07e9 / 0.04),     # between taps 5 and 6
    (2.45e9, 0.21 + 0.04 * 0.05 / 0.15, 0.15e9 / 0.04),     # between taps 0 and 1
    (2.79e9, 0.33, 0.11e9 / 0.04),                          # on tap 3
    (2.40e9, 0.21, 0.15e9 / 0.04),                          # bottom of the band
    (3.09e9, 0.49, 0.06e9 / 0.04),                          # top of the band
])
def test_solve_interpolates_between_taps(target, vctrl, slope):
    v, s = ring.solve(VOLTS, FREQS, target)
    assert v == pytest.approx(vctrl, rel=1e-6)
    assert s == pytest.approx(slope, rel=1e-6)


@pytest.mark.parametrize("target", [2.39e9, 3.10e9])
def test_solve_refuses_a_target_outside_the_band(target):
    with pytest.raises(MeasureError, match="outside"):
        ring.solve(VOLTS, FREQS, target)


@pytest.mark.parametrize("volts, freqs", [
    (VOLTS, np.r_[FREQS[:4], FREQS[3], FREQS[5:]]),         # two taps at one frequency
    (VOLTS, FREQS[::-1]),                                   # frequency falls with VCTRL
    (VOLTS[::-1], FREQS),                                   # taps in the wrong order
])
def test_solve_refuses_a_table_that_does_not_rise(volts, freqs):
    with pytest.raises(MeasureError, match="does not rise"):
        ring.solve(volts, freqs, 2.9e9)


def test_measuring_time_follows_the_slowest_ring_of_the_band():
    # 2 periods of 0.7 GHz at band 0, of 2.4 GHz at band 31 (1/f linear in the code), at least 0.8 ns
    assert ring.measuring(0) == pytest.approx(2 / 0.6e9, rel=1e-9)
    assert ring.measuring(15) == pytest.approx(2 * (1 / 0.6e9 - (1 / 0.6e9 - 1 / 1.8e9) * 15 / 31), rel=1e-9)
    assert ring.measuring(31) == pytest.approx(2 / 1.8e9, rel=1e-9)
    assert ring.measuring(7) > ring.measuring(8) > ring.measuring(20)


def test_windows_end_each_dwell():
    # `first` for start-up and the first point; then 0.5 ns and the band's measuring time a point (2 ns
    # more where the tap changes), each measured over the end of its dwell
    (only,), stop = ring.windows([(0, 3)], first=35e-9)
    assert only == pytest.approx((35e-9 - 2 / 0.6e9, 35e-9), abs=1e-18) and stop == pytest.approx(35e-9, abs=1e-18)
    m31 = 2 / 1.8e9
    found, stop = ring.windows([(31, k) for k in range(8)], first=35e-9)
    assert_allclose(found, [(35e-9 - m31 + (ring.SETTLE + ring.TAP_SETTLE + m31) * k, 35e-9 + (ring.SETTLE + ring.TAP_SETTLE + m31) * k) for k in range(8)], rtol=0, atol=1e-18)
    assert stop == pytest.approx(35e-9 + 7 * (ring.SETTLE + ring.TAP_SETTLE + m31), abs=1e-18)
    points = [(b, 3) for b in range(28, 32)] + [(31, 4)]
    begins = ring.changes(points, first=35e-9)
    dwell = [0.5e-9 + ring.measuring(b) for b in (29, 30, 31)] + [ring.SETTLE + ring.TAP_SETTLE + m31]
    assert begins == pytest.approx(list(np.cumsum([0, 35e-9] + dwell[:-1])), abs=1e-18)
    found, stop = ring.windows(points, first=35e-9)
    assert stop == pytest.approx(begins[-1] + dwell[-1], abs=1e-18)
    # a slow band is held longer than a fast one
    (first, slow), _ = ring.windows([(31, 3), (0, 3)], first=35e-9)
    assert slow[1] - slow[0] == pytest.approx(2 / 0.6e9, rel=1e-9)
    # the default first dwell is the cold start-up and band 0's measuring time
    assert ring.FIRST_DWELL == pytest.approx(ring.START_COLD + ring.measuring(0), rel=1e-12)


def clock(phase):
    """A 0..VDD clock with finite edges that rises through VDD/2 at each whole cycle of phase."""
    return VDD * (0.5 + 0.5 * np.clip(4 * np.sin(2 * np.pi * phase), -1, 1))


POINTS = [(7, 2), (7, 5)]       # windows 32.60-35 ns and 37.50-39.90 ns (2.40 ns each at band 7)
FIRST = 35e-9


def ring_table(stopped=None, at=37.7e-9, ramp=False, vctrl_at=(0.30, 0.40), out_per_cycle=2):
    """Points POINTS: the ring at 2.5 GHz until 36 ns, then 2.8 GHz; CLKOUT at twice that; VCTRL
    vctrl_at (taps 2 and 5 lie at 0.29 and 0.41 V) before and after 36 ns, or a 10 mV/ns ramp with
    `ramp`. `stopped` names a clock ("ck" or "clkout") that stops at `at`."""
    t = np.arange(61001) * 1e-12
    phase = np.where(t < 36e-9, 2.5e9 * t, 2.5e9 * 36e-9 + 2.8e9 * (t - 36e-9))
    held = np.minimum(phase, np.interp(at, t, phase))
    vctrl = 0.01 + 1e7 * t if ramp else np.where(t < 36e-9, *vctrl_at)
    return {"time": t, "vctrl": vctrl, "div": 0 * t,
            "ck": clock(held if stopped == "ck" else phase),
            "clkout": clock(out_per_cycle * (held if stopped == "clkout" else phase) + 0.1)}


def test_read_measures_each_point_in_its_window():
    (v2, f2, o2), (v5, f5, o5) = ring.read(ring_table(), VDD, POINTS, first=FIRST)
    assert (v2, v5) == (pytest.approx(0.30, rel=1e-9), pytest.approx(0.40, rel=1e-9))
    assert (f2, f5) == (pytest.approx(2.5e9, rel=1e-6), pytest.approx(2.8e9, rel=1e-6))
    assert (o2, o5) == (pytest.approx(5.0e9, rel=1e-6), pytest.approx(5.6e9, rel=1e-6))


@pytest.mark.parametrize("stopped", ["ck", "clkout"])
def test_read_raises_when_the_ring_or_the_doubler_stops(stopped):
    with pytest.raises(ngrun.RunError, match="band 7, tap 5"):
        ring.read(ring_table(stopped), VDD, POINTS, first=FIRST)


@pytest.mark.parametrize("per_cycle", [1, 3])
def test_read_raises_when_the_output_is_not_twice_the_ring(per_cycle):
    with pytest.raises(ngrun.RunError, match="band 7, tap 2: .* output edges a ring cycle, not 2"):
        ring.read(ring_table(out_per_cycle=per_cycle), VDD, POINTS, first=FIRST)


def test_read_checks_vctrl_against_the_tap_of_the_moved_supply():
    # at a supply 5 % down the taps sit 5 % lower: 0.30 V is tap 2 at 0.7 V, and near it at 0.665 V
    found = ring.read(ring_table(), VDD, POINTS, first=FIRST, scales=[0.95, 0.95])
    assert found[0][0] == pytest.approx(0.30, rel=1e-9)
    # 0.40 V is tap 5 at 0.7 V, but far from tap 5 of a supply at 0.7 of it (0.287 V)
    with pytest.raises(ngrun.RunError, match="tap 5: VCTRL is 0.400 V, not near its tap's 0.287 V"):
        ring.read(ring_table(), VDD, POINTS, first=FIRST, scales=[1.0, 0.7])


def test_read_raises_when_vctrl_moves_in_a_window():
    moved = 1e7 * 1e3 * round(ring.measuring(7), 12)
    with pytest.raises(ngrun.RunError, match=f"band 7, tap 2: VCTRL moved {moved:.1f} mV"):
        ring.read(ring_table(ramp=True), VDD, POINTS, first=FIRST)


@pytest.mark.parametrize("vctrl_at, where", [((0.0, 0.40), "tap 2"), ((0.30, 0.29), "tap 5")])
def test_read_raises_when_vctrl_is_not_at_its_tap(vctrl_at, where):
    # a bias that has not started (0 V), or the first point's level held into the second
    with pytest.raises(ngrun.RunError, match=f"band 7, {where}: VCTRL is .* not near its tap"):
        ring.read(ring_table(vctrl_at=vctrl_at), VDD, POINTS, first=FIRST)


# ---- the band run without the bias cell: VCTRL and NBV at the bias's operating point ---------------

OP = [0.2101, 0.2513, 0.2920, 0.3324, 0.3726, 0.4127, 0.4529, 0.4931]   # VPRE at taps 0..7, tt 125 C


def test_read_checks_vctrl_against_the_bias_operating_point():
    # ring_table holds 0.30 V then 0.40 V; with the operating point's VPRE at taps 2 and 5 the windows
    # are those of a deck without the bias (a tap change takes TAP_SETTLE_SOURCES)
    volts = OP[:2] + [0.3003] + OP[3:5] + [0.3996] + OP[6:]
    found = ring.read(ring_table(), VDD, POINTS, first=FIRST, volts={1.0: volts})
    assert [v for v, _, _ in found] == [pytest.approx(0.30, rel=1e-9), pytest.approx(0.40, rel=1e-9)]
    # 2 mV off at either tap: the source is not at the bias's level (a wrong operating point)
    for k in (2, 5):
        off = list(volts)
        off[k] += 2e-3 if k == 2 else -2e-3
        with pytest.raises(ngrun.RunError, match=f"band 7, tap {k}: VCTRL is .* not at the bias's"):
            ring.read(ring_table(), VDD, POINTS, first=FIRST, volts={1.0: off})


def test_read_checks_vctrl_against_the_operating_point_at_its_own_supply():
    # the second point is at the supply 5 % down: its VCTRL is judged against the operating point there
    low = OP[:2] + [0.3003] + OP[3:5] + [0.3996] + OP[6:]
    high = OP[:2] + [0.3003] + OP[3:5] + [0.4196] + OP[6:]
    found = ring.read(ring_table(), VDD, POINTS, first=FIRST, scales=[1.05, 0.95], volts={1.05: high, 0.95: low})
    assert [v for v, _, _ in found] == [pytest.approx(0.30, rel=1e-9), pytest.approx(0.40, rel=1e-9)]
    with pytest.raises(ngrun.RunError, match="band 7, tap 5: VCTRL is .* not at the bias's 0.4196"):
        ring.read(ring_table(), VDD, POINTS, first=FIRST, scales=[1.05, 0.95], volts={1.05: low, 0.95: high})


def test_a_tap_change_without_the_bias_settles_alike_either_way():
    up, _ = ring.windows([(5, 0), (5, 7)], first=10e-9, bias=False)
    down, _ = ring.windows([(5, 7), (5, 0)], first=10e-9, bias=False)
    same, _ = ring.windows([(5, 0), (6, 0)], first=10e-9, bias=False)
    assert up[1][0] == pytest.approx(down[1][0], abs=1e-18)
    assert up[1][0] - 10e-9 - ring.SETTLE - ring.TAP_SETTLE_SOURCES == pytest.approx(0.0, abs=1e-18)
    assert same[1][0] - 10e-9 == pytest.approx(ring.SETTLE, abs=1e-18)      # a band change alone: SETTLE
    with_bias, _ = ring.windows([(5, 0), (5, 7)], first=10e-9)
    assert with_bias[1][0] - up[1][0] == pytest.approx(ring.TAP_SETTLE - ring.TAP_SETTLE_SOURCES, abs=1e-18)


def test_staircase_steps_to_each_level():
    expr = ring.staircase([0.21, 0.33, 0.33, 0.49], [0.0, 10e-9, 20e-9, 30e-9], 30e-12).replace("time", "t")
    at = lambda t: eval(expr, {"tanh": math.tanh, "t": t})
    assert [at(t) for t in (5e-9, 15e-9, 25e-9, 35e-9)] == [pytest.approx(v, abs=1e-9) for v in (0.21, 0.33, 0.33, 0.49)]
    assert at(10e-9) == pytest.approx(0.27, abs=1e-9)          # centred on its time
    assert expr.count("tanh") == 2                              # no term where the level holds


def test_staircase_takes_one_edge_a_level_and_refuses_a_ragged_list():
    expr = ring.staircase([0.2, 0.3, 0.4], [0.0, 10e-9, 20e-9], [30e-12, 30e-12, 0.3e-9]).replace("time", "t")
    at = lambda t: eval(expr, {"tanh": math.tanh, "t": t})
    assert at(10e-9 + 30e-12) == pytest.approx(0.25 + 0.05 * math.tanh(1), abs=1e-9)
    assert at(20e-9 + 0.3e-9) == pytest.approx(0.35 + 0.05 * math.tanh(1), abs=1e-9)   # the slower edge of the second step
    with pytest.raises(ValueError):
        ring.staircase([0.2, 0.3, 0.4], [0.0, 10e-9, 20e-9], [30e-12, 30e-12])
    with pytest.raises(ValueError):
        ring.staircase([0.2, 0.3, 0.4], [0.0, 10e-9], 30e-12)
