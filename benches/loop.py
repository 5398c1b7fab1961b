#!/usr/bin/env python3
# --------------------------------------------------------------------------------------------------
# benches/loop.py: bench loop (two runs), and the model bench
# --------------------------------------------------------------------------------------------------
# python3 benches/loop.py [loop]   the loop bench (signoff's `loop`)
# python3 benches/loop.py model    the model bench (signoff's `model`)
# python3 benches/loop.py --full   the whole loop on transistors, 40 REF cycles (make loop-full)
# Phase error: DIV's falling edge less REF's at the PFD's pins (positive: DIV lags).

import os
import re
import resource
import sys
import time

import numpy as np

import kvco
import measure
import ngrun
import ring
import settle

sys.path.insert(0, str(ngrun.ROOT))
from model import corner as model_corner  # noqa: E402  (the trim law's one home)

N = 12
F_REF = 250e6
T_REF = 1 / F_REF
TARGET = N * F_REF

# ---- trim law ------------------------------------------------------------------------------
# K is the design constant of B+T = round(K*N/dc), dc the gain counts at tap 7 less tap 3:
# Kvco = dc/(WINDOW*(V7 - V3)), so B+T = G*N*WINDOW*(V7 - V3)/(Iu*dc) for a target loop gain G.
WINDOW = 32 * T_REF         # gain counter window, 128 ns
# The trim law and its constants have one home, model/corner.py (the logic copies them):
# B+T = round(K*N/dc), T clipped to 0..31 and saturation flagged.
K_TRIM, ICP_BASE = model_corner.TRIM_K, model_corner.ICP_BASE

# ---- ring runs ------------------------------------------------------------------------------------
SEARCH_BANDS = (16, 24, 31)  # tap 3 at these bands predicts the search's band (1/f quadratic in the code)
# The band that the search picked at each corner in the recorded runs. The
# first ring run measures it and the band above at tap 3, and in the same run its taps 0..7: the search's
# rule (the fastest band not faster than the target at tap 3) is confirmed on those two points, and a
# wrong guess costs one more run, from the band that the two points predict (next_band). A corner not
# listed starts from the search run at SEARCH_BANDS. A guess never sets a figure: each one is measured.
GUESS = {"tt": 26, "ss": 30, "ff": 19}   # on vco_v2i's rvt input (loop benches integ4-loop-ss, -ff, datasheet loop_tt; model-05)
# The ring runs hold the bias cell out of the deck, as the model bench's ring runs do (benches/kvco.py):
# VCTRL steps through the bias's own tap voltages and NBV sits at its level, both from the bias's
# operating point at this corner (blocks.bias_op: EN and PRE high, VPRE loaded by the lpf and the ring's
# converter), from bench sources. In the deck the bias was 64 of 154 devices (about 40 % of every step)
# and its filtered NBV start held the first point 24-50 ns (ring.START_AT); from sources the ring runs
# within 0.2 % of its frequency 1.6 ns after the supply (doc/notes/model-bench-03). The bias itself is
# judged on transistors in the settling run (its start from EN, PRE driving VPRE through the lpf) and in
# the transistor run (NB, NBV and VPRE in the whole loop).
RING_START = 5e-9           # the first point's first window begins here (checked: START_AGREE). Hazard: the bank's
                            # floating plates (bits set at 1.2 ns) settle slowly; at ss 125 C, band 31, the 4x ring ran
                            # 3.078 / 3.061 / 3.055 / 3.053 GHz at 2, 3, 5, 8 ns, and kvco's 2.5 ns failed the check (loop-14)
BAND_SETTLE = 0.5e-9        # a band change settles in < 0.5 ns
TAP_SETTLE = BAND_SETTLE + kvco.TAP_SETTLE  # a tap change: VCTRL's step is centred 0.1 ns in, its RC 0.1 ns
TAP_AT = kvco.VCTRL_AT      # VCTRL's step is centred this long after its point begins (kvco.ring_lines; the bank bits' 40 ps)
START_AGREE = 1e-3          # the first point, measured twice, must agree within this share
RING_STEPS = ring.STEPS      # largest time step (55 a cycle of a 6 GHz output) and the rerun's; below 0 C
RING_STEPS_COLD = ring.STEPS_COLD  # ring.py's cold steps (3 ps stalled in every ff -40 C run: loop-07, loop-10;
                                   # with the bias out of the deck as well: band 20 in a scratch run, loop-11)

# ---- transistor run -------------------------------------------------------------------------------
RELEASE = 10e-9             # RSTB and the REF trigger armed here, at every corner. NBV and the bias's start window are
                            # preset (in lock, settle.BIAS_NODES), so the wait is the ring's own start and NB's: at ff -40 C the ring was
                            # within 0.01 % of its lock-state offset by 1 ns and NB by 3 ns (loop-09); it was 38-40 ns
                            # while NBV charged from 0 V through the start window
EN_RISE = 1e-12             # EN's ramp starts here (30 ps edge), the supply being up from the start: while EN is low
                            # the bias's start switch (NS1) joins the preset NBV to its diode node, which starts at
                            # 0 V; with EN at 1.2 ns NBV lost 22 mV and the ring ran 28 % slow (ff -40 C, loop-09)
COLD = 0.0                  # a corner below this temperature (C) takes the _COLD steps
PROBE_SKIP = 1e-9           # the open-loop probe: the ring's frequency from this long after the release (the divider
PROBE_GUARD = 0.3e-9        # running, as in lock; in a CI run at ff the ring's offset moved 0.3 mV when it started,
                            # loop-09) to this long before the first judged REF edge, where the pump first acts
OPEN_LOOP_LIMIT = 0.01      # fails beyond 1 %
STEP_LAG = 150e-12          # the phase step: REF falls this long before DIV's next fall (DIV lags)
CYCLES = 11                 # REF edges judged: edge 0 (the step) and ten cycles after it
TAIL = 0.5e-9               # the run ends this long after release + (CYCLES + 1) reference cycles: the last judged REF
                            # edge comes ~1.1 ns before (DIV's first fall ~2.9 ns after the release, its edge <= 0.2 ns
                            # after REF's); 1.5 ns ran a nanosecond that no figure reads (loop-12)
POWER_CYCLES = 8            # power over the last 8 cycles
NBV_HOLD = 1e-9             # NBV held at its preset this long: 10 x ron*CF (10 ohm, 10 pF)
SIGN_DEADBAND = 10e-12      # a correction's sign is judged only where |phase error| > 10 ps (static offset <= 5 ps)
STEPS = [3e-12, 2e-12]
STEPS_COLD = [2e-12, 1.5e-12]  # below 0 C: 3 ps stalled in the bias's start at ff -40 C (loop-07)
PRESET_IGNORED = re.compile(r"(?im)^.*IC on non-existent node.*$")
GCNT_LINE = re.compile(r"(?im)^\s*xgcnt\s.*\bgcnt\s*$")
FIN_GATE = 0.045e-15        # gate capacitance per fin at l = 20n (vco.spice: 0.35 fF for a 4+4-fin inverter)

