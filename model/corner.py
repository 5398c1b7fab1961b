# --------------------------------------------------------------------------------------------------
# model/corner.py: the model at one corner, from the measured dict
# --------------------------------------------------------------------------------------------------
# python3 -m model.corner MEASURED.json   prints `name = number` lines and the notes

import json
import math
import sys

import numpy as np

from model import discrete
from model.loop import LoopValues, linear_figures, open_loop, response

# ---- the gain-trim law's constants: the one place (the logic copies TRIM_K and ICP_BASE) ----
# Target loop gain Icp*Kvco/N = 23 mA*MHz/V with R 2.5k, C1 75p, C2 1.25p (doc/notes/model-05). The law
# sees Kvco through the gain counter at taps 3 and 7, where the loop locks (the band search leaves the
# target at or above tap 3): Kvco ~ dc / (GATE_S * TAP_SPAN_NOMINAL), dc the count at tap 7 minus
# tap 3, and sets Icp = Iu (B + T) with B + T = K N / dc, so K = G0 * TAP_SPAN_NOMINAL * GATE_S / Iu_nominal.
ICP_UNIT_NOMINAL = 3.0e-6       # A, the pump's unit at tt, twice the bias unit (cp-07): Iu = V/R, moves as 1/kr
ICP_BASE = 2                    # B, the codes always on (cp-06)
TRIM_CODES = 32                 # T = 0..31
TARGET_LOOP_GAIN = 23e-3 * 1e6     # Icp*Kvco/N, A*Hz/V: bandwidth 9.6-11.1 MHz over the corners (model-05)
VDD_NOMINAL = 0.7
GAIN_TAPS = (3, 7)              # the gain counter's two taps: the lock point's span
TAP_SPAN_NOMINAL = 0.4 * VDD_NOMINAL * (GAIN_TAPS[1] - GAIN_TAPS[0]) / 7   # V, tap 3 to tap 7 (0.16 V)
GATE_S = 32 / 250e6                      # gain counter window, 32 REF cycles (128 ns)
TRIM_K = round(TARGET_LOOP_GAIN * TAP_SPAN_NOMINAL * GATE_S / ICP_UNIT_NOMINAL)   # = 157

# ---- the calibration sequence, REF cycles ----------------------------
START_CYCLES = 20               # bias and ring start, PFDEN low
PRESET_CYCLES = 20              # every VPRE preset: the logic's fixed count (rtl/kilnpll_seq.sv PRESET)
SEARCH_TAP = 3
SEARCH_WINDOWS = (32, 32, 32, 64, 64)   # MSB first; each window + 2 cycles (divider reset, read)
SEARCH_EXTRA = 2
GATE_CYCLES = 32
LOCK_WINDOW = 32                # lock: the DIV count matches in 2 windows of 32 ...
LOCK_WINDOWS = 2
LOCKWIN_HOLD_LOCK = 16          # ... and LOCKWIN has held 16 cycles, counted from BOOST and GEAR's end
                                #     (the RTL's rule: the gear kick is over before lock, rtl/README.md)
WRITE_CYCLES = 1                # the RTL: the cycle of the ENABLE or RATIO write's edge
TAP_CYCLES = 25                 # the RTL: the last count's read, the checks, the lock tap and the trim
SETTLED_S = 30e-12              # ... and |e| <= 30 ps from then on

RATIOS = (8, 9, 10, 11, 12)
PAIRS = ((0.8, 0.8), (0.8, 1.2), (1.2, 0.8), (1.2, 1.2))   # crossed (kr', kc')
START_PHASES_VCO = (-0.5, -0.25, 0.0, 0.25, 0.5)            # start phase at release, in ring periods
RUN_CHUNK = 128                 # REF cycles simulated at a time after release ...
RUN_MAX = 1024                  # ... up to this many; not locked by then: inf
CONFIRM = 128                   # cycles inside 30 ps after lock before a run stops early

JITTER_BAND = (1e4, 1e8)        # Hz, integration band
K_BOLTZMANN = 1.380649e-23

NOTE_JITTER = ("jitter_ps is an estimate from simulated sensitivities (ISF, measured gains to the "
               "ring's frequency) and device noise (.noise at the cycle's bias points), shaped by the "
               "linear loop; ngspice's devices are silent in transient, so no transient gives it")


