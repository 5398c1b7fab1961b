# --------------------------------------------------------------------------------------------------
# tb/plant.py: the analog part as the logic sees it
# --------------------------------------------------------------------------------------------------
# Time in seconds; REF rises at k T_REF and falls at (k + 1/2) T_REF, where the PFD works.

import json
import math

import numpy as np

from model import corner, discrete

T_REF = 4e-9
F_REF = 250e6
SETTLED_V = 2e-3          # V: the measured preset settling time is to within 2 mV
SUBSTEPS = 64             # sub-steps a REF cycle for the ring's phase while VCTRL moves (62.5 ps each)
COUNT_BITS = 10
HELD = 1e18               # the loop's DIV countdown while RSTB holds the divider
START_MARGIN = 20e-12     # s: the start check's margin: the plant reads the logic 1 ps after its edges and
                          # puts edges on whole ps; its divider has no delay of its own


class PlantError(Exception):
    """The RTL drove the plant into a state the plant does not model (named in the message)."""


# ---------------------------------------------------------------------------------------  maps
def eight_taps(volts, f036):
    """The ring's frequency at taps 0..7 from taps 0, 3 and 7: ln f linear in the tap voltage between
    the measured taps."""
    v = np.asarray(volts, float)
    f0, f3, f7 = (float(x) for x in f036)
    lf = np.interp(v, [v[0], v[3], v[7]], [math.log(f0), math.log(f3), math.log(f7)])
    return np.exp(lf)


class Map:
    """A band map: name, supply, the eight tap voltages and f(band, tap) for all 32 bands."""

    def __init__(self, name, vdd, tap_volts, table):
        self.name, self.vdd = name, float(vdd)
        self.volts = np.asarray(tap_volts, float)
        self.table = np.asarray(table, float)
        if self.volts.shape != (8,) or self.table.shape != (32, 8):
            raise ValueError(f"map {name}: need 8 tap voltages and 32 x 8 frequencies")
        self.bmap = corner.BandMap(self.volts, {b: self.table[b] for b in range(32)}, self.vdd)
        self.rings = [self.bmap.ring(b) for b in range(32)]

    def scaled(self, factor, name=None):
        """The same map with every frequency x factor (a target above or below every band)."""
        return Map(name or f"{self.name} x{factor:g}", self.vdd, self.volts, self.table * factor)

    def flat(self, name=None):
        """The map with taps 4..7 at tap 3's frequency in every band: the gain counts read dc = 0."""
        t = self.table.copy()
        t[:, 4:] = t[:, 3:4]
        m = Map.__new__(Map)
        m.name, m.vdd, m.volts, m.table = name or f"{self.name} flat above tap 3", self.vdd, self.volts, t
        m.bmap = None
        m.rings = [discrete.BandRing(self.volts, t[b], self.vdd) for b in range(32)]
        return m

    def f(self, band, v):
        return float(self.rings[band].f(v))


def load_map(path):
    """A Map from a tb/bandmaps.py file; ValueError names what is missing or garbled."""
    try:
        with open(path) as fh:
            d = json.load(fh)
    except (OSError, json.JSONDecodeError) as exc:
        raise ValueError(f"band map {path}: {exc}") from None
    if not isinstance(d, dict):
        raise ValueError(f"band map {path}: not a dict")
    for key in ("corner", "temp", "vdd", "tap_volts", "bands_hz", "measured_taps"):
        if key not in d:
            raise ValueError(f"band map {path}: {key!r} is missing")
    if d["measured_taps"] != [0, 3, 7]:
        raise ValueError(f"band map {path}: measured_taps must be [0, 3, 7], got {d['measured_taps']}")
    tv = d["tap_volts"]
    if not isinstance(tv, list) or len(tv) != 8 or not all(isinstance(x, (int, float)) for x in tv) \
            or any(b <= a for a, b in zip(tv, tv[1:])):
        raise ValueError(f"band map {path}: tap_volts must be 8 rising numbers")
    bands = d["bands_hz"]
    if not isinstance(bands, dict) or sorted(bands, key=lambda k: int(k) if k.isdigit() else -1) != \
            [str(b) for b in range(32)]:
        raise ValueError(f"band map {path}: bands_hz must hold bands 0..31")
    table = []
    for b in range(32):
        f = bands[str(b)]
        if not isinstance(f, list) or len(f) != 3 or not all(isinstance(x, (int, float)) and x > 0 for x in f) \
                or not f[0] < f[1] < f[2]:
            raise ValueError(f"band map {path}: band {b} must hold 3 rising positive frequencies, got {f!r}")
        table.append(eight_taps(tv, f))
    return Map(f"{d['corner']} {d['temp']:g} C", d["vdd"], tv, table)