FULL_CYCLES = 40            # --full: reference cycles after release, the last 16 judged
FULL_T_RSTB = 20e-9
FULL_START_LAG = 250e-12


class BenchError(Exception):
    """The bench's own checks: the ring off its target, a garbled input."""


def cpu_minutes():
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime) / 60


# ---- calibration, as the logic will do it ---------------------------------------------------------

def counts(freqs, window=WINDOW):
    """The gain counter's count of each frequency in one window (whole cycles, rounded down)."""
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or len(freqs) == 0 or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise BenchError(f"counts need positive frequencies, not {freqs}")
    return np.floor(freqs * window).astype(int)


def lock_tap(c3, c7, n):
    """The lock tap from the gain counts at taps 3 and 7, by the law's rule (model.corner.lock_tap:
    interpolated in ln f over taps 3..7, clipped to 0..7)."""
    if not (isinstance(c3, (int, np.integer)) and isinstance(c7, (int, np.integer))):
        raise BenchError(f"counts must be whole numbers, not {c3!r}, {c7!r}")
    if c7 <= c3:
        raise BenchError(f"dc = {c7 - c3} <= 0: the ring does not speed up from tap 3 to tap 7")
    return model_corner.lock_tap(int(c3), int(c7), n)


def trim_code(n, dc):
    """T from the law (model.corner.trim_code); returns (T, saturated). dc must be a positive count."""
    if not isinstance(dc, (int, np.integer)) or dc <= 0:
        raise BenchError(f"dc must be a positive count, not {dc!r}")
    return model_corner.trim_code(n, int(dc))


# ---- ring runs at the corner ----------------------------------------------------------------------

def schedule(points, start, corner=None):
    """(start, stop) of each point's measuring window and the run's end. The first point is held to
    `start` and measured over its last two windows (returned first, the earlier one as an extra entry);
    each later point settles (BAND_SETTLE, or TAP_SETTLE where the tap changes) and is measured for
    ring.measuring(band, corner, tap): two periods of the slowest ring its band and tap reach at any
    corner."""
    band0, tap0 = points[0]
    m0 = ring.measuring(band0, corner, tap0)
    windows = [(start - 2 * m0, start - m0), (start - m0, start)]
    now = start
    for k in range(1, len(points)):
        band, tap = points[k]
        now += (TAP_SETTLE if tap != points[k - 1][1] else BAND_SETTLE)
        length = ring.measuring(band, corner, tap)
        windows.append((now, now + length))
        now += length
    return windows, now


def ring_deck(corner, points, name, step, bias):
    """Ring, doubler and output buffer into the spine; CK drives the divider's input load. The supply
    rises smoothly from 0 (operating point at 0 V); VCTRL steps through the bias's tap voltages
    (bias["vpre"], one a tap) behind 100 ohm and C2's 1 pF, NBV is bias["nbv"] behind 1 k and 0.1 pF,
    rising with the supply; the bank bits step smoothly, each low until the supply is up: the model
    bench's ring run (kvco.ring_lines) on the loop's schedule."""
    vdd = corner.vdd
    windows, stop = schedule(points, start_time(corner, points), corner)
    begins = [0.0] + [w[0] - (TAP_SETTLE if points[k][1] != points[k - 1][1] else BAND_SETTLE)
                      for k, w in zip(range(1, len(points)), windows[2:])]
    vpre = [float(v) for v in bias["vpre"]]
    if len(vpre) != 8 or not all(0 < v < vdd for v in vpre) or not 0 < bias["nbv"] < vdd:
        raise BenchError(f"the bias's operating point is garbled: VPRE {vpre}, NBV {bias['nbv']}")
    lines = [f"* loop bench ring run {name}: (band, tap) {list(points)} at {corner.name}; VCTRL and NBV from the "
             "bias's operating point"]
    lines += kvco.ring_lines(corner, points, begins, vpre, bias["nbv"])
    lines += ngrun.tran_tail(stop, step, name, ["vctrl", "ck"])
    return "\n".join(lines) + "\n"


def start_time(corner, points):
    """The end of the first point's dwell: RING_START, then its two windows (schedule)."""
    band, tap = points[0]
    return RING_START + 2 * ring.measuring(band, corner, tap)


def release_time(corner):
    return RELEASE


def read_points(table, vdd, points, start, corner=None, vpre=None):
    """[(vctrl, f_ring)] for each point; the first point's two windows must agree (started). Each
    point's VCTRL must sit near its tap's voltage (ring.tap_volts), and within kvco.TAP_TOLERANCE of
    VDD of the bias's own (`vpre`, one a tap) where given: its source got there."""
    windows, _ = schedule(points, start, corner)
    t, hyst = table["time"], 0.1 * vdd
    ck = measure.crossings(t, table["ck"], vdd / 2, "rise", hyst)
    found = []
    for k, (start, stop) in enumerate(windows):
        band, tap = points[max(0, k - 1)]
        edges = ck[(ck >= start) & (ck <= stop)]
        if len(edges) < 2:      # a window of two periods of the slowest ring holds two rising edges
            raise ngrun.RunError(f"band {band}, tap {tap}: the ring stopped ({len(edges)} edges in {(stop - start) * 1e9:.2f} ns)")
        mask = (t >= start) & (t <= stop)
        held = table["vctrl"][mask]
        if abs(held[-1] - held[0]) > ring.SETTLED:
            raise ngrun.RunError(f"band {band}, tap {tap}: VCTRL moved {1e3 * (held[-1] - held[0]):.1f} mV while measured: not settled")
        vctrl = float(np.trapezoid(held, t[mask]) / (t[mask][-1] - t[mask][0]))
        if abs(vctrl - ring.tap_volts(vdd, tap)) > ring.TAP_TOLERANCE * vdd:
            raise ngrun.RunError(f"band {band}, tap {tap}: VCTRL is {vctrl:.3f} V, not near its tap's {ring.tap_volts(vdd, tap):.3f} V")
        if vpre is not None and abs(vctrl - vpre[tap]) > kvco.TAP_TOLERANCE * vdd:
            raise ngrun.RunError(f"band {band}, tap {tap}: VCTRL is {vctrl:.4f} V, not the bias's {vpre[tap]:.4f} V")
        found.append((vctrl, measure.frequency(edges, len(edges) - 1)))
    (_, f_early), (_, f_late) = found[0], found[1]
    if abs(f_late / f_early - 1) > START_AGREE:
        raise ngrun.RunError(f"band {points[0][0]}, tap {points[0][1]}: {f_early / 1e9:.5f} then {f_late / 1e9:.5f} GHz: "
                             "the ring had not settled by the end of the start")
    return found[1:]