# =====================================================================================  input
def _num(d, key, path, lo=None, hi=None, positive=False):
    where = f"measured{path}[{key!r}]"
    if key not in d:
        raise ValueError(f"{where} is missing")
    x = d[key]
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ValueError(f"{where} must be a finite number, got {x!r}")
    if positive and x <= 0:
        raise ValueError(f"{where} must be positive, got {x!r}")
    if lo is not None and x < lo or hi is not None and x > hi:
        raise ValueError(f"{where} = {x!r} is outside {lo}..{hi}")
    return float(x)


def _vector(d, key, path, length=None, nonneg=True):
    where = f"measured{path}[{key!r}]"
    if key not in d:
        raise ValueError(f"{where} is missing")
    x = d[key]
    if not isinstance(x, (list, tuple)) or not x:
        raise ValueError(f"{where} must be a non-empty list of numbers, got {type(x).__name__}")
    for i, xi in enumerate(x):
        if isinstance(xi, bool) or not isinstance(xi, (int, float)) or not math.isfinite(xi):
            raise ValueError(f"{where}[{i}] must be a finite number, got {xi!r}")
        if nonneg and xi < 0:
            raise ValueError(f"{where}[{i}] must not be negative, got {xi!r}")
    if length is not None and len(x) != length:
        raise ValueError(f"{where} must hold {length} numbers, has {len(x)}")
    return np.array(x, float)


def _dict(d, key, path):
    where = f"measured{path}[{key!r}]"
    if key not in d:
        raise ValueError(f"{where} is missing")
    if not isinstance(d[key], dict):
        raise ValueError(f"{where} must be a dict, got {type(d[key]).__name__}")
    return d[key]


def read_measured(measured):
    """Check the measured dict (model-interface.md) and return it in arrays; ValueError names the key."""
    if not isinstance(measured, dict):
        raise ValueError(f"measured must be a dict, got {type(measured).__name__}")
    m = {}
    if "corner" not in measured:
        raise ValueError("measured['corner'] is missing")
    if not isinstance(measured["corner"], str):
        raise ValueError(f"measured['corner'] must be a string, got {measured['corner']!r}")
    m["corner"] = measured["corner"]
    m["vdd"] = _num(measured, "vdd", "", positive=True)
    m["temp"] = _num(measured, "temp", "", lo=-273.15)
    for k in ("kr", "kc", "fref", "icp_unit_a", "boost_gain", "r_ohm", "c1_f", "c2_f"):
        m[k] = _num(measured, k, "", positive=True)
    for k in ("cw", "cspine"):
        m[k] = _num(measured, k, "", lo=0.0)
    m["updn_mismatch"] = _num(measured, "updn_mismatch", "", lo=-1.0, hi=1.0)
    base = _num(measured, "icp_base", "", lo=0)
    if base != int(base):
        raise ValueError(f"measured['icp_base'] must be an integer, got {measured['icp_base']!r}")
    # The measured base is the pump's effective one (its output conductance adds part of a unit at
    # code 0): it sets the current, Icp = icp_unit_a*(icp_base + T), while the law picks T with the
    # design's ICP_BASE, as the logic will.
    m["icp_base"] = int(base)

    tv = _vector(measured, "tap_volts", "", length=8)
    if np.any(np.diff(tv) <= 0) or tv[0] <= 0 or tv[-1] >= m["vdd"]:
        raise ValueError(f"measured['tap_volts'] must rise strictly inside 0..vdd, got {list(tv)}")
    m["tap_volts"] = tv

    bands = _dict(measured, "bands", "")
    m["bands"] = {}
    for key in bands:
        try:
            b = int(key)
        except (TypeError, ValueError):
            raise ValueError(f"measured['bands'] key {key!r} is not a band number") from None
        if not 0 <= b <= 31 or str(b) != str(key).strip():
            raise ValueError(f"measured['bands'] key {key!r} is not a band 0..31")
        f = _vector(bands, key, "['bands']", length=8)
        if np.any(f <= 0) or np.any(np.diff(f) <= 0):
            raise ValueError(f"measured['bands'][{key!r}] must rise with the tap (VCTRL up = faster), got {list(f)}")
        m["bands"][b] = f
    if len(m["bands"]) < 2:
        raise ValueError("measured['bands'] must hold at least two bands (the map is fitted across bands)")

    ps = _dict(measured, "preset_settle_s", "")
    m["preset_settle_s"] = {k: _num(ps, k, "['preset_settle_s']", lo=0.0) for k in ("from0", "tap_to_tap")}

    nz = _dict(measured, "noise", "")
    fr = _vector(nz, "freqs", "['noise']")
    if np.any(fr <= 0) or np.any(np.diff(fr) <= 0):
        raise ValueError("measured['noise']['freqs'] must be positive and rising")
    if fr[0] > JITTER_BAND[0] * (1 + 1e-9) or fr[-1] < JITTER_BAND[1] * (1 - 1e-9):
        raise ValueError(f"measured['noise']['freqs'] must span {JITTER_BAND[0]:g}..{JITTER_BAND[1]:g} Hz, "
                         f"spans {fr[0]:g}..{fr[-1]:g}")
    noise = {"freqs": fr}
    for group in ("vco_sources", "out_additive"):
        g = _dict(nz, group, "['noise']")
        noise[group] = {str(name): _vector(g, name, f"['noise'][{group!r}]", length=len(fr)) for name in g}
    if not noise["vco_sources"]:
        raise ValueError("measured['noise']['vco_sources'] is empty")
    noise["cp_current"] = _vector(nz, "cp_current", "['noise']", length=len(fr))
    noise["ref_floor_dbc"] = _num(nz, "ref_floor_dbc", "['noise']", hi=0.0)
    if "notes" not in nz:
        raise ValueError("measured['noise']['notes'] is missing")
    if not isinstance(nz["notes"], list) or not all(isinstance(s, str) for s in nz["notes"]):
        raise ValueError("measured['noise']['notes'] must be a list of strings")
    noise["notes"] = list(nz["notes"])
    m["noise"] = noise
    return m


