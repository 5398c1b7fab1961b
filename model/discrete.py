# --------------------------------------------------------------------------------------------------
# model/discrete.py: discrete-time phase-domain loop, edge by edge
# --------------------------------------------------------------------------------------------------
# SI units; the ring's phase in cycles of its fundamental. Phase error e_k = d_k - t_k, DIV's k-th
# falling edge less REF's: positive when DIV lags.

import math
from dataclasses import dataclass

import numpy as np

# Gauss-Legendre rule on [0, 1] for the phase integral over one interval (<= one REF period, shorter
# than the filter's fast time constant, so six nodes integrate f(VCTRL(t)) to ~1e-9 relative).
_X, _W = np.polynomial.legendre.leggauss(6)
GL_X = (_X + 1.0) / 2.0
GL_W = _W / 2.0

LOCKWIN_S = 60e-12      # LOCKWIN: the last UP/DN difference under 60 ps (pfd-04)
GEAR_HOLD = 8           # BOOST and GEAR end when LOCKWIN has held 8 REF cycles ...
GEAR_MAX = 256          # ... or after 256 REF cycles at most
T_RST = 55e-12          # PFD reset pulse, both pump halves on (pfd-02, tt): sets the mismatch offset


class Filter:
    """Passive 2nd-order filter: pump into VCTRL (v2) with C2 to ground, R from VCTRL to X (v1), C1 from X.

    With Ct = C1 + C2, total charge q = C1 v1 + C2 v2 and difference u = v2 - v1, a constant current I
    for a time t gives
        q(t) = q + I t
        u(t) = u_inf + (u - u_inf) exp(-t / tau2),  u_inf = I R C1 / Ct,  tau2 = R C1 C2 / Ct
        v1 = (q - C2 u) / Ct,  v2 = (q + C1 u) / Ct.
    """

    def __init__(self, r, c1, c2):
        if not (r > 0 and c1 > 0 and c2 > 0):
            raise ValueError(f"filter values must be positive: R={r}, C1={c1}, C2={c2}")
        self.r, self.c1, self.c2 = r, c1, c2
        self.ct = c1 + c2
        self.tau2 = r * c1 * c2 / self.ct

    def at(self, v1, v2, i, t):
        """(v1, v2) after a constant current i for time t (t a float or an array)."""
        ct, c1, c2 = self.ct, self.c1, self.c2
        q = c1 * v1 + c2 * v2 + i * t
        u_inf = i * self.r * c1 / ct
        u = u_inf + (v2 - v1 - u_inf) * np.exp(-np.asarray(t) / self.tau2)
        return (q - c2 * u) / ct, (q + c1 * u) / ct

    def vctrl(self, v1, v2, i, t):
        """VCTRL after a constant current i for time t (array)."""
        ct, c1 = self.ct, self.c1
        u_inf = i * self.r * c1 / ct
        u = u_inf + (v2 - v1 - u_inf) * np.exp(-t / self.tau2)
        return (c1 * v1 + self.c2 * v2 + i * t + c1 * u) / ct


class LinearRing:
    """f(v) = f0 + kvco * v, v relative to the lock voltage; no limits (the linear loop)."""

    def __init__(self, f0, kvco):
        self.f0, self.kvco = f0, kvco
        self.vmin, self.vmax = -math.inf, math.inf

    def f(self, v):
        return self.f0 + self.kvco * v


class BandRing:
    """One band of the ring: f(VCTRL) piecewise linear through the 8 taps, the end segments extended.

    VCTRL is limited to 0..VDD (the pump's rails); f is held above 5 % of f(tap 0) so that the phase
    integral stays monotonic (the ring never reaches there in a run that locks).
    """

    def __init__(self, volts, freqs, vdd):
        self.v = np.asarray(volts, float)
        self.fk = np.asarray(freqs, float)
        self.lo_slope = (self.fk[1] - self.fk[0]) / (self.v[1] - self.v[0])
        self.hi_slope = (self.fk[-1] - self.fk[-2]) / (self.v[-1] - self.v[-2])
        self.vmin, self.vmax = 0.0, vdd
        self.fmin = 0.05 * self.fk[0]

    def f(self, v):
        v = np.clip(v, self.vmin, self.vmax)
        f = (np.interp(v, self.v, self.fk) + self.lo_slope * np.minimum(v - self.v[0], 0.0)
             + self.hi_slope * np.maximum(v - self.v[-1], 0.0))
        return np.maximum(f, self.fmin)

    def slope(self, v):
        """df/dV of the segment holding v (the end segments outside the taps)."""
        k = int(np.clip(np.searchsorted(self.v, v) - 1, 0, len(self.v) - 2))
        return (self.fk[k + 1] - self.fk[k]) / (self.v[k + 1] - self.v[k])

    def voltage_for(self, f_target):
        """VCTRL where f = f_target (inverse of the piecewise-linear map, extended at the ends)."""
        fk, v = self.fk, self.v
        if f_target < fk[0]:
            return v[0] + (f_target - fk[0]) / self.lo_slope
        if f_target > fk[-1]:
            return v[-1] + (f_target - fk[-1]) / self.hi_slope
        return float(np.interp(f_target, fk, v))