def ring_steps(corner):
    return RING_STEPS_COLD if corner.temp < COLD else RING_STEPS


def ring_bias(corner, folder):
    """The bias's operating point at this corner (blocks.bias_op: VPRE at taps 0..7, NBV), printed."""
    if str(ngrun.ROOT) not in sys.path:
        sys.path.insert(0, str(ngrun.ROOT))
    import blocks
    bias = blocks.bias_op(corner, folder)
    print(f"# ring runs: the bias's operating point: NBV {bias['nbv']:.5f} V, VPRE at taps 0..7 "
          + ", ".join(f"{v:.4f}" for v in bias["vpre"]) + " V")
    return bias


def ring_points(corner, folder, points, name):
    bias = ring_bias(corner, folder)
    ngrun.run_stepped(lambda step: ring_deck(corner, points, name, step, bias), ring_steps(corner), folder, name)
    return read_points(ngrun.read_table(folder / f"{name}.txt", ["vctrl", "ck"]), corner.vdd, points,
                       start_time(corner, points), corner, bias["vpre"])


def kvco_at(volts, freqs, v):
    """The ring's gain dF/dVCTRL at v (Hz/V): the slope at v of a cubic spline through the taps (scipy,
    not-a-knot). The model's ring is linear about the lock point, so its gain is the tuning curve's
    slope there; the chord between the two taps around it (ring.solve) read 3-6 % off it, the curve
    being convex (loop-09). v must lie within the taps, and the taps must rise."""
    from scipy.interpolate import CubicSpline
    volts, freqs = np.asarray(volts, dtype=float), np.asarray(freqs, dtype=float)
    if volts.ndim != 1 or volts.shape != freqs.shape or len(volts) < 4 or not np.all(np.isfinite(volts)) or not np.all(np.isfinite(freqs)):
        raise BenchError(f"kvco_at needs four taps or more of volts and frequencies, not {volts} and {freqs}")
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(freqs) <= 0):
        raise BenchError("the ring's frequency does not rise with VCTRL over the taps")
    if not (np.isfinite(v) and volts[0] <= v <= volts[-1]):
        raise BenchError(f"{v} V is outside the taps {volts[0]:.4f}..{volts[-1]:.4f} V")
    slope = float(CubicSpline(volts, freqs)(v, 1))
    if slope <= 0:
        raise BenchError(f"the spline through the taps falls at {v:.4f} V")
    return slope


def predict_band(bands, freqs, target):
    """The fastest band whose predicted tap-3 frequency is not above target: 1/f through the measured
    bands as a polynomial in the code (degree len - 1), clipped to 0..31."""
    bands, freqs = np.asarray(bands, dtype=float), np.asarray(freqs, dtype=float)
    if len(bands) != len(freqs) or len(bands) < 2 or np.any(freqs <= 0) or not np.all(np.isfinite(freqs)):
        raise BenchError(f"band prediction needs positive frequencies at two bands or more, not {freqs}")
    if np.any(np.diff(freqs[np.argsort(bands)]) <= 0):
        raise BenchError("the ring's frequency does not rise with the band")
    fit = np.polyfit(bands, 1 / freqs, len(bands) - 1)
    below = [b for b in range(32) if 1 / np.polyval(fit, b) <= target]
    return max(below) if below else 0


def next_band(band, f_band, f_above, target):
    """The band to measure next when `band` is not the search's answer: 1/f is linear in the code
    (the band plan), so the two measured bands at tap 3 (f_above None at band 31: one band
    down) predict it; always at least one band away, in the direction that the measurement shows."""
    if not (np.isfinite(f_band) and f_band > 0) or (f_above is not None and not (np.isfinite(f_above) and f_above > f_band)):
        raise BenchError(f"band {band}: tap-3 frequencies {f_band}, {f_above} do not rise with the band")
    if f_band > target:
        if band == 0:
            raise BenchError(f"band 0 runs {f_band / 1e9:.4f} GHz at tap {ring.TAP}, above the target: no band below")
        if f_above is None:
            return band - 1
        step = 1 / f_above - 1 / f_band                     # negative: 1/f falls as the code rises
        return int(np.clip(min(band - 1, np.floor(band + (1 / target - 1 / f_band) / step)), 0, 31))
    if f_above is None or f_above > target:
        raise BenchError(f"band {band} is the search's answer; no next band")
    step = 1 / f_above - 1 / f_band
    return int(np.clip(max(band + 1, np.floor(band + (1 / target - 1 / f_band) / step)), 0, 31))


BAND_TAPS = [3, 4, 5, 6, 7, 2, 1, 0]   # a band's taps in the order run: from the search tap, seven tap changes


def band_points(band):
    """The points of a band run: the band above at tap 3 first (none at 31), then band at BAND_TAPS."""
    return ([(band + 1, ring.TAP)] if band < 31 else []) + [(band, k) for k in BAND_TAPS]


def band_run(corner, folder, band, target):
    """One ring run at band_points(band). Returns (answer, f_band, f_above, taps [(vctrl, f)] in tap
    order 0..7), answer True when band is the search's (tap 3 not above target, the band above is)."""
    points = band_points(band)
    found = dict(zip(points, ring_points(corner, folder, points, f"band{band}")))
    f_band, f_above = found[(band, ring.TAP)][1], (found[(band + 1, ring.TAP)][1] if band < 31 else None)
    print(f"# ring run band{band}: band {band} at tap {ring.TAP}: {f_band / 1e9:.4f} GHz"
          + (f", band {band + 1}: {f_above / 1e9:.4f} GHz" if f_above is not None else ""))
    answer = f_band <= target and (f_above is None or f_above > target)
    return answer, f_band, f_above, [found[(band, k)] for k in range(8)]


def search(corner, folder, target):
    """The search's band and its taps 0..7 [(vctrl, f)]: one ring run when the corner's GUESS holds,
    two or three otherwise (a search run at SEARCH_BANDS first where the corner has no guess)."""
    band = GUESS.get(corner.name)
    if band is None:
        found = ring_points(corner, folder, [(b, ring.TAP) for b in SEARCH_BANDS], "search")
        for b, (_, f) in zip(SEARCH_BANDS, found):
            print(f"# ring run search: band {b} at tap {ring.TAP}: {f / 1e9:.4f} GHz")
        band = predict_band(SEARCH_BANDS, [f for _, f in found], target)
    else:
        print(f"# ring runs: band {band} first, the search's band at {corner.name} in the recorded runs; confirmed below")
    for attempt in range(3):
        answer, f_band, f_above, taps = band_run(corner, folder, band, target)
        if answer:
            return band, taps
        band = next_band(band, f_band, f_above, target)
        print(f"# search: band {band} next (the last run's two bands at tap {ring.TAP} predict it)")
    raise BenchError("the band search did not settle on a band in three runs")