# =====================================================================================  ring
class BandMap:
    """The ring's frequency at taps 0..7 for all 32 bands.

    The bank is binary and 1/f is linear in its capacitance, so at each tap k
        1/f(band, k) = a_k + b_k * band + r_k(band)
    with a_k, b_k fitted (least squares) over the measured bands and r_k the fit's residual at the
    measured bands, interpolated linearly between them (held beyond): the map passes through every
    measured point and follows the fit elsewhere.
    """

    def __init__(self, tap_volts, bands, vdd):
        self.volts, self.vdd = tap_volts, vdd
        b = np.array(sorted(bands), float)
        inv = np.array([1 / bands[int(x)] for x in b])            # (bands, 8)
        a = np.vstack([np.ones_like(b), b]).T
        coef, *_ = np.linalg.lstsq(a, inv, rcond=None)            # (2, 8): a_k, b_k
        self.a, self.b = coef
        if np.any(self.b >= 0):
            raise ValueError("measured['bands']: the frequency does not rise with BAND at every tap")
        res = inv - a @ coef                                      # (bands, 8)
        all_bands = np.arange(32.0)
        r = np.array([np.interp(all_bands, b, res[:, k]) for k in range(8)]).T
        self.table = 1 / (self.a + np.outer(all_bands, self.b) + r)
        if np.any(self.table <= 0) or np.any(np.diff(self.table, axis=0) <= 0):
            raise ValueError("measured['bands']: the fitted map does not rise with BAND at every tap")

    def f(self, band, tap):
        return float(self.table[band, tap])

    def ring(self, band):
        return discrete.BandRing(self.volts, self.table[band], self.vdd)


# =====================================================================================  calibration
def preset_cycles(settle_s, fref):
    """A preset phase: the logic's PRESET_CYCLES, which the measured settling must fit; ValueError if not
    (the logic would release with the filter off its tap, a sequence the model does not time)."""
    if not settle_s <= PRESET_CYCLES / fref:
        raise ValueError(f"the preset settles in {settle_s * 1e9:.1f} ns, over the logic's {PRESET_CYCLES} REF cycles "
                         f"({PRESET_CYCLES / fref * 1e9:.0f} ns)")
    return PRESET_CYCLES


