# --------------------------------------------------------------------------------------------------
# benches/pumpmeas.py: the pump bench's charge, zero, ripple and spur
# --------------------------------------------------------------------------------------------------
# Every function raises measure.MeasureError where its input lacks what it needs.

import numpy as np

from measure import MeasureError


def _finite(name, *arrays):
    for array in arrays:
        if not np.all(np.isfinite(np.asarray(array, dtype=float))):
            raise MeasureError(f"{name}: a value is not a number")


def _series(name, t, y):
    """t and y as float arrays: equal 1-D arrays of two points or more, finite, time not running back."""
    t, y = np.asarray(t, dtype=float), np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 2:
        raise MeasureError(f"time and value must be equal 1-D arrays of two points or more, not {t.shape} and {y.shape}")
    _finite(name, t, y)
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, y


def integrate(t, y, start, stop):
    """Integral of the piecewise-linear y(t) from start to stop (trapezoids; the ends interpolated)."""
    t, y = _series("integrate", t, y)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"the window {start:g}..{stop:g} s is not inside the run {t[0]:g}..{t[-1]:g} s")
    inside = (t > start) & (t < stop)
    tt = np.concatenate(([start], t[inside], [stop]))
    yy = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.sum((yy[1:] + yy[:-1]) * np.diff(tt)) / 2)


def charges(t, current, bounds):
    """Charge of `current` in each window between successive bounds (one reference cycle each)."""
    bounds = np.asarray(bounds, dtype=float)
    _finite("charges", bounds)
    if len(bounds) < 2 or np.any(np.diff(bounds) <= 0):
        raise MeasureError("windows need two or more rising bounds")
    return np.array([integrate(t, current, a, b) for a, b in zip(bounds[:-1], bounds[1:])])