# ---- transistor run -------------------------------------------------------------------------------

def gcnt_load(cells_text):
    """Gate fins on the gain counter's CK input (subckt gcnt of the leaf netlist) times FIN_GATE."""
    body = re.search(r"(?ims)^\.subckt\s+gcnt\s+(.*?)^\.ends", cells_text)
    if not body:
        raise BenchError("spice/kilnpll.spice instantiates gcnt, but the leaf netlist has no .subckt gcnt")
    lines = body[1].replace("\n+", " ").split("\n")
    ports = lines[0].split()
    if "CK" not in [p.upper() for p in ports]:
        raise BenchError(f"gcnt has no CK port: {ports}")
    fins = 0
    for line in lines[1:]:
        words = line.split()
        if len(words) >= 6 and words[0][0].upper() in "NM" and words[2].upper() == "CK":
            nfin = re.search(r"(?i)\bnfin\s*=\s*([0-9.]+)", line)
            mult = re.search(r"(?i)\bm\s*=\s*([0-9.]+)", line)
            if not nfin:
                raise BenchError(f"gcnt: no nfin on {line.strip()}")
            fins += float(nfin[1]) * (float(mult[1]) if mult else 1)
    if fins == 0:
        raise BenchError("gcnt: no device gate on CK")
    return fins * FIN_GATE


def top_text(cells_text, text=None):
    """spice/kilnpll.spice (or `text`) for the transistor run: the idle gain counter (xgcnt, when the
    top has it) replaced by its CK input's gate load (and a wire), its outputs C0..C9 tied low."""
    text = (ngrun.ROOT / "spice" / "kilnpll.spice").read_text() if text is None else text
    hits = GCNT_LINE.findall(text)
    if not hits:
        return text, 0.0
    if len(hits) > 1:
        raise BenchError("spice/kilnpll.spice instantiates gcnt more than once")
    load = gcnt_load(cells_text)
    stand_in = "\n".join([f"* the idle gain counter's clock load in its place (loop bench): {load * 1e15:.3f} fF of gate",
                          f"CGCNT CK VSS {{{load * 1e15:.4f}f*kc}}", "CGCNTW CK VSS {cw}"]
                         + [f"VGCNT{k} C{k} VSS 0" for k in range(10)])
    return GCNT_LINE.sub(stand_in, text), load


def ports():
    top = (ngrun.ROOT / "spice" / "kilnpll.spice").read_text().replace("\n+", " ")
    found = re.search(r"(?im)^\.subckt\s+kilnpll\s+(.*)$", top)
    if not found:
        raise BenchError("spice/kilnpll.spice has no .subckt kilnpll")
    return found[1].split()


def bit_levels(band, trim, tap, n):
    p = n - 8
    return ({f"B{k}": (band >> k) & 1 for k in range(5)} | {f"T{k}": (trim >> k) & 1 for k in range(5)}
            | {f"P{k}": (p >> k) & 1 for k in range(3)} | {f"SEL{k}": (tap >> k) & 1 for k in range(3)})


def dut_line(names):
    return "xdut " + " ".join("vdd" if p == "VDD" else "0" if p == "VSS" else p.lower() for p in names) + " kilnpll"


TRANSISTOR_VECTORS = ["ref", "div", "clkout", "xdut.vctrl", "xdut.xlpf.x", "xdut.ck", "i(vdd)"]
METER = "vm_"               # a block's supply meter: a 0 V source in series with its VDD pin
METERED = [("kilnpll.spice", "kilnpll", "xdut"), ("vco.spice", "vco", "xdut.xvco")]