def band_search(bmap, n, fref):
    """Binary search MSB first at tap 3: keep a bit when DIV counts fewer than the window's REF cycles.

    DIV count in a W-cycle window (divider reset at its start) = floor(f(tap 3) W / (fref N)); it is
    below W exactly when the ring is slower than N fref, so the search ends on the fastest band whose
    tap 3 is below the target.
    """
    band = 0
    for bit, w in zip((4, 3, 2, 1, 0), SEARCH_WINDOWS):
        trial = band | (1 << bit)
        if math.floor(bmap.f(trial, SEARCH_TAP) * w / (fref * n)) < w:
            band = trial
    return band


def trim_code(n, dc, k=TRIM_K, base=ICP_BASE, codes=TRIM_CODES):
    """B + T = round(K N / dc), T clipped to 0..codes-1; returns (T, saturated). Round half up, in integers."""
    if dc <= 0:
        raise ValueError(f"gain count difference dc = {dc} <= 0: calibration fails")
    total = (2 * k * n + dc) // (2 * dc)                      # floor(K N / dc + 1/2)
    t = total - base
    return int(min(max(t, 0), codes - 1)), not (0 <= t <= codes - 1)


def lock_tap(c_lo, c_hi, n, taps=GAIN_TAPS):
    """The tap nearest the target count N * 32, interpolated in ln f between the gain counts at taps 3
    and 7 (`taps`): k = round(3 + 4 ln(32 N / c3) / ln(c7 / c3)), clipped to 0..7. The band search
    leaves the target at or above tap 3, so the lock point lies in the counted span; over taps 3..7
    ln f is close to linear in the tap, while the ring's tuning bends below tap 3 (an S shape): the
    first rule, in ln f between taps 0 and 7, landed a tap low and started relocks up to 12 % off
    (doc/notes/model-02, model-03, model-04). The logic takes the same rule (a comparison of the
    target against c3 (c7/c3)^((k - 3 + 1/2)/4))."""
    if not (c_lo > 0 and c_hi > c_lo):
        raise ValueError(f"gain counts {c_lo} (tap {taps[0]}) and {c_hi} (tap {taps[1]}): need 0 < first < second")
    target = n * GATE_CYCLES
    x = taps[0] + (taps[1] - taps[0]) * math.log(target / c_lo) / math.log(c_hi / c_lo)
    return int(min(max(math.floor(x + 0.5), 0), 7))


def calibrate(bmap, n, fref):
    """Band search, gain counts at taps 3 and 7, trim law, lock tap: the chip's table entry for N."""
    band = band_search(bmap, n, fref)
    gate = GATE_CYCLES / fref                                  # 128 ns at 250 MHz
    lo, hi = GAIN_TAPS
    c_lo = math.floor(bmap.f(band, lo) * gate)
    c_hi = math.floor(bmap.f(band, hi) * gate)
    dc = c_hi - c_lo
    t, sat = trim_code(n, dc)
    tap = lock_tap(c_lo, c_hi, n)
    ring = bmap.ring(band)
    f_target = n * fref
    v_lock = ring.voltage_for(f_target)
    return {"band": band, "c_lo": c_lo, "c_hi": c_hi, "dc": dc, "trim": t, "saturated": sat, "tap": tap,
            "v_tap": float(bmap.volts[tap]), "start_freq_err": bmap.f(band, tap) / f_target - 1,
            "v_lock": float(v_lock), "kvco": float(ring.slope(v_lock)),
            "in_band": bool(bmap.volts[0] <= v_lock <= bmap.volts[-1])}


# =====================================================================================  release
def release(bmap, cal, m, n, r, c1, c2, iu, e0):
    """From the lock tap, PFDEN with BOOST and GEAR: REF cycles until lock (inf if none in RUN_MAX).

    Lock at the later of (a) the logic's lock: the last two 32-cycle DIV counts (sampled on REF rising,
    half a cycle before the REF falling edges) match 32 and LOCKWIN has held 16 cycles since BOOST and
    GEAR ended, and (b) the first cycle from which |e| <= 30 ps for the rest of the run.
    """
    fref = m["fref"]
    pump = discrete.Pump(iu * (m["icp_base"] + cal["trim"]), m["updn_mismatch"], m["boost_gain"])
    loop = discrete.Loop(bmap.ring(cal["band"]), discrete.Filter(r, c1, c2), pump, n, fref, e0,
                         cal["v_tap"], cal["v_tap"], boost=True)
    cycles = 0
    while cycles < RUN_MAX:
        cycles += RUN_CHUNK
        loop.run(cycles)
        e = loop.errors(cycles)
        lock = lock_cycle(e, np.array(loop.div_times), np.array(loop.lockwin_at_ref[:cycles + 1]), fref,
                          loop.gear_off)
        if lock is not None and lock + CONFIRM <= cycles:
            return lock, loop
    return math.inf, loop