def load_loop(path):
    """The loop values (tb/bandmaps.py loop) as a dict; ValueError names what is missing."""
    try:
        with open(path) as fh:
            d = json.load(fh)
    except (OSError, json.JSONDecodeError) as exc:
        raise ValueError(f"loop values {path}: {exc}") from None
    for key in ("fref", "icp_unit_a", "icp_base", "boost_gain", "updn_mismatch", "r_ohm", "c1_f", "c2_f"):
        x = d.get(key) if isinstance(d, dict) else None
        if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
            raise ValueError(f"loop values {path}: {key!r} missing or not a number")
    ps = d.get("preset_settle_s")
    if not isinstance(ps, dict) or not isinstance(ps.get("from0"), (int, float)) or ps["from0"] <= 0:
        raise ValueError(f"loop values {path}: preset_settle_s.from0 missing")
    if d["fref"] != F_REF:
        raise ValueError(f"loop values {path}: fref {d['fref']} is not {F_REF}")
    return d


def expected_entry(m, n):
    """model.corner.calibrate on the map: the table entry the logic must write for N (None: dc <= 0)."""
    if m.bmap is None:
        return None
    return corner.calibrate(m.bmap, n, F_REF)


# ---------------------------------------------------------------------------------------  the loop
class _Loop(discrete.Loop):
    """model.discrete.Loop that keeps each PFD reset's time and LOCKWIN value (for the LOCKWIN pin)."""

    def __init__(self, *args, **kw):
        self.resets = []
        super().__init__(*args, **kw)

    def _reset(self, width):
        super()._reset(width)
        self.resets.append((self.t, self.lockwin))