def metered(text, subckt):
    """`text` with every instance of .subckt `subckt` whose first pin is VDD fed through a meter of its
    own (METER + instance, from VDD to VDD_instance), and those instances' names in order."""
    lines = text.split("\n")
    begin = next((i for i, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{subckt}\s", line)), None)
    if begin is None:
        raise BenchError(f"no .subckt {subckt} to meter")
    end = next((i for i in range(begin + 1, len(lines)) if re.match(r"(?i)^\.ends\b", lines[i])), None)
    if end is None:
        raise BenchError(f".subckt {subckt} has no .ends")
    out, names = lines[:begin + 1], []
    for line in lines[begin + 1:end]:
        words = line.split()
        if len(words) > 2 and words[0][0] in "xX" and words[1] == "VDD":
            name = words[0].lower()
            names.append(name)
            out += [f"{METER}{name} VDD VDD_{name} 0", re.sub(r"^(\s*\S+\s+)VDD\b", rf"\g<1>VDD_{name}", line)]
        else:
            out.append(line)
    if not names:
        raise BenchError(f".subckt {subckt} has no instance on VDD to meter")
    return "\n".join(out + lines[end:]), names


def meters(cells_text):
    """The transistor run's supply meters: [(block, vector)], the top's instances first, then the vco's."""
    found = []
    for level, subckt, path in METERED:
        text = (ngrun.ROOT / "spice" / level).read_text()
        if subckt == "kilnpll":
            text, _ = top_text(cells_text, text)
        inside = path.partition(".")[2]
        found += [(f"{inside}.{name}" if inside else name, f"i(v.{path}.{METER}{name})") for name in metered(text, subckt)[1]]
    return found


def block_powers(t, table, vdd, start, stop, blocks):
    """{block: mean power (W)} over [start, stop] from each block's meter column, and the rest of the
    supply's power: the total less the top's meters (the bench's own loads on VDD)."""
    missing = [name for name in blocks if name not in table]
    if missing:
        raise BenchError(f"the transistor run wrote no meter for {', '.join(missing)}")
    power = {name: measure.mean_power(t, table[name], vdd, start, stop) for name in blocks}
    total = measure.mean_power(t, -table["idd"], vdd, start, stop)
    top = sum(power[name] for name in blocks if "." not in name)
    return power, total - top


def transistor_steps(corner):
    return STEPS_COLD if corner.temp < COLD else STEPS


def nbv_hold(slow_nodes):
    """NBV held at its preset through a switch for the ring's start (NBV_HOLD), then let go. Hazard: the
    run's first step kicks NBV through vco_v2i's gates on it (+1.3 to +1.5 mV at tt with the 20x converter, VP, VN and
    the degeneration node preset or not) and CF holds the kick for RF*CF = 0.8 ms: the ring ran 1.5 %
    fast in the open-loop probe (doc/notes/loop-13). The chip's NBV is settled before PRE falls."""
    if not slow_nodes or "nbv" not in slow_nodes:
        return []
    return [f"vnbvhold nbv_hold 0 DC {slow_nodes['nbv']:.5f}",
            f"vnbvgate nbv_gate 0 PWL(0 1 {NBV_HOLD:.4e} 1 {NBV_HOLD + 50e-12:.4e} 0)",
            "snbvhold xdut.nbv nbv_hold nbv_gate 0 nbv_sw", ".model nbv_sw sw vt=0.5 vh=0.1 ron=10 roff=1e13"]


def transistor_deck(corner, cells_text, band, trim, tap, v_c1, v_c2, step, slow_nodes=None):
    """The whole loop on transistors, started in lock: C1 (xlpf.x), C2 (VCTRL) and the pump's and the
    bias's slow nodes (`slow_nodes`, {"xcp.ng": volts, "nbv": volts, ...}, the settling run's names of
    settle.SLOW_NODES, each under xdut here) preset, uic."""
    vdd = corner.vdd
    text, load = metered(top_text(cells_text)[0], "kilnpll")[0], top_text(cells_text)[1]
    vco_text = metered((ngrun.ROOT / "spice" / "vco.spice").read_text(), "vco")[0]
    vectors = TRANSISTOR_VECTORS + [vector for _, vector in meters(cells_text)]
    release = release_time(corner)
    levels = dict(EN=[(0, 0), (EN_RISE, 1)], RSTB=[(0, 0), (release, 1)], PRE=0, GEAR=0, BOOST=0, GATE=0,
                  **bit_levels(band, trim, tap, N))
    # DIV first falls ~3 ns after RSTB (first cut: 2.96 ns at tt; 2.91 at ff -40 C, loop-12); the last judged edge
    # ~47 ns after the release, and the run ends TAIL after 48 ns
    t_stop = release + (CYCLES + 1) * T_REF + TAIL
    lines = [f"* loop bench transistor run at {corner.name}: N = {N}, band {band}, trim {trim}, C1 {v_c1:.5f} V, C2 {v_c2:.5f} V",
             corner.includes(), "* spice/vco.spice, each instance on a supply meter of its own", vco_text,
             f'.include "{ngrun.ROOT / "spice" / "behavioural.spice"}"', "* spice/kilnpll.spice, metered so", text,
             # supply up from the start, no operating point (uic): only C1, C2 and the slow nodes are preset
             f"vdd vdd 0 {vdd}", dut_line(ports()),
             # REF and PFDEN from the bench's trigger on DIV's first fall after the release (ref_step)
             f"xref vdd 0 div arm ref_s pfden_s ref_step lag={STEP_LAG:.4e} tref={T_REF:.4e}",
             "rref ref_s ref 200", "rpfden pfden_s pfden 500", "cpfden_drv pfden 0 1f",
             *settle.pins(vdd, dict(ARM=[(0, 0), (release, 1)], **levels)),
             "cspine clkout 0 {cspine}",
             "cdiv div 0 {0.5f*kc}", "clockwin lockwin 0 {0.5f*kc}",
             *(f"cc{k} c{k} 0 {{0.5f*kc}}" for k in range(10)),
             *nbv_hold(slow_nodes),
             f".ic v(xdut.vctrl)={v_c2:.5f} v(xdut.xlpf.x)={v_c1:.5f}"
             + "".join(f" v(xdut.{node})={volts:.5f}" for node, volts in sorted((slow_nodes or {}).items())),
             f".tran 1p {t_stop:.6e} 0 {step:.3g} uic",
             ".control", "set numdgt=12",
             "save " + " ".join(v if v.startswith("i(") else f"v({v})" for v in vectors),
             "run", "rusage all", "set wr_singlescale", "set wr_vecnames",
             "wrdata transistor.txt " + " ".join(v if v.startswith("i(") else f"v({v})" for v in vectors),
             ".endc", ".end"]
    return "\n".join(lines) + "\n", load


def probe_window(release, first_ref):
    """(start, stop) of the open-loop probe: the divider released and running, the pump not yet acting."""
    start, stop = release + PROBE_SKIP, first_ref - PROBE_GUARD
    if stop - start < 1e-9:
        raise measure.MeasureError(f"the open-loop probe {start * 1e9:.2f}..{stop * 1e9:.2f} ns is under 1 ns")
    return start, stop


def open_loop(t, ck, vdd, start, stop):
    """The ring's frequency over the probe window (start, stop), from CK's rising edges."""
    edges = measure.crossings(t, ck, vdd / 2, "rise", 0.1 * vdd)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise measure.MeasureError(f"{len(edges)} ring edges in the probe {start * 1e9:.2f}..{stop * 1e9:.2f} ns: the ring has not started")
    return measure.frequency(edges, len(edges) - 1)


def check_presets(log):
    """ngspice ignores an .ic on a node that is not there, with a warning only: a preset lost that way
    would start the run out of lock unseen."""
    if bad := PRESET_IGNORED.search(log):
        raise ngrun.RunError(f"transistor run: {bad[0].strip()}")


def charges(t, v_c1, v_c2, refs, c1, c2, period=T_REF):
    """Charge into C1 and C2 over each REF edge's cycle [r - T/2, r + T/2]: C1*dV(C1) + C2*dV(C2)."""
    t = np.asarray(t, dtype=float)
    refs = np.asarray(refs, dtype=float)
    if len(refs) == 0 or refs[0] - period / 2 < t[0] or refs[-1] + period / 2 > t[-1]:
        raise measure.MeasureError("a correction's cycle is not inside the run")
    a, b = refs - period / 2, refs + period / 2
    return c1 * (np.interp(b, t, v_c1) - np.interp(a, t, v_c1)) + c2 * (np.interp(b, t, v_c2) - np.interp(a, t, v_c2))


def sign_errors(errors, charge, deadband=SIGN_DEADBAND):
    """Cycles whose correction has the sign opposite to the phase error's (DIV late, positive error:
    the pump must charge, VCTRL up); errors within the deadband are not judged."""
    errors, charge = np.asarray(errors, dtype=float), np.asarray(charge, dtype=float)
    if errors.shape != charge.shape or errors.ndim != 1 or len(errors) == 0:
        raise measure.MeasureError(f"phase errors {errors.shape} and charges {charge.shape} must be equal 1-D arrays")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charge))):
        raise measure.MeasureError("a phase error or a charge is not a number")
    judged = np.abs(errors) > deadband
    return int(np.sum(judged & (np.sign(charge) != np.sign(errors))))