def lock_cycle(e, div_times, lockwin, fref, gear_off=0):
    """REF cycle of lock (see release), or None when the run holds none. LOCKWIN's 16 cycles are
    counted from gear_off, the cycle at which BOOST and GEAR ended (None: not yet, no lock)."""
    if gear_off is None:
        return None
    t_ref = 1 / fref
    # the PFD sees DIV against the nearest REF edge: after a cycle slip the loop locks one edge over
    settled = discrete.settle_index((e + t_ref / 2) % t_ref - t_ref / 2, SETTLED_S)
    if settled is None:
        return None
    held, logic = 0, None
    for k in range(len(lockwin)):
        held = held + 1 if lockwin[k] and k >= gear_off else 0
        windows = k // LOCK_WINDOW
        if k % LOCK_WINDOW or windows < LOCK_WINDOWS:
            continue
        ok = True
        for j in range(windows - LOCK_WINDOWS, windows):
            lo, hi = (j * LOCK_WINDOW - 0.5) * t_ref, ((j + 1) * LOCK_WINDOW - 0.5) * t_ref
            count = np.count_nonzero((div_times >= lo) & (div_times < hi))
            ok &= count == LOCK_WINDOW
        if ok and held >= LOCKWIN_HOLD_LOCK:
            logic = k
            break
    if logic is None:
        return None
    return max(logic, settled)


# =====================================================================================  figures
def worst(values):
    """The largest of (value, case) pairs: (value, case). inf counts as the largest."""
    values = list(values)
    if not values:
        raise ValueError("no case to pick the worst from")
    return max(values, key=lambda vc: vc[0])


def least(values):
    """The smallest of (value, case) pairs: (value, case)."""
    values = list(values)
    if not values:
        raise ValueError("no case to pick the least from")
    return min(values, key=lambda vc: vc[0])


def pair_values(m, kr2, kc2):
    """R and C at the crossed pair, and the pump unit Iu = V/R that follows kr: (R, C1, C2, Iu)."""
    return (m["r_ohm"] * kr2 / m["kr"], m["c1_f"] * kc2 / m["kc"], m["c2_f"] * kc2 / m["kc"],
            m["icp_unit_a"] * m["kr"] / kr2)


