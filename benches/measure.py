# --------------------------------------------------------------------------------------------------
# benches/measure.py: measurements on simulated waveforms
# --------------------------------------------------------------------------------------------------
# Every function raises MeasureError where the signal lacks what is asked: never a zero.

import numpy as np


class MeasureError(Exception):
    """The waveform does not hold what the measurement needs."""


def _finite(*arrays):
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise MeasureError("a value is not a number")


def _arrays(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError(f"time and value must be equal 1-D arrays of two points or more, not {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("the waveform holds a value that is not a number")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def crossings(t, v, level, edge, hysteresis=0.0):
    """Times at which v crosses level, rising ('rise') or falling ('fall'), by linear interpolation.

    With hysteresis h, a crossing counts only after v has been beyond level -/+ h on the far side
    since the last counted crossing, so that ringing near the level is not counted twice.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is 'rise' or 'fall', not {edge!r}")
    t, v = _arrays(t, v)
    x = v - level if edge == "rise" else level - v
    found, armed = [], False
    for i in range(1, len(x)):
        if x[i - 1] < -hysteresis:
            armed = True
        if armed and x[i - 1] < 0 <= x[i]:
            found.append(t[i - 1] + (t[i] - t[i - 1]) * (-x[i - 1]) / (x[i] - x[i - 1]))
            armed = False
    return np.array(found)


def frequency(edges, count):
    """Mean frequency over the last `count` periods of a sequence of like edges."""
    edges = np.asarray(edges, dtype=float)
    _finite(edges)
    if count < 1 or len(edges) < count + 1:
        raise MeasureError(f"{count} periods need {count + 1} edges, and there are {len(edges)}")
    return count / (edges[-1] - edges[-1 - count])


def phase_errors(ref, div, period):
    """For each reference edge, the nearest divided edge minus it: positive when the divided clock lags.

    Every reference edge must have a divided edge within half a period, or the loop is not locked
    to one edge and the error is undefined.
    """
    ref, div = np.asarray(ref, dtype=float), np.asarray(div, dtype=float)
    _finite(ref, div)
    if len(ref) == 0 or len(div) == 0:
        raise MeasureError("no reference or no divided edges")
    errors = []
    for r in ref:
        k = int(np.argmin(np.abs(div - r)))
        if abs(div[k] - r) > period / 2:
            raise MeasureError(f"the reference edge at {r * 1e9:.3f} ns has no divided edge within half a period")
        errors.append(div[k] - r)
    return np.array(errors)


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0:
        raise MeasureError("nothing to take the worst of")
    _finite(values)
    return float(values[np.argmax(np.abs(values))])


def cycles_per_window(bounds, edges):
    """Output cycles elapsed in each window between successive bounds, from the interpolated edge count.

    The output's cycle count is read at each bound by interpolating between its edges, so an edge that
    sits on a bound counts once, in the window where most of its cycle lies.
    """
    bounds, edges = np.asarray(bounds, dtype=float), np.asarray(edges, dtype=float)
    _finite(bounds, edges)
    if len(bounds) < 2:
        raise MeasureError("a window needs two bounds")
    if len(edges) < 2 or edges[0] > bounds[0] or edges[-1] < bounds[-1]:
        raise MeasureError("the output's edges do not span the windows")
    phase = np.interp(bounds, edges, np.arange(len(edges), dtype=float))
    return np.diff(phase)


def count_errors(bounds, edges, expected):
    """Windows whose output holds a number of cycles other than `expected` (rounded to whole cycles)."""
    cycles = cycles_per_window(bounds, edges)
    return int(np.sum(np.round(cycles) != expected))


def mean_power(t, current, volts, start, stop):
    """Mean supply power over [start, stop]: volts times the mean current drawn, trapezoidal in time."""
    t, current = _arrays(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"the window {start:g}..{stop:g} s is not inside the run {t[0]:g}..{t[-1]:g} s")
    inside = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    ii = np.concatenate(([np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]))
    return volts * float(np.sum((ii[1:] + ii[:-1]) * np.diff(tt)) / 2) / (stop - start)


def band_overlap_pct(low, centre, high):
    """Least overlap of adjacent bands as a share of their step, over all pairs, and the pair it is at.

    Bands are in order of code; each has its frequency at the low end, the centre and the high end of
    the control range. The overlap of bands b and b+1 is high[b] - low[b+1]; the step is centre[b+1] -
    centre[b]. A band that is not above the one before is an error (the search relies on it).
    """
    low, centre, high = (np.asarray(x, dtype=float) for x in (low, centre, high))
    if not (len(low) == len(centre) == len(high) >= 2):
        raise MeasureError("bands need low, centre and high frequencies of equal count, two or more")
    if np.any(~np.isfinite(low)) or np.any(~np.isfinite(centre)) or np.any(~np.isfinite(high)):
        raise MeasureError("a band frequency is missing")
    if np.any(high <= low):
        raise MeasureError("a band does not rise over the control range")
    step = np.diff(centre)
    if np.any(step <= 0) or np.any(np.diff(low) <= 0) or np.any(np.diff(high) <= 0):
        raise MeasureError("band frequencies do not rise with the code")
    share = 100 * (high[:-1] - low[1:]) / step
    k = int(np.argmin(share))
    return float(share[k]), k


def alternate_period_error(edges):
    """Largest |mean even period - mean odd period| of a doubled clock's like edges."""
    periods = np.diff(np.asarray(edges, dtype=float))
    _finite(periods)
    if len(periods) < 4:
        raise MeasureError("alternate periods need five edges or more")
    n = len(periods) // 2 * 2
    return float(abs(np.mean(periods[0:n:2]) - np.mean(periods[1:n:2])))