def count_err(refs, outs, errors, charge, n=N):
    """Output-count errors (windows between REF edges without 2N output rising edges) plus sign errors."""
    return measure.count_errors(refs, outs, 2 * n) + sign_errors(errors, charge)


def model_gap_pct(model_errors, measured):
    """Largest |model - transistor| phase error over the edges both have, as % of the step (edge 0)."""
    model_errors, measured = np.asarray(model_errors, dtype=float), np.asarray(measured, dtype=float)
    if model_errors.ndim != 1 or measured.ndim != 1 or len(measured) < 2:
        raise measure.MeasureError("the model and the transistor run need two edges or more each")
    if len(model_errors) < len(measured):
        raise measure.MeasureError(f"the model gave {len(model_errors)} edges for {len(measured)} measured")
    if not (np.all(np.isfinite(model_errors)) and np.all(np.isfinite(measured))):
        raise measure.MeasureError("a model or measured phase error is not a number")
    if abs(measured[0]) < 1e-12:
        raise measure.MeasureError("no phase step at edge 0")
    return float(100 * np.max(np.abs(model_errors[:len(measured)] - measured)) / abs(measured[0]))


def model_comparison(corner, folder, trim, kvco, f_open, probe, t, v_c1, v_c2, refs, errors):
    """model.loop.phase_step_response with the transistor run's values, from its first judged REF
    edge: Icp from blocks.pump at this trim (BOOST off), R, C1, C2 from blocks.filter_values, Kvco of
    the ring runs at the lock point (kvco_at), N. v1 and v2 are C1 and C2 at that edge less the transistor
    ring's lock voltage (VCTRL over the open-loop probe `probe` (start, stop) less the ring's offset
    there / Kvco).
    Returns (gap %, the model's errors, the values, v1, v2). A missing model function or model fails."""
    # the model bench's functions (benches/blocks.py) and the model (model/loop.py)
    if str(ngrun.ROOT) not in sys.path:
        sys.path.insert(0, str(ngrun.ROOT))
    import blocks
    from model.loop import LoopValues, phase_step_response
    pump = blocks.pump(corner, folder, trim)
    passive = blocks.filter_values(corner)
    values = LoopValues(icp=pump["icp_a"], r=passive["r_ohm"], c1=passive["c1_f"], c2=passive["c2_f"], kvco=kvco, n=N, fref=F_REF)
    inside = (t >= probe[0]) & (t <= probe[1])
    if not np.any(inside):
        raise measure.MeasureError("no samples in the open-loop probe")
    v_lock = float(np.mean(np.asarray(v_c2)[inside])) - (f_open - TARGET) / kvco
    v1 = float(np.interp(refs[0], t, v_c1)) - v_lock
    v2 = float(np.interp(refs[0], t, v_c2)) - v_lock
    response = phase_step_response(values, float(errors[0]), len(errors) - 1, v1=v1, v2=v2)
    return model_gap_pct(response, errors), np.asarray(response, dtype=float), values, v1, v2


def read_transistor(table, vdd, release):
    t, hyst = table["time"], 0.05 * vdd
    refs = measure.crossings(t, table["ref"], vdd / 2, "fall", hyst)
    refs = refs[refs > release]
    divs = measure.crossings(t, table["div"], vdd / 2, "fall", hyst)
    outs = measure.crossings(t, table["clkout"], vdd / 2, "rise", hyst)
    return t, refs, divs, outs


# ---- the bench ------------------------------------------------------------------------------------

def part(name, began):
    spent = cpu_minutes() - began
    print(f"# cpu of {name}: {spent:.2f} min", flush=True)
    return spent