def figures(measured, verbose=True):
    """cold_lock_us, relock_us, bw_min_mhz, bw_max_mhz, peaking_db, jitter_ps and extras at one corner."""
    m = read_measured(measured)
    fref = m["fref"]
    t_ref = 1 / fref
    bmap = BandMap(m["tap_volts"], m["bands"], m["vdd"])
    cal = {n: calibrate(bmap, n, fref) for n in RATIOS}
    pre0 = preset_cycles(m["preset_settle_s"]["from0"], fref)
    pre_t = preset_cycles(m["preset_settle_s"]["tap_to_tap"], fref)
    # cold start before release: bias start, search (preset, windows), gain (two presets, two gates),
    # lock tap preset
    # lock tap preset; and the RTL's own cycles (the write's edge, the tap and trim computation)
    before = (WRITE_CYCLES + START_CYCLES + pre0 + sum(w + SEARCH_EXTRA for w in SEARCH_WINDOWS)
              + 2 * (pre_t + GATE_CYCLES) + TAP_CYCLES + pre_t)

    bw, pk, pm, rel, by_case = [], [], [], {}, {}
    for kr2, kc2 in PAIRS:
        r, c1, c2, iu = pair_values(m, kr2, kc2)
        for n in RATIOS:
            c = cal[n]
            case = f"N={n} kr={kr2} kc={kc2}"
            lin = linear_figures(LoopValues(iu * (m["icp_base"] + c["trim"]), r, c1, c2, c["kvco"], n, fref))
            by_case[case] = lin
            bw.append((lin["bw_mhz"], case))
            pk.append((lin["peaking_db"], case))
            pm.append((lin["phase_margin_deg"], case))
            t_vco = 1 / (n * fref)
            runs = [(release(bmap, c, m, n, r, c1, c2, iu, x * t_vco)[0], f"{case} e0={x:+g}Tvco")
                    for x in START_PHASES_VCO]
            rel[(n, kr2, kc2)] = worst(runs)
    cold = worst(((before + L) * t_ref * 1e6, case) for L, case in rel.values())
    # relock: a one-step ratio change, up (N-1 -> N) and down (N+1 -> N), from N's table entry
    steps = [(a, b) for a in RATIOS for b in RATIOS if abs(a - b) == 1]
    relock = worst(((WRITE_CYCLES + pre_t + rel[(b, kr2, kc2)][0]) * t_ref * 1e6, f"{a}->{b}: {rel[(b, kr2, kc2)][1]}")
                   for a, b in steps for kr2, kc2 in PAIRS)

    freqs, sources = phase_noise(measured, 12)
    jit = {name: jitter_ps(freqs, l_dbc, 2 * 12 * fref) for name, l_dbc in sources.items()}
    notes = [NOTE_JITTER] + [f"noise: {s}" for s in m["noise"]["notes"]]
    notes += [f"start phases at release: {', '.join(f'{x:+g}' for x in START_PHASES_VCO)} ring periods; "
              f"relock from the target ratio's table entry (the filter is preset to its tap, so up and down "
              f"steps differ only in the target)"]
    for n in RATIOS:
        c = cal[n]
        if c["saturated"]:
            notes.append(f"trim saturated at N={n}: K*N/dc = {TRIM_K}*{n}/{c['dc']}, T = {c['trim']}")
        if not c["in_band"]:
            notes.append(f"N={n}: the lock point lies outside taps 0..7 of band {c['band']} (the map is "
                         f"extended beyond the taps up to 0..VDD: unmeasured)")
    out = {
        "cold_lock_us": cold[0], "relock_us": relock[0],
        "bw_min_mhz": least(bw)[0], "bw_max_mhz": worst(bw)[0], "peaking_db": worst(pk)[0],
        "phase_margin_min_deg": least(pm)[0], "jitter_ps": jit["total"],
        "cold_lock_case": cold[1], "relock_case": relock[1], "bw_min_case": least(bw)[1],
        "bw_max_case": worst(bw)[1], "peaking_case": worst(pk)[1],
        "trim_k": TRIM_K, "preset_cycles_from0": pre0, "preset_cycles_tap": pre_t, "cycles_before_release": before,
        "calibration": cal, "loop_by_case": by_case, "release_cycles": {f"N={n} kr={a} kc={b}": v for (n, a, b), v in rel.items()},
        "jitter_by_source_ps": {k: v for k, v in jit.items() if k != "total"}, "notes": notes,
    }
    out["lock_outside_taps"] = sum(not cal[n]["in_band"] for n in RATIOS)   # ratios locking beyond V_lo..V_hi
    out["trim_saturated"] = sum(cal[n]["saturated"] for n in RATIOS)        # ratios whose trim clipped
    out["start_err_max_pct"] = max(abs(cal[n]["start_freq_err"]) for n in RATIOS) * 100
    for n in RATIOS:
        out[f"band_n{n}"] = cal[n]["band"]
        out[f"trim_n{n}"] = cal[n]["trim"]
        out[f"tap_n{n}"] = cal[n]["tap"]
    if verbose:
        for s in notes:
            print(f"note: {s}")
    return out


