# --------------------------------------------------------------------------------------------------
# model/loop.py: linear charge-pump loop and the phase step
# --------------------------------------------------------------------------------------------------
# python3 -m model.loop --icp A --r OHM --c1 F --c2 F --kvco HZ_PER_V --n N [--fref HZ]
"""The charge-pump loop: bandwidth, peaking, phase margin and the phase-step response."""

import argparse
import math
import numbers
import sys
from dataclasses import dataclass

import control as ct
import numpy as np
from scipy.optimize import brentq

from model import discrete

STEP_S = 250e-12        # settle_ns: the phase step ...
SETTLED_S = 30e-12      # ... and the lock window |e| <= 30 ps
SETTLE_CYCLES = 2000    # REF cycles run for settle_ns (8 us at 250 MHz); not settled by then: inf


@dataclass
class LoopValues:
    icp: float        # pump current, A (BOOST off)
    r: float          # filter series R, ohm
    c1: float         # F
    c2: float         # F
    kvco: float       # ring gain at the divider's input, Hz/V (the ring's fundamental)
    n: int            # divide ratio 8..12
    fref: float = 250e6

    def check(self):
        for name in ("icp", "r", "c1", "c2", "kvco", "fref"):
            x = getattr(self, name)
            if isinstance(x, bool) or not (isinstance(x, numbers.Real) and math.isfinite(x) and x > 0):
                raise ValueError(f"LoopValues.{name} must be a positive finite number, got {x!r}")
        if isinstance(self.n, bool) or not (isinstance(self.n, numbers.Integral) and self.n >= 1):
            raise ValueError(f"LoopValues.n must be a positive integer, got {self.n!r}")
        return self


def filter_impedance(r, c1, c2):
    """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))), V/A."""
    return ct.tf([r * c1, 1.0], [r * c1 * c2, c1 + c2, 0.0])


def open_loop(v):
    """G(s) = Icp / (2 pi) * Z(s) * 2 pi Kvco / s / N (dimensionless, rad/rad at the PFD)."""
    pd = ct.tf([v.icp / (2 * math.pi)], [1.0])               # A/rad
    vco = ct.tf([2 * math.pi * v.kvco], [1.0, 0.0])          # rad/(V s) integrated: rad/V
    return pd * filter_impedance(v.r, v.c1, v.c2) * vco / v.n


def response(sys_, f_hz):
    """Complex frequency response of a SISO transfer function at f_hz (array)."""
    return np.asarray(sys_(1j * 2 * math.pi * np.asarray(f_hz, float)), complex).reshape(np.shape(f_hz))


def linear_figures(values):
    """bw_mhz, peaking_db, phase_margin_deg of the linear loop."""
    v = values.check()
    g = open_loop(v)
    # the loop's natural scale: omega_n of the C2 -> 0 loop, omega_n^2 = Icp Kvco / (N C1)
    fn = math.sqrt(v.icp * v.kvco / (v.n * v.c1)) / (2 * math.pi)
    f = np.logspace(math.log10(fn) - 4, math.log10(fn) + 4, 4001)
    gf = response(g, f)
    t = np.abs(gf / (1 + gf))                                # |H/N|, 1 at DC
    peaking_db = float(20 * np.log10(t.max()))

    def mag_t(x):
        gx = response(g, x)
        return float(abs(gx / (1 + gx)))

    half = 1 / math.sqrt(2)
    below = np.nonzero(t < half)[0]
    if len(below) == 0:
        raise ValueError("closed loop never falls 3 dB in the frequency grid")
    k = below[0]
    bw = brentq(lambda x: mag_t(x) - half, f[k - 1], f[k], xtol=1e-6 * f[k])

    def mag_g(x):
        return float(abs(response(g, x))) - 1.0

    cross = np.nonzero(np.abs(gf) < 1)[0]
    k = cross[0]
    fc = brentq(mag_g, f[k - 1], f[k], xtol=1e-9 * f[k])
    pm = 180.0 + math.degrees(float(np.angle(response(g, fc))))
    return {"bw_mhz": bw / 1e6, "peaking_db": peaking_db, "phase_margin_deg": pm, "crossover_mhz": fc / 1e6}


def phase_step_response(values, step_s, cycles, v1=0.0, v2=0.0):
    """Phase error at the PFD at REF edges 0..cycles (s), from the discrete-time loop.

    e_k = DIV's k-th falling edge minus REF's (positive when DIV lags), e_0 = step_s; v1, v2 are the
    C1 and VCTRL voltages relative to the lock voltage at edge 0; the ring is linear about the lock
    point, f = N fref + Kvco v, with no limits, no BOOST and no pump mismatch.
    """
    v = values.check()
    if not math.isfinite(step_s) or abs(step_s) >= 1 / v.fref:
        raise ValueError(f"step_s must be within one REF period, got {step_s!r}")
    loop = discrete.Loop(discrete.LinearRing(v.n * v.fref, v.kvco), discrete.Filter(v.r, v.c1, v.c2),
                         discrete.Pump(v.icp), v.n, v.fref, step_s, v1, v2)
    return loop.run(int(cycles)).errors(int(cycles))


def settle_ns(values, step_s=STEP_S, cycles=SETTLE_CYCLES):
    """Time after a step_s phase step until |e| <= 30 ps from then on (ns); inf if never in the run."""
    e = phase_step_response(values, step_s, cycles)
    k = discrete.settle_index(e, SETTLED_S)
    return math.inf if k is None else k / values.fref * 1e9


def closed_loop(values):
    """bw_mhz, peaking_db, phase_margin_deg (linear loop) and settle_ns (discrete loop, 250 ps step)."""
    out = linear_figures(values)
    out["settle_ns"] = settle_ns(values)
    return out


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m model.loop", description=__doc__.split("\n")[0])
    p.add_argument("--icp", type=float, required=True, help="pump current, A")
    p.add_argument("--r", type=float, required=True, help="filter series R, ohm")
    p.add_argument("--c1", type=float, required=True, help="C1, F")
    p.add_argument("--c2", type=float, required=True, help="C2, F")
    p.add_argument("--kvco", type=float, required=True, help="ring gain at the divider input, Hz/V")
    p.add_argument("--n", type=int, required=True, help="divide ratio")
    p.add_argument("--fref", type=float, default=250e6, help="reference, Hz")
    a = p.parse_args(argv)
    try:
        out = closed_loop(LoopValues(a.icp, a.r, a.c1, a.c2, a.kvco, a.n, a.fref))
    except ValueError as exc:
        print(f"model.loop: {exc}", file=sys.stderr)
        return 2
    for name in ("bw_mhz", "peaking_db", "phase_margin_deg", "settle_ns"):
        print(f"{name} = {out[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