def loop_bench():
    corner = ngrun.Corner()
    folder = corner.folder
    clock = cpu_minutes()

    # 1. ring runs
    band, taps = search(corner, folder, TARGET)
    volts = np.array([v for v, _ in taps])
    freqs = np.array([f for _, f in taps])
    if np.any(np.diff(freqs) <= 0):
        raise BenchError("the ring's frequency does not rise over taps 0..7")
    print(f"# ring run band{band}: taps " + ", ".join(f"{v:.4f} V {f / 1e9:.4f} GHz" for v, f in zip(volts, freqs)))
    v_lock, chord = ring.solve(volts, freqs, TARGET)
    kvco = kvco_at(volts, freqs, v_lock)
    print(f"# ring runs: VCTRL for {TARGET / 1e9:.3f} GHz {v_lock:.4f} V, Kvco there {kvco / 1e9:.3f} GHz/V "
          f"(the spline's slope; the taps' chord {chord / 1e9:.3f})")
    cpu_ring = part("the ring runs", clock)

    # 2. calibration
    c = counts(freqs)
    dc = int(c[7] - c[3])
    tap = lock_tap(int(c[3]), int(c[7]), N)
    trim, saturated = trim_code(N, dc)
    print(f"# calibration: counts {c[3]} (tap 3) and {c[7]} (tap 7) in {WINDOW * 1e9:.0f} ns, dc {dc}; lock tap {tap} "
          f"({freqs[tap] / 1e9:.4f} GHz, {100 * (freqs[tap] / TARGET - 1):+.2f} % off); K {K_TRIM} (model/corner.py, "
          f"from {model_corner.TARGET_LOOP_GAIN / 1e3:g} mA*MHz/V), B+T = round(K*N/dc) = {round(K_TRIM * N / dc)}, T = {trim}" + (" (saturated)" if saturated else ""))

    # 3. settling run
    clock = cpu_minutes()
    table, fig = settle.run(corner, folder, volts, freqs, N, tap, trim)
    for k, (r, e) in enumerate(zip(fig["refs"], fig["errors"])):
        if k < 40 or k % 10 == 0 or k >= len(fig["refs"]) - settle.JUDGED - 1:
            i = np.searchsorted(table["time"], r)
            print(f"# settling cycle {k:3d}: REF {r * 1e9:9.3f} ns, error {e * 1e12:8.2f} ps, VCTRL {table['vctrl'][i]:.4f} V, "
                  f"BOOST {int(table['boost'][i] > corner.vdd / 2)}, LOCKWIN run {table['gcount'][i]:.0f}")
    print(f"# settling run: {len(fig['refs'])} cycles after release; settled C1 {fig['v_c1']:.5f} V, C2 {fig['v_c2']:.5f} V, "
          + ", ".join(f"{node} {volts:.4f} V" for node, volts in fig["slow_nodes"].items()))
    print(f"# settling run: the last {settle.JUDGED} errors within {fig['spread'] * 1e12:.2f} ps of each other "
          f"(settled: under {settle.STILL_PS * 1e12:g} ps)")
    if fig["spread"] > settle.STILL_PS:
        raise BenchError(f"the settling run's error had not stopped moving by its end: its last {settle.JUDGED} errors "
                         f"span {fig['spread'] * 1e12:.2f} ps, over {settle.STILL_PS * 1e12:g} ps")
    if sorted(fig["slow_nodes"]) != sorted(settle.SLOW_NODES):
        raise BenchError(f"the settling run left the slow nodes {sorted(fig['slow_nodes'])}, not {settle.SLOW_NODES}")
    cpu_settle = part("the settling run", clock)

    # 4. transistor run
    clock = cpu_minutes()
    cells_text = corner.netlist.read_text()
    log, _ = ngrun.run_stepped(lambda step: transistor_deck(corner, cells_text, band, trim, tap, fig["v_c1"], fig["v_c2"], step,
                                                            fig["slow_nodes"])[0], transistor_steps(corner), folder, "transistor")
    check_presets(log)
    blocks = [name for name, _ in meters(cells_text)]
    table = ngrun.read_table(folder / "transistor.txt", ["ref", "div", "clkout", "vctrl", "c1", "ck", "idd"] + blocks)
    _, load = transistor_deck(corner, cells_text, band, trim, tap, fig["v_c1"], fig["v_c2"], STEPS[0])
    release = release_time(corner)
    t, refs, divs, outs = read_transistor(table, corner.vdd, release)
    if len(refs) < CYCLES + 1:
        raise ngrun.RunError(f"{len(refs)} reference edges after release, the trigger's and {CYCLES} wanted")
    refs = refs[1:CYCLES + 1]           # the first is the trigger's own, with PFDEN still low
    probe = probe_window(release, refs[0])
    f_open = open_loop(t, table["ck"], corner.vdd, *probe)
    print(f"# transistor run: gain counter {'replaced by %.3f fF of CK load' % (load * 1e15) if load else 'in the deck (no xgcnt line)'}")
    print(f"# transistor run, open loop ({probe[0] * 1e9:.2f}..{probe[1] * 1e9:.2f} ns: divider running, pump idle): ring "
          f"{f_open / 1e9:.5f} GHz, {100 * (f_open / TARGET - 1):+.3f} % off {TARGET / 1e9:.3f}")
    if abs(f_open / TARGET - 1) > OPEN_LOOP_LIMIT:
        raise BenchError(f"open-loop ring at {f_open / 1e9:.5f} GHz, more than 1 % off {TARGET / 1e9:.3f} GHz")
    errors = measure.phase_errors(refs, divs, T_REF)
    filt = parse_lpf(cells_text, corner.params["kr"], corner.params["kc"])
    charge = charges(t, table["c1"], table["vctrl"], refs[:-1], filt["c1_f"], filt["c2_f"])
    outs_err = measure.count_errors(refs, outs, 2 * N)
    signs = sign_errors(errors[:-1], charge)
    power = measure.mean_power(t, -table["idd"], corner.vdd, refs[-1 - POWER_CYCLES], refs[-1])
    by_block, rest = block_powers(t, table, corner.vdd, refs[-1 - POWER_CYCLES], refs[-1], blocks)
    for k, (r, e) in enumerate(zip(refs, errors)):
        q = f", charge {charge[k] * 1e15:8.2f} fC" if k < len(charge) else ""
        print(f"# transistor cycle {k:2d}: REF {r * 1e9:8.3f} ns, error {e * 1e12:8.2f} ps, VCTRL {np.interp(r, t, table['vctrl']):.4f} V{q}")
    print(f"# transistor run: {outs_err} output-count and {signs} sign errors")
    cpu_transistor = part("the transistor run", clock)

    print("# settling run (pfd, cp, lpf, bias on transistors; ring and divider fitted to this corner's ring runs):")
    ngrun.print_figure("start_phase_ps", fig["start_phase"] * 1e12)
    print("# settling run, the last 16 reference cycles:")
    ngrun.print_figure("lock_phase_ps", fig["lock_phase"] * 1e12)
    print(f"# transistor run (whole loop on transistors, {CYCLES - 1} cycles after a {errors[0] * 1e12:.0f} ps step): "
          "output-count and sign errors")
    ngrun.print_figure("count_err", outs_err + signs)
    print(f"# transistor run, supply power over its last {POWER_CYCLES} cycles:")
    ngrun.print_figure("power_mw", power * 1e3)
    print(f"# transistor run, power by block over the same cycles (each instance's supply meter; the vco's inside "
          f"it; the rest is the bench's own load on the supply, {rest * 1e3:.4f} mW):")
    for name, watts in by_block.items():
        ngrun.print_figure(f"power_{name.replace('.', '_')}_mw", watts * 1e3)
    print(f"# cpu minutes so far: ring runs {cpu_ring:.2f}, settling run {cpu_settle:.2f}, transistor run {cpu_transistor:.2f}; "
          f"all {cpu_minutes():.2f}", flush=True)

    # 5. the model against the transistor run
    clock = cpu_minutes()
    gap, response, values, v1, v2 = model_comparison(corner, folder, trim, kvco, f_open, probe, t, table["c1"],
                                                     table["vctrl"], refs, errors)
    print(f"# model: {values}, v1 {v1 * 1e3:.2f} mV, v2 {v2 * 1e3:.2f} mV; errors " + ", ".join(f"{e * 1e12:.1f}" for e in response) + " ps")
    cpu_model = part("the model comparison", clock)

    print("# model (model.loop.phase_step_response) against the transistor run, largest gap as % of the step:")
    ngrun.print_figure("model_err_pct", gap)
    print(f"# cpu minutes: ring runs {cpu_ring:.2f}, settling run {cpu_settle:.2f}, transistor run {cpu_transistor:.2f}, "
          f"model comparison {cpu_model:.2f}")
    print("# this bench run (ring runs, settling, transistor, model; python and ngspice):")
    ngrun.print_figure("cpu_min", cpu_minutes())


def parse_lpf(cells_text, kr, kc):
    """R (R1 + R2), C1 and C2 of the lpf cell from the leaf netlist, times kr and kc."""
    body = re.search(r"(?ims)^\.subckt\s+lpf\s+(.*?)^\.ends", cells_text)
    if not body:
        raise BenchError("the leaf netlist has no .subckt lpf")
    found = {}
    for name in ("R1", "R2", "C1", "C2"):
        line = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)([a-z]*)\*(kr|kc)\}}", body[1])
        if not line:
            raise BenchError(f"lpf: no {name} of the form {{value*kr}} or {{value*kc}}")
        scale = {"": 1, "k": 1e3, "meg": 1e6, "p": 1e-12, "f": 1e-15, "n": 1e-9}.get(line[2].lower())
        if scale is None:
            raise BenchError(f"lpf: unit {line[2]!r} of {name} not read")
        found[name] = float(line[1]) * scale * (kr if line[3] == "kr" else kc)
    return dict(r_ohm=found["R1"] + found["R2"], c1_f=found["C1"], c2_f=found["C2"])