# ---------------------------------------------------------------------------------------  the plant
class Plant:
    def __init__(self, m, loop_values):
        self.map = m
        self.lv = loop_values
        self.tau_pre = loop_values["preset_settle_s"]["from0"] / math.log(m.volts[3] / SETTLED_V)
        self.v1 = self.v2 = 0.0
        self.dphase = 0.0          # ring cycles since DIV's last fall (or the divider's reset)
        self.div = 1
        self.count = 0.0           # ring cycles counted while GATE was high
        self.prev = None           # the last cycle's controls
        self.loop = None           # the closed loop (model.discrete) while PFDEN is high and PRE low
        self.loop_t0 = 0.0         # the loop's t = 0, in plant time
        self.loop_div_seen = 0
        self.loop_reset_seen = 0
        self.lockwin = 0
        self.errors = []           # (time of DIV's fall, phase error to the nearest REF fall) while closed
        self.releases = []         # each closing of the loop: its first phase error and the model's bound
        self._start = None         # the closing whose first phase error is not in yet
        self.falls = []            # times of DIV's falls at the PFD (the logic's pin may add jitter)
        self.pending_kick = 0.0

    # -- controls ------------------------------------------------------------------------------
    def set_map(self, m):
        """Swap the band map (the die moved to another temperature): the ring follows at once."""
        self.map = m
        if self.loop is not None and self.prev is not None:
            self.loop.ring = m.rings[self.prev["band"]]

    def kick(self, cycles):
        """A phase kick: DIV's next falls come `cycles` ring cycles later."""
        self.pending_kick += cycles

    def _n(self, ctl):
        if ctl["p"] > 4:
            raise PlantError(f"P = {ctl['p']}: N = {8 + ctl['p']} is outside 8..12")
        return 8 + ctl["p"]

    def _icp(self, trim):
        return self.lv["icp_unit_a"] * (self.lv["icp_base"] + trim)

    def _filter(self):
        return discrete.Filter(self.lv["r_ohm"], self.lv["c1_f"], self.lv["c2_f"])

    # -- one REF cycle -------------------------------------------------------------------------
    def step(self, t0, ctl, length=T_REF):
        """Answer [t0, t0 + length) (a REF cycle or half of one) with the controls read at t0 (just
        after a REF edge).

        Returns (events, gcnt): events are (time, 'div' | 'lockwin', value) in time order (a DIV rise
        may come after the interval); gcnt is the counter's pin value for it (None: X, GATE high)."""
        n = self._n(ctl)
        t1 = t0 + length
        events = []
        closed = bool(ctl["en"] and ctl["pfden"] and not ctl["pre"])
        if ctl["boost"] != ctl["gear"] and closed:
            raise PlantError(f"BOOST = {ctl['boost']} and GEAR = {ctl['gear']} differ with the loop closed "
                             f"(the model moves them together)")
        rst_rise = self.prev is not None and not self.prev["rstb"] and ctl["rstb"]
        if not ctl["rstb"]:
            self.count = 0.0
        if self.loop is not None and not closed:
            self._open_loop()
            if self.lockwin:
                events.append((t0, "lockwin", 0))
            self.lockwin = 0
        if self.loop is None:
            if rst_rise or not ctl["rstb"]:
                if self.div == 0:
                    events.append((t0, "div", 1))
                self.dphase, self.div = 0.0, 1
            self.dphase -= self.pending_kick
            self.pending_kick = 0.0
        if closed and self.loop is None and self._ref_fall_after(t0) < t1:
            self._close_loop(t0, t1, ctl, n, events)
        elif closed and self.loop is not None:
            self._closed_cycle(t0, t1, ctl, n, rst_rise, events)
        elif closed:                  # PFDEN rose on a half cycle with no REF fall: the PFD waits
            self._open_cycle(t0, dict(ctl, pre=0, pfden=0), n, events, length)
        else:
            self._open_cycle(t0, ctl, n, events, length)
        self.prev = dict(ctl)
        events.sort(key=lambda e: e[0])
        if not ctl["rstb"]:
            gcnt = 0
        elif ctl["gate"]:
            gcnt = None
        else:
            gcnt = int(math.floor(self.count + 1e-9)) % (1 << COUNT_BITS)
        return events, gcnt

    # -- open loop: preset, hold, or stopped ---------------------------------------------------
    def _vctrl_open(self, ctl, tau):
        """(v1(tau), v2(tau)) with the loop open."""
        if ctl["en"] and ctl["pre"]:
            vt = float(self.map.volts[ctl["sel"]])
            k = np.exp(-np.asarray(tau) / self.tau_pre)
            return vt + (self.v1 - vt) * k, vt + (self.v2 - vt) * k
        return self._filter().at(self.v1, self.v2, 0.0, np.asarray(tau))

    def _open_cycle(self, t0, ctl, n, events, length=T_REF):
        tau = np.linspace(0.0, length, SUBSTEPS + 1)
        v1, v2 = self._vctrl_open(ctl, tau)
        if ctl["en"]:
            f = self.map.rings[ctl["band"]].f(v2)
            phase = np.concatenate([[0.0], np.cumsum((f[1:] + f[:-1]) / 2 * np.diff(tau))])
        else:
            phase = np.zeros_like(tau)
        total = float(phase[-1])
        if ctl["rstb"]:
            self._div_edges(t0, tau, phase, n, events)
            if ctl["gate"]:
                self.count += total
        self.v1, self.v2 = float(v1[-1]), float(v2[-1])

    def _div_edges(self, t0, tau, phase, n, events):
        """DIV's edges from the ring's phase over the interval: after a fall DIV is low for n/2 ring
        cycles and high for n/2; after the divider's reset it is high until the first fall, n later."""
        total = float(phase[-1])
        d, level, pos = self.dphase, self.div, 0.0
        while True:
            step = max(n / 2 - d, 0.0) if level == 0 else n - d
            if pos + step > total:
                break
            pos += step
            t = t0 + float(np.interp(pos, phase, tau))
            if level == 0:
                level, d = 1, max(d, n / 2)
                events.append((t, "div", 1))
            else:
                level, d = 0, 0.0
                events.append((t, "div", 0))
                self.falls.append(t)
        self.dphase, self.div = d + (total - pos), level

    # -- the closed loop ------------------------------------------------------------------------
    @staticmethod
    def _ref_fall_after(t0):
        """The first REF fall (at (k + 1/2) T_REF) after t0."""
        t_f = t0 + T_REF / 2 - (t0 % T_REF)
        return t_f + T_REF if t_f <= t0 else t_f

    def _close_loop(self, t0, t1, ctl, n, events):
        """PFDEN rises with PRE low: the model's loop from the next REF fall, the divider as it stands.
        Up to the REF fall the filter holds (no pump current before the PFD's first edge); a DIV fall
        before it starts the loop there (e0 < 0)."""
        t_f = self._ref_fall_after(t0)
        ring = self.map.rings[ctl["band"]]
        pump = discrete.Pump(self._icp(ctl["trim"]), self.lv["updn_mismatch"], self.lv["boost_gain"])
        kw = dict(boost=bool(ctl["boost"]), gear_by_caller=True)
        dt = t_f - t0
        to_fall = n - self.dphase
        ph = 0.0
        if ctl["rstb"] and ctl["en"]:
            v = self._filter().vctrl(self.v1, self.v2, 0.0, discrete.GL_X * dt)
            ph = dt * float(discrete.GL_W @ ring.f(v))
        if ctl["rstb"] and ctl["en"] and ph >= to_fall:
            tf = _time_to_phase(ring, self._filter(), self.v1, self.v2, to_fall, dt)
            if self.div == 0:                          # the rise that comes before this fall
                rise = n / 2 - self.dphase
                if rise > 0:
                    tr = _time_to_phase(ring, self._filter(), self.v1, self.v2, rise, dt)
                else:
                    tr = 0.0
                events.append((t0 + tr, "div", 1))
                self.div = 1
            self.v1, self.v2 = (float(x) for x in self._filter().at(self.v1, self.v2, 0.0, tf))
            self.loop = _Loop(ring, self._filter(), pump, n, F_REF, (t0 + tf) - t_f, self.v1, self.v2, **kw)
        else:
            hold = dict(ctl, pre=0, pfden=0)
            self._open_cycle(t0, hold, n, events, length=dt)    # DIV may rise before the REF fall
            remaining = n - self.dphase if ctl["rstb"] else HELD
            self.loop = _Loop(ring, self._filter(), pump, n, F_REF, 0.0, self.v1, self.v2,
                              div_remaining=max(remaining, 1e-9), **kw)
        self.loop_t0 = t_f
        self.loop_div_seen = 0
        self.loop_reset_seen = 0
        # model.corner.release starts within +-1/2 ring period; the ring's frequency error at the tap
        # moves DIV's first fall by that error over one REF period
        f0 = float(ring.f(self.v2))
        self._start = {"t": t_f, "n": n, "f_start": f0,
                       "bound": 0.5 / f0 + abs(f0 / (n * F_REF) - 1) * T_REF + START_MARGIN}
        self._closed_cycle(t0, t1, ctl, n, False, events)

    def _closed_cycle(self, t0, t1, ctl, n, rst_rise, events):
        lp = self.loop
        lp.boost = bool(ctl["boost"])
        lp.pump.icp = self._icp(ctl["trim"])
        lp.ring = self.map.rings[ctl["band"]]
        lp.n = n
        if self.pending_kick:
            lp.remaining += self.pending_kick
            self.pending_kick = 0.0
        if not ctl["rstb"]:
            lp.remaining = HELD
        elif rst_rise:
            lp.remaining = float(n)
        lp.run_until(t1 - self.loop_t0)
        half = n / 2
        for t in lp.div_times[self.loop_div_seen:]:
            ta = t + self.loop_t0
            f = float(lp.ring.f(lp.v2))
            if self.div == 0:
                events.append((max(t0, ta - half / f), "div", 1))
            events.append((ta, "div", 0))
            events.append((ta + half / f, "div", 1))
            self.div = 1
            self.falls.append(ta)
            e = (ta - self.loop_t0 + T_REF / 2) % T_REF - T_REF / 2
            self.errors.append((ta, e))
        self.loop_div_seen = len(lp.div_times)
        if self._start is not None and lp.div_times and lp.ref_times:
            self._start["e0"] = lp.div_times[0] - lp.ref_times[0]
            self.releases.append(self._start)
            self._start = None
        for t, lw in lp.resets[self.loop_reset_seen:]:
            events.append((t + self.loop_t0, "lockwin", int(lw)))
        self.loop_reset_seen = len(lp.resets)
        self.lockwin = int(lp.lockwin)
        self.v1, self.v2 = lp.v1, lp.v2

    def _open_loop(self):
        """PFDEN falls or PRE rises: the divider and the filter carry on from the loop's state."""
        lp = self.loop
        self.v1, self.v2 = lp.v1, lp.v2
        if lp.remaining >= HELD / 2:
            self.dphase, self.div = 0.0, 1
        else:
            self.dphase = max(lp.n - lp.remaining, 0.0)
            self.div = 0 if self.dphase < lp.n / 2 else 1
        self.loop = None

    def vctrl(self):
        return self.v2

    def settle_time(self, limit):
        """The time of the first DIV fall (loop closed) from which every later one is within `limit` of
        REF's fall; None if the last one is outside or there is none."""
        bad = [i for i, (_, e) in enumerate(self.errors) if abs(e) > limit]
        if not self.errors or bad and bad[-1] == len(self.errors) - 1:
            return None
        return self.errors[bad[-1] + 1 if bad else 0][0]


def _time_to_phase(ring, filt, v1, v2, cycles, tau_max):
    """Time for the ring to make `cycles` cycles with the filter holding (bisection on the phase)."""
    lo, hi = 0.0, tau_max
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        v = filt.vctrl(v1, v2, 0.0, discrete.GL_X * mid)
        if mid * float(discrete.GL_W @ ring.f(v)) >= cycles:
            hi = mid
        else:
            lo = mid
    return hi