@dataclass
class Pump:
    """Charge pump: I_UP = Icp (1 + m/2), I_DN = Icp (1 - m/2); BOOST multiplies both by boost_gain.

    At each PFD reset both halves are on for T_RST, which leaves the net charge Icp m T_RST: the
    static phase offset e = -m T_RST that the loop settles to.
    """
    icp: float
    mismatch: float = 0.0
    boost_gain: float = 1.0
    t_rst: float = T_RST


class Loop:
    """The discrete-time loop from a start state; call run(cycles) to extend it.

    e0: the start phase error (DIV's edge 0 minus REF's edge 0, s); v1, v2: filter state at edge 0.
    boost: BOOST and GEAR (Icp x boost_gain, R/2) on at the start, off once LOCKWIN has held GEAR_HOLD
    REF cycles, or at GEAR_MAX cycles.
    gear_by_caller: BOOST and GEAR are the caller's (the logic bench's RTL drives them): the loop never
    ends them itself; the caller sets `boost` between calls of run_until.
    div_remaining: in place of e0 (which must then be 0), REF edge 0 comes first at t = 0 and the ring
    is this many of its cycles before DIV's edge 0 (the divider's state when the loop is closed).
    """

    def __init__(self, ring, filt, pump, n, fref, e0, v1, v2, boost=False, gear_by_caller=False,
                 div_remaining=None):
        self.ring, self.pump, self.n, self.fref = ring, pump, n, fref
        self.t_ref = 1.0 / fref
        self.filt = filt
        self.filt_gear = Filter(filt.r / 2, filt.c1, filt.c2)
        self.boost = boost
        self.gear_by_caller = gear_by_caller
        self.gear_off = None if boost else 0   # REF cycle at which BOOST and GEAR ended
        self.v1, self.v2 = float(v1), float(v2)
        self.pfd = 0             # +1 UP set (waiting for DIV), -1 DN set (waiting for REF), 0 idle
        self.set_at = 0.0
        self.lockwin = False
        self.held = 0            # REF cycles that LOCKWIN has held
        self.ref_times, self.div_times, self.lockwin_at_ref, self.vctrl_at_ref = [], [], [], []
        self.kr = 0              # next REF edge index
        if div_remaining is not None:
            if e0 != 0 or not div_remaining > 0:
                raise ValueError(f"div_remaining = {div_remaining} needs e0 = 0 and a positive count")
            self.t = 0.0
            self._ref_event()
            self.remaining = float(div_remaining)
        elif e0 >= 0:
            # REF edge 0 comes first (at t = 0) and sets UP; the ring is placed so that DIV's edge 0
            # falls exactly at e0 with UP on.
            self.t = 0.0
            self._ref_event()
            self.remaining = self._advance(self._current(), e0) if e0 > 0 else 0.0
        else:
            self.t = e0
            self.remaining = 0.0   # DIV's edge 0 is now

    # --- the pump ---
    def _current(self):
        g = self.pump.icp * (self.pump.boost_gain if self.boost else 1.0)
        if self.pfd > 0:
            return g * (1 + self.pump.mismatch / 2)
        if self.pfd < 0:
            return -g * (1 - self.pump.mismatch / 2)
        return 0.0

    def _filter(self):
        return self.filt_gear if self.boost else self.filt

    # --- the ring's phase: integral of f(VCTRL(t)) dt over [0, tau], Gauss-Legendre ---
    def _advance(self, i, tau):
        if tau <= 0:
            return 0.0
        v = self._filter().vctrl(self.v1, self.v2, i, GL_X * tau)
        return tau * float(GL_W @ self.ring.f(v))

    def _time_to(self, i, cycles, tau_max):
        """Time until the ring has made `cycles` more cycles (safeguarded Newton on [0, tau_max])."""
        lo, hi = 0.0, tau_max
        tau = min(max(cycles / float(self.ring.f(self.v2)), 0.0), tau_max)
        for _ in range(60):
            g = self._advance(i, tau) - cycles
            if g > 0:
                hi = tau
            else:
                lo = tau
            fv = float(self.ring.f(self._filter().vctrl(self.v1, self.v2, i, np.array([tau]))[0]))
            step = g / fv
            new = tau - step
            if not (lo < new < hi):
                new = 0.5 * (lo + hi)
            if abs(new - tau) < 1e-17 or hi - lo < 1e-17:
                return new
            tau = new
        return tau

    def _move(self, i, tau):
        if tau > 0:
            self.v1, self.v2 = self._filter().at(self.v1, self.v2, i, tau)
            self.v1, self.v2 = float(self.v1), float(self.v2)
            self.v2 = min(max(self.v2, self.ring.vmin), self.ring.vmax)
            self.t += tau

    def _reset(self, width):
        """PFD reset: LOCKWIN from the last UP/DN difference; the mismatch's charge over T_RST."""
        self.pfd = 0
        self.lockwin = abs(width) < LOCKWIN_S
        g = self.pump.icp * (self.pump.boost_gain if self.boost else 1.0)
        self.v2 += g * self.pump.mismatch * self.pump.t_rst / self.filt.c2

    def _ref_event(self):
        if self.pfd < 0:
            self._reset(self.t - self.set_at)
        elif self.pfd == 0:
            self.pfd, self.set_at = 1, self.t
        self.ref_times.append(self.t)
        self.held = self.held + 1 if self.lockwin else 0
        self.lockwin_at_ref.append(self.lockwin)
        self.vctrl_at_ref.append(self.v2)
        if self.boost and not self.gear_by_caller and (self.held >= GEAR_HOLD or self.kr >= GEAR_MAX):
            self.boost, self.gear_off = False, self.kr
        self.kr += 1

    def _div_event(self):
        if self.pfd > 0:
            self._reset(self.t - self.set_at)
        elif self.pfd == 0:
            self.pfd, self.set_at = -1, self.t
        self.div_times.append(self.t)
        self.remaining = float(self.n)

    def _event(self, t_end=math.inf):
        """Advance to the next event: DIV's edge, REF's edge or t_end, whichever comes first."""
        if self.remaining <= 0:
            self._div_event()
            return
        i = self._current()
        tau_ref = self.kr * self.t_ref - self.t
        tau = min(tau_ref, t_end - self.t)
        a = self._advance(i, tau)
        if a >= self.remaining:
            self._move(i, self._time_to(i, self.remaining, tau))
            self._div_event()
            return
        self._move(i, tau)
        self.remaining -= a
        if tau == tau_ref:
            self.t = self.kr * self.t_ref
            self._ref_event()
        else:
            self.t = t_end

    def run(self, cycles):
        """Extend the run until REF and DIV edges 0..cycles exist; returns self."""
        while len(self.ref_times) <= cycles or len(self.div_times) <= cycles:
            self._event()
        return self

    def run_until(self, t_end):
        """Extend the run to time t_end: every event before t_end, then the state at t_end; returns self."""
        while self.remaining <= 0 or self.t < t_end:
            self._event(t_end)
        return self

    def errors(self, cycles=None):
        """e_k = d_k - t_k for k = 0..cycles (s)."""
        m = min(len(self.ref_times), len(self.div_times))
        if cycles is not None:
            m = min(m, cycles + 1)
        return np.array(self.div_times[:m]) - np.array(self.ref_times[:m])


def settle_index(e, limit):
    """First k from which |e_j| <= limit for every j >= k in the run; None if the last one is outside."""
    bad = np.nonzero(np.abs(e) > limit)[0]
    if len(bad) == 0:
        return 0
    if bad[-1] == len(e) - 1:
        return None
    return int(bad[-1] + 1)
