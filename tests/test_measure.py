"""benches/measure.py on synthetic signals whose answer is known exactly."""

import numpy as np
from numpy.testing import assert_allclose
import pytest

import measure
from measure import MeasureError

VDD = 0.7
NAN = float("nan")


def square(t, period, duty, edge, delay=0.0):
    """A 0..VDD square wave with linear edges: rising through VDD/2 at delay + k*period + edge/2,
    falling through it duty*period later."""
    corners_t, corners_v = [], []
    for k in range(int(t[-1] / period) + 2):
        start = delay + k * period
        corners_t += [start, start + edge, start + duty * period, start + duty * period + edge]
        corners_v += [0.0, VDD, VDD, 0.0]
    return np.interp(t, corners_t, corners_v)


def uneven_grid(stop, seed=1):
    """Times 0..stop with steps drawn from 1..5 ps, fixed seed."""
    steps = np.random.default_rng(seed).uniform(1e-12, 5e-12, int(stop / 1e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


# crossings and frequency: a 3 GHz clock, 30 % duty, 20 ps edges, on an uneven grid of 1..5 ps steps

T3G, DUTY, EDGE = 1 / 3e9, 0.3, 20e-12


def test_crossings_of_a_square_wave():
    t = uneven_grid(5e-9)
    v = square(t, T3G, DUTY, EDGE, delay=0.1e-9)
    rises, falls = measure.crossings(t, v, VDD / 2, "rise"), measure.crossings(t, v, VDD / 2, "fall")
    k = np.arange(len(rises))
    assert len(rises) == 15 and len(falls) == 15
    assert_allclose(rises, 0.1e-9 + k * T3G + EDGE / 2, rtol=0, atol=1e-16)
    assert_allclose(falls, 0.1e-9 + k * T3G + DUTY * T3G + EDGE / 2, rtol=0, atol=1e-16)
    assert_allclose((falls - rises) / T3G, DUTY, rtol=1e-9)


def test_crossings_hysteresis_counts_ringing_once():
    # rises through the level, rings back 0.05 V below it, then rises on: one edge with 0.1 V hysteresis
    t = np.arange(6) * 1e-12
    v = [0.0, 0.5, 0.3, 0.5, 0.7, 0.7]
    assert len(measure.crossings(t, v, 0.35, "rise")) == 2
    assert_allclose(measure.crossings(t, v, 0.35, "rise", hysteresis=0.1), [0.7e-12], rtol=1e-12)
    assert_allclose(measure.crossings(t, VDD - np.array(v), 0.35, "fall", hysteresis=0.1), [0.7e-12], rtol=1e-12)


@pytest.mark.parametrize("t, v, edge", [
    ([], [], "rise"),                                   # empty
    ([0, 1e-12, 2e-12], [0, NAN, 0.7], "rise"),         # a value that is not a number
    ([0, NAN, 2e-12], [0, 0.3, 0.7], "rise"),           # a time that is not a number
    ([0, 2e-12, 1e-12], [0, 0.3, 0.7], "rise"),         # time runs backwards
    ([0, 1e-12, 2e-12], [0, 0.7], "rise"),              # unequal lengths
    ([0, 1e-12], [0, 0.7], "up"),                       # no such edge
])
def test_crossings_refuses_garbled_input(t, v, edge):
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.35, edge)


def test_frequency_of_a_square_wave():
    t = uneven_grid(5e-9)
    rises = measure.crossings(t, square(t, T3G, DUTY, EDGE), VDD / 2, "rise")
    assert measure.frequency(rises, len(rises) - 1) == pytest.approx(3e9, rel=1e-9)


def test_frequency_uses_the_last_periods():
    edges = [0.0, 1e-9, 1.5e-9, 2e-9, 2.5e-9]          # a slow first period, then 2 GHz
    assert measure.frequency(edges, 3) == pytest.approx(2e9, rel=1e-12)
    assert measure.frequency(edges, 4) == pytest.approx(1.6e9, rel=1e-12)


@pytest.mark.parametrize("edges, count", [([], 1), ([0.0, 1e-9], 2), ([0.0, 1e-9, 2e-9], 0)])
def test_frequency_needs_count_plus_one_edges(edges, count):
    with pytest.raises(MeasureError):
        measure.frequency(edges, count)


# phase_errors: REF every 4 ns, DIV lagging (positive) or leading (negative)

REF = 1e-9 + 4e-9 * np.arange(8)


def test_phase_error_lagging_div_is_positive():
    assert_allclose(measure.phase_errors(REF, REF + 37e-12, 4e-9), 37e-12, rtol=0, atol=1e-18)
    assert_allclose(measure.phase_errors(REF, REF - 37e-12, 4e-9), -37e-12, rtol=0, atol=1e-18)


def test_phase_error_takes_the_nearest_div_edge():
    div = np.sort(np.concatenate((REF + 37e-12, REF - 60e-12)))     # a second, farther edge before REF
    assert_allclose(measure.phase_errors(REF, div, 4e-9), 37e-12, rtol=0, atol=1e-18)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_phase_error_first_or_last(order):
    lags = np.array([-80e-12, 5e-12, -3e-12, 12e-12, 30e-12])[::order]       # worst is -80 ps
    errors = measure.phase_errors(REF[:5], REF[:5] + lags, 4e-9)
    assert_allclose(errors, lags, rtol=0, atol=1e-18)
    assert float(np.max(np.abs(errors))) == pytest.approx(80e-12, abs=1e-18)   # loop.py's lock_phase
    assert measure.worst(errors) == pytest.approx(-80e-12, abs=1e-18)


@pytest.mark.parametrize("ref, div", [
    ([], REF),                                          # no reference edges
    (REF, []),                                          # no divided edges
    (REF, np.delete(REF + 37e-12, 4)),                  # a divided edge missing: no lock to one edge
])
def test_phase_errors_refuse_missing_edges(ref, div):
    with pytest.raises(MeasureError):
        measure.phase_errors(ref, div, 4e-9)


# worst

@pytest.mark.parametrize("values, expected", [
    ([-5.0, 1.0, 3.0], -5.0), ([1.0, 3.0, -5.0], -5.0),    # worst first, worst last, sign kept
    ([5.0, -1.0, -3.0], 5.0), ([-1.0, -3.0, 5.0], 5.0),
    ([4.0, -4.5], -4.5), ([-4.0, 4.5], 4.5),               # magnitude decides, not sign
])
def test_worst_is_largest_magnitude_with_sign(values, expected):
    assert measure.worst(values) == expected


def test_worst_of_nothing_raises():
    with pytest.raises(MeasureError):
        measure.worst([])


# The module promises a MeasureError, never a silent non-number, whenever the input does not hold
# what is asked for: a NaN among the edges or values must raise, not come back as NaN.
@pytest.mark.parametrize("call", [
    lambda: measure.worst([1e-12, NAN, -3e-12]),
    lambda: measure.phase_errors(REF[:3], [REF[0] + 1e-12, NAN, REF[2] + 1e-12], 4e-9),
    lambda: measure.frequency([0.0, 1e-9, NAN], 2),
    lambda: measure.cycles_per_window([1e-9, 2e-9], [0.0, NAN, 3e-9]),
    lambda: measure.alternate_period_error([0.0, 160e-12, NAN, 493e-12, 653e-12]),
], ids=["worst", "phase_errors", "frequency", "cycles_per_window", "alternate_period_error"])
def test_nan_edges_raise(call):
    with pytest.raises(MeasureError):
        call()


# cycles_per_window and count_errors: 24 output cycles per 4 ns reference cycle

T_OUT = 4e-9 / 24
OUT = 0.05e-9 + T_OUT * np.arange(24 * 4 + 1)
BOUNDS = 0.3e-9 + 4e-9 * np.arange(4)                 # three windows, off the output's edges


def test_cycles_per_window_of_a_steady_clock():
    assert_allclose(measure.cycles_per_window(BOUNDS, OUT), 24, rtol=1e-9)
    assert measure.count_errors(BOUNDS, OUT, 24) == 0
    assert measure.count_errors(BOUNDS, OUT, 12) == 3


def test_edges_on_the_bounds_count_once():
    edges = np.arange(11) * 1e-9
    assert_allclose(measure.cycles_per_window([2e-9, 5e-9, 9e-9], edges), [3, 4], rtol=1e-12)


def test_a_lost_and_an_extra_output_cycle_are_counted():
    lost = np.delete(OUT, 24 + 12)                    # one edge gone in the middle of window 2
    assert_allclose(measure.cycles_per_window(BOUNDS, lost), [24, 23, 24], rtol=1e-9)
    assert measure.count_errors(BOUNDS, lost, 24) == 1
    extra = np.sort(np.append(OUT, OUT[2 * 24 + 12] + T_OUT / 2))    # a glitch in window 3
    assert_allclose(measure.cycles_per_window(BOUNDS, extra), [24, 24, 25], rtol=1e-9)
    assert measure.count_errors(BOUNDS, extra, 24) == 1


@pytest.mark.parametrize("bounds, edges", [
    ([1e-9], OUT),                                    # one bound is no window
    (BOUNDS, OUT[:-30]),                              # output stops before the last bound
    (BOUNDS, OUT[5:]),                                # output starts after the first bound
    (BOUNDS, OUT[:1]),                                # one edge
    (np.append(BOUNDS, 20e-9), OUT),                  # a window after the run
])
def test_cycles_per_window_refuses_windows_outside_the_edges(bounds, edges):
    with pytest.raises(MeasureError):
        measure.cycles_per_window(bounds, edges)
    with pytest.raises(MeasureError):
        measure.count_errors(bounds, edges, 24)


# mean_power

def test_mean_power_of_a_ramp_off_the_grid():
    t = uneven_grid(10e-9, seed=2)
    current = 1e-3 + 2e-3 * t / 10e-9                 # 1 mA rising to 3 mA
    # mean over 2.3..7.9 ns is 1 mA + 2 mA * 5.1/10 = 2.02 mA
    assert measure.mean_power(t, current, VDD, 2.3e-9, 7.9e-9) == pytest.approx(VDD * 2.02e-3, rel=1e-9)


def test_mean_power_of_current_pulses():
    # 1 mA, and 2 mA more in pulses of 25 % duty at 3 GHz with 20 ps edges: 1.5 mA over whole periods.
    # The grid holds every corner of the pulses, so the trapezoidal mean is exact.
    period = 1 / 3e9
    corners = (np.arange(24)[:, None] * period + [0, 20e-12, 0.25 * period, 0.25 * period + 20e-12]).ravel()
    t = np.unique(np.concatenate((uneven_grid(8e-9, seed=3), corners)))
    current = 1e-3 + 2e-3 * square(t, period, 0.25, 20e-12) / VDD
    assert measure.mean_power(t, current, VDD, 1e-9, 7e-9) == pytest.approx(VDD * 1.5e-3, rel=1e-9)


def test_mean_power_keeps_the_sign_of_the_current():
    t = np.linspace(0, 1e-9, 11)
    assert measure.mean_power(t, -2e-3 * np.ones(11), VDD, 0.2e-9, 0.8e-9) == pytest.approx(-1.4e-3, rel=1e-12)


@pytest.mark.parametrize("t, i, start, stop", [
    (np.linspace(0, 1e-9, 11), np.ones(11), 0.5e-9, 1.5e-9),       # window ends after the run
    (np.linspace(1e-9, 2e-9, 11), np.ones(11), 0.5e-9, 1.5e-9),    # window starts before the run
    (np.linspace(0, 1e-9, 11), np.ones(11), 0.6e-9, 0.4e-9),       # stop before start
    (np.linspace(0, 1e-9, 11), np.ones(11), 0.5e-9, 0.5e-9),       # an empty window
    (np.linspace(0, 1e-9, 11), np.r_[np.ones(5), NAN, np.ones(5)], 0.2e-9, 0.8e-9),
    (np.linspace(0, 1e-9, 11)[::-1], np.ones(11), 0.2e-9, 0.8e-9),  # time runs backwards
    ([], [], 0.0, 1e-9),
])
def test_mean_power_refuses_a_window_outside_the_run(t, i, start, stop):
    with pytest.raises(MeasureError):
        measure.mean_power(t, i, VDD, start, stop)


# band_overlap_pct: centres 1 GHz apart, each band 0.6 GHz below its centre at the low end, so the
# overlap of bands b and b+1 is (up[b] - 0.4) GHz and its share of the 1 GHz step is 100 * that.

def bands(up):
    centre = np.arange(1.0, 1.0 + len(up)) * 1e9
    return centre - 0.6e9, centre, centre + np.array(up) * 1e9


@pytest.mark.parametrize("up, least, pair", [
    ([0.45, 0.6, 0.7, 0.5], 5.0, 0),                  # least overlap first
    ([0.7, 0.6, 0.45, 0.5], 5.0, 2),                  # least overlap last
    ([0.6, 0.3, 0.7, 0.5], -10.0, 1),                 # a gap reads negative
])
def test_band_overlap_finds_the_least(up, least, pair):
    share, at = measure.band_overlap_pct(*bands(up))
    assert share == pytest.approx(least, abs=1e-9)
    assert at == pair


def test_band_overlap_refuses_bands_that_do_not_rise():
    low, centre, high = bands([0.6, 0.6, 0.6, 0.6])
    for broken in [(low, centre[::-1], high), (low[::-1], centre, high), (low, centre, high[::-1]),
                   (low, centre, low), (low[:3], centre, high), (low[:1], centre[:1], high[:1]),
                   (np.r_[low[:2], NAN, low[3:]], centre, high)]:
        with pytest.raises(MeasureError):
            measure.band_overlap_pct(*broken)


# alternate_period_error: a doubled clock whose periods alternate 160 / 173 ps

def alternating(first, second, periods):
    return np.concatenate(([0.0], np.cumsum([first if k % 2 == 0 else second for k in range(periods)])))


@pytest.mark.parametrize("first, second, periods", [(160e-12, 173e-12, 10), (173e-12, 160e-12, 10),
                                                    (160e-12, 173e-12, 9), (160e-12, 173e-12, 4)])
def test_alternate_period_error(first, second, periods):
    assert measure.alternate_period_error(alternating(first, second, periods)) == pytest.approx(13e-12, abs=1e-18)


def test_alternate_period_error_of_an_even_clock_is_zero():
    assert measure.alternate_period_error(alternating(166.5e-12, 166.5e-12, 8)) == pytest.approx(0, abs=1e-18)


def test_alternate_period_error_needs_five_edges():
    with pytest.raises(MeasureError):
        measure.alternate_period_error(alternating(160e-12, 173e-12, 3))