# =====================================================================================  noise
def phase_noise(measured, n=12):
    """(freqs_hz, {source: L(f) dBc/Hz at the output 2 N fref}) in closed loop, at this corner's own R, C.

    With G the open loop at the trimmed Icp and the lock point's Kvco, E = 1/(1 + G), T = G/(1 + G),
    and S_phi one-sided at the ring (rad^2/Hz), the ring's phase at the output doubles (x4):
        ring source     S_out = 4 |E|^2 S_ring
        pump            S_out = 4 |2 pi N T / Icp|^2 S_i
        reference       S_out = 4 N^2 |T|^2 * 2 * 10^(floor/10)
        filter R        S_out = 4 |E|^2 4kTR |C1 / (C1 + C2 + j w R C1 C2)|^2 (2 pi Kvco / w)^2
        doubler, buffer S_out as given
    and L(f) = S_out / 2 (small angles).
    """
    m = read_measured(measured)
    fref = m["fref"]
    bmap = BandMap(m["tap_volts"], m["bands"], m["vdd"])
    c = calibrate(bmap, n, fref)
    icp = m["icp_unit_a"] * (m["icp_base"] + c["trim"])
    v = LoopValues(icp, m["r_ohm"], m["c1_f"], m["c2_f"], c["kvco"], n, fref)
    nz = m["noise"]
    f = nz["freqs"]
    w = 2 * math.pi * f
    g = response(open_loop(v), f)
    e2 = np.abs(1 / (1 + g)) ** 2
    t2 = np.abs(g / (1 + g)) ** 2
    s_out = {}
    for name, s in nz["vco_sources"].items():
        s_out[name] = 4 * e2 * s
    s_out["cp"] = 4 * (2 * math.pi * n / icp) ** 2 * t2 * nz["cp_current"]
    s_out["ref"] = 4 * n ** 2 * t2 * 2 * 10 ** (nz["ref_floor_dbc"] / 10)
    kelvin = m["temp"] + 273.15
    hv2 = np.abs(m["c1_f"] / (m["c1_f"] + m["c2_f"] + 1j * w * m["r_ohm"] * m["c1_f"] * m["c2_f"])) ** 2
    s_out["lpf_r"] = 4 * e2 * 4 * K_BOLTZMANN * kelvin * m["r_ohm"] * hv2 * (2 * math.pi * c["kvco"] / w) ** 2
    for name, s in nz["out_additive"].items():
        s_out[name] = np.asarray(s, float)
    total = sum(s_out.values())
    s_out["total"] = total
    with np.errstate(divide="ignore"):
        return f.copy(), {k: 10 * np.log10(s / 2) for k, s in s_out.items()}


def jitter_ps(freqs, l_dbc, f_out, band=JITTER_BAND):
    """sqrt(2 * integral of L(f) df over the band) / (2 pi f_out), in ps.

    L is integrated as a power law between grid points: L = L_i (f/f_i)^a on [f_i, f_i+1].
    """
    f = np.asarray(freqs, float)
    lin = 10 ** (np.asarray(l_dbc, float) / 10)
    lo, hi = band
    if f[0] > lo * (1 + 1e-9) or f[-1] < hi * (1 - 1e-9):
        raise ValueError(f"noise grid {f[0]:g}..{f[-1]:g} Hz does not span {lo:g}..{hi:g} Hz")
    # clip the grid to the band, interpolating log L over log f at the ends
    lf, ll = np.log(f), np.log(np.maximum(lin, 1e-300))
    inner = (f > lo) & (f < hi)
    fg = np.concatenate([[lo], f[inner], [hi]])
    lg = np.exp(np.interp(np.log(fg), lf, ll))
    total = 0.0
    for f1, f2, l1, l2 in zip(fg[:-1], fg[1:], lg[:-1], lg[1:]):
        if l1 <= 1e-300 or l2 <= 1e-300:
            total += 0.5 * (l1 + l2) * (f2 - f1)
            continue
        a = math.log(l2 / l1) / math.log(f2 / f1)
        if abs(a + 1) < 1e-9:
            total += l1 * f1 * math.log(f2 / f1)
        else:
            total += l1 * f1 / (a + 1) * ((f2 / f1) ** (a + 1) - 1)
    return math.sqrt(2 * total) / (2 * math.pi * f_out) * 1e12


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m model.corner MEASURED.json", file=sys.stderr)
        return 2
    with open(argv[0]) as fh:
        measured = json.load(fh)
    try:
        out = figures(measured)
    except ValueError as exc:
        print(f"model.corner: {exc}", file=sys.stderr)
        return 2
    for k, v in out.items():
        if isinstance(v, (int, float)) and not isinstance(v, bool):
            print(f"{k} = {v:.6g}")
    for k in ("cold_lock_case", "relock_case", "bw_min_case", "bw_max_case", "peaking_case"):
        print(f"# {k}: {out[k]}")
    for k, v in out["jitter_by_source_ps"].items():
        print(f"# jitter from {k}: {v:.4g} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