# ---- --full: the old whole-transistor loop (make loop-full) -----------------------------------------

def full_deck(corner, band, trim, vctrl, ref_delay, t_release, t_stop, step):
    vdd = corner.vdd
    levels = dict(EN=[(0, 0), (ring.EN_AT, 1)], PFDEN=[(0, 0), (t_release, 1)], RSTB=[(0, 0), (FULL_T_RSTB, 1)],
                  PRE=0, GEAR=0, BOOST=0, GATE=0, **bit_levels(band, trim, 0, N))
    text = (ngrun.ROOT / "spice" / "kilnpll.spice").read_text()
    lines = [f"* loop bench --full at {corner.name}: N = {N}, band {band}, trim {trim}, VCTRL preset {vctrl:.4f} V",
             corner.includes("vco.spice"), text, f"vdd vdd 0 {vdd}", dut_line(ports()),
             f"vref ref_s 0 PULSE({vdd} 0 {ref_delay:.6e} 20p 20p {T_REF / 2 - 20e-12:.6e} {T_REF:.6e})",
             "rref ref_s ref 200", *settle.pins(vdd, levels),
             "cspine clkout 0 {cspine}", "cdiv div 0 {0.5f*kc}", "clockwin lockwin 0 {0.5f*kc}",
             *(f"cc{k} c{k} 0 {{0.5f*kc}}" for k in range(10)),
             f".ic v(xdut.vctrl)={vctrl:.5f} v(xdut.xlpf.x)={vctrl:.5f}",
             f".tran 1p {t_stop:.6e} 0 {step:.3g} uic",
             ".control", "set numdgt=12", "save v(ref) v(div) v(clkout) v(xdut.vctrl) i(vdd)", "run", "rusage all",
             "set wr_singlescale", "set wr_vecnames", "wrdata loop.txt v(ref) v(div) v(clkout) v(xdut.vctrl) i(vdd)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def full_bench():
    """The whole loop on transistors (gain counter in), VCTRL preset by .ic to the lock voltage of this
    corner's ring runs, trim from the law, DIV started FULL_START_LAG behind REF, FULL_CYCLES cycles."""
    corner = ngrun.Corner()
    folder = corner.folder
    band, taps = search(corner, folder, TARGET)
    volts, freqs = np.array([v for v, _ in taps]), np.array([f for _, f in taps])
    vctrl, kvco = ring.solve(volts, freqs, TARGET)
    c = counts(freqs)
    trim, _ = trim_code(N, int(c[7] - c[3]))
    print(f"# --full: band {band}, trim {trim}, VCTRL {vctrl:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V")
    probe_stop = FULL_T_RSTB + 1.5 * T_REF
    ngrun.run_stepped(lambda step: full_deck(corner, band, trim, vctrl, 1e-9, probe_stop + 1e-9, probe_stop, step), STEPS, folder, "loop_open")
    table = ngrun.read_table(folder / "loop.txt", ["ref", "div", "clkout", "vctrl", "idd"])
    falls = measure.crossings(table["time"], table["div"], corner.vdd / 2, "fall", 0.05 * corner.vdd)
    falls = falls[falls > FULL_T_RSTB + 1e-9]
    if len(falls) == 0:
        raise ngrun.RunError("the divider gave no falling edge after its release")
    ck = measure.crossings(table["time"], table["clkout"], corner.vdd / 2, "rise", 0.05 * corner.vdd)
    f_out = measure.frequency(ck[ck > FULL_T_RSTB], len(ck[ck > FULL_T_RSTB]) - 1)
    print(f"# --full open loop: output {f_out / 1e9:.5f} GHz")
    if abs(f_out / (2 * TARGET) - 1) > OPEN_LOOP_LIMIT:
        raise BenchError(f"open-loop output at {f_out / 1e9:.5f} GHz, more than 1 % off {2 * TARGET / 1e9:.3f} GHz")
    ref_fall = falls[0] + 2 * T_REF - FULL_START_LAG
    ref_delay = ref_fall - 10e-12 - T_REF * np.floor((ref_fall - 10e-12 - 0.5e-9) / T_REF)
    t_release = ref_fall - 1e-9
    t_stop = ref_fall + (FULL_CYCLES - 1) * T_REF + 1e-9
    ngrun.run_stepped(lambda step: full_deck(corner, band, trim, vctrl, ref_delay, t_release, t_stop, step), STEPS, folder, "loop")
    table = ngrun.read_table(folder / "loop.txt", ["ref", "div", "clkout", "vctrl", "idd"])
    t, hyst = table["time"], 0.05 * corner.vdd
    refs = measure.crossings(t, table["ref"], corner.vdd / 2, "fall", hyst)
    refs = refs[refs > t_release][:FULL_CYCLES]
    errors = measure.phase_errors(refs, measure.crossings(t, table["div"], corner.vdd / 2, "fall", hyst), T_REF)
    judged = refs[-17:]
    outs = measure.crossings(t, table["clkout"], corner.vdd / 2, "rise", hyst)
    for k, (r, e) in enumerate(zip(refs, errors)):
        print(f"# --full cycle {k:2d}: REF {r * 1e9:9.4f} ns, phase error {e * 1e12:8.2f} ps, VCTRL {np.interp(r, t, table['vctrl']):.4f} V")
    print("# --full run (whole loop on transistors, counter in):")
    ngrun.print_figure("start_phase_ps", errors[0] * 1e12)
    ngrun.print_figure("lock_phase_ps", float(np.max(np.abs(errors[-16:]))) * 1e12)
    ngrun.print_figure("count_err", measure.count_errors(judged, outs, 2 * N))
    ngrun.print_figure("power_mw", measure.mean_power(t, -table["idd"], corner.vdd, judged[0], judged[-1]) * 1e3)
    ngrun.print_figure("cpu_min", cpu_minutes())


def main(argv):
    # `make loop-full` starts the bench through signoff, whose command takes no argument: LOOP_FULL=1
    mode = argv[0] if argv else ("--full" if os.environ.get("LOOP_FULL") == "1" else "loop")
    if mode == "model":
        import blocks
        return blocks.model_main()
    if mode == "--full":
        return full_bench()
    if mode != "loop" or len(argv) > 1:
        sys.exit(f"loop: usage: loop.py [loop | model | --full], not {' '.join(argv)}")
    return loop_bench()


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ngrun.RunError, measure.MeasureError, BenchError) as error:
        sys.exit(f"loop: {error}")
    except ImportError as error:
        sys.exit(f"loop: the model comparison cannot run: {error}")