def zero_charge_offset(offsets, charge):
    """The REF/DIV offset at which the charge per cycle is zero, by linear interpolation between the two
    neighbouring offsets whose charges bracket zero.

    Offsets are DIV's falling edge minus REF's, so a later DIV gives more UP: the charge must rise with
    the offset. Offsets must be distinct; they are sorted here. No bracket, more than one sign change
    or a charge that falls where it changes sign is an error (a pump or PFD that does not regulate).
    """
    offsets, charge = np.asarray(offsets, dtype=float), np.asarray(charge, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charge.shape or len(offsets) < 2:
        raise MeasureError(f"offsets and charges must be equal 1-D arrays of two or more, not {offsets.shape} and {charge.shape}")
    _finite("zero_charge_offset", offsets, charge)
    order = np.argsort(offsets)
    offsets, charge = offsets[order], charge[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("two offsets are the same")
    if np.any(charge == 0):
        k = int(np.flatnonzero(charge == 0)[0])
        return float(offsets[k])
    sign = np.sign(charge)
    changes = np.flatnonzero(sign[1:] != sign[:-1])
    if len(changes) == 0:
        side = "above" if sign[0] > 0 else "below"
        raise MeasureError(f"the charge per cycle is {side} zero at every offset from {offsets[0] * 1e12:.1f} "
                           f"to {offsets[-1] * 1e12:.1f} ps: no bracket")
    if len(changes) > 1:
        raise MeasureError(f"the charge per cycle changes sign {len(changes)} times over the offsets")
    k = int(changes[0])
    if charge[k + 1] < charge[k]:
        raise MeasureError("the charge per cycle falls as DIV lags more: UP and DN are swapped")
    return float(offsets[k] - charge[k] * (offsets[k + 1] - offsets[k]) / (charge[k + 1] - charge[k]))


def step_past(offsets, charge, margin):
    """The next offset to run when the charge per cycle has one sign at every offset so far: the zero
    of the straight line through the two offsets nearest it (the two lowest when the charge is above
    zero, the two highest when below; the charge rises with DIV's lag at about Icp), `margin` further
    on, so that the next point lands past the zero. The line's slope must be positive."""
    offsets, charge = np.asarray(offsets, dtype=float), np.asarray(charge, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charge.shape or len(offsets) < 2:
        raise MeasureError(f"offsets and charges must be equal 1-D arrays of two or more, not {offsets.shape} and {charge.shape}")
    _finite("step_past", offsets, charge, [margin])
    if not margin > 0:
        raise MeasureError(f"step_past: margin {margin:g} s is not positive")
    order = np.argsort(offsets)
    offsets, charge = offsets[order], charge[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("two offsets are the same")
    if np.all(charge > 0):
        (o1, o2), (q1, q2), side = offsets[:2], charge[:2], -1
    elif np.all(charge < 0):
        (o1, o2), (q1, q2), side = offsets[-2:], charge[-2:], 1
    else:
        raise MeasureError("the charge per cycle is not of one sign at every offset: the zero is bracketed")
    if not q2 > q1:
        raise MeasureError("the charge per cycle does not rise as DIV lags more: no zero to step towards")
    return float(o1 - q1 * (o2 - o1) / (q2 - q1) + side * margin)


def worst_magnitude(values):
    """The largest |value| of a list (one per tap), and its index."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise MeasureError("nothing to take the worst of")
    _finite("worst_magnitude", values)
    k = int(np.argmax(np.abs(values)))
    return float(abs(values[k])), k


def fourier_amplitude(t, v, frequency, start, cycles, harmonic=1):
    """Amplitude of v(t) at harmonic*frequency over `cycles` whole periods of `frequency` from start.

    v is taken as piecewise linear between the simulator's points (all of them are kept, and 256
    points a period are added), so that a ripple made of narrow kicks is integrated, not sampled. A
    straight-line drift is removed first, its slope from the means of the first and the last period
    (exact for a periodic ripple on a linear drift). For v = c + s*t + A*cos(2*pi*h*f*t + p) it
    returns A (not 2A, not A/2).
    """
    t, v = _series("fourier_amplitude", t, v)
    if not (frequency > 0 and cycles >= 1 and int(cycles) == cycles and harmonic >= 1 and int(harmonic) == harmonic):
        raise MeasureError(f"need a positive frequency, a whole number of cycles and a harmonic, not {frequency}, {cycles}, {harmonic}")
    period = 1 / frequency
    stop = start + cycles * period
    if not (t[0] <= start and stop <= t[-1]):
        raise MeasureError(f"the window {start:g}..{stop:g} s is not inside the run {t[0]:g}..{t[-1]:g} s")
    grid = np.union1d(t[(t > start) & (t < stop)], start + np.arange(int(256 * cycles) + 1) * (stop - start) / (256 * cycles))
    y = np.interp(grid, t, v)
    if cycles >= 2:
        first = integrate(grid, y, start, start + period) / period
        last = integrate(grid, y, stop - period, stop) / period
        y = y - (last - first) / ((cycles - 1) * period) * (grid - start)
    # the mean off first: trapezoids of a large constant times a cosine on an uneven grid leave an
    # error as large as the ripple (0.35 V at 1 GHz on 25 ps steps: 170 uV where the ripple is 5 uV)
    y = y - integrate(grid, y, start, stop) / (stop - start)
    phase = 2 * np.pi * harmonic * frequency * (grid - start)
    width = stop - start
    a = 2 / width * integrate(grid, y * np.cos(phase), start, stop)
    b = 2 / width * integrate(grid, y * np.sin(phase), start, stop)
    return float(np.hypot(a, b))


def spur_dbc(kvco_out, amplitude, f_mod):
    """Sideband of narrow-band FM: a control ripple A*cos(2*pi*f_mod*t) moves the output by kvco_out*A
    (Hz), a modulation index beta = kvco_out*A/f_mod, and each sideband is beta/2 of the carrier:
    spur = 20*log10(kvco_out*A/(2*f_mod)) dBc. Valid while beta << 1."""
    if not (np.isfinite(kvco_out) and np.isfinite(amplitude) and np.isfinite(f_mod)):
        raise MeasureError("spur_dbc: a value is not a number")
    if kvco_out <= 0 or f_mod <= 0 or amplitude < 0:
        raise MeasureError(f"spur_dbc: Kvco {kvco_out:g} Hz/V and f {f_mod:g} Hz must be positive, A {amplitude:g} V not negative")
    if amplitude == 0:
        raise MeasureError("spur_dbc: no ripple at all (a run that held VCTRL still by force?)")
    beta = kvco_out * amplitude / f_mod
    if beta > 0.2:
        raise MeasureError(f"spur_dbc: modulation index {beta:.3f} is not narrow-band")
    return float(20 * np.log10(beta / 2))
