#!/usr/bin/env python3
# --------------------------------------------------------------------------------------------------
# benches/blocks.py: the model bench's block runs on transistors
# --------------------------------------------------------------------------------------------------
# python3 benches/loop.py model   (signoff's bench `model`)

import importlib.util
import json
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import additive  # noqa: E402
import isf  # noqa: E402
import kvco  # noqa: E402
import lpfread  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402
import noise  # noqa: E402
import ring  # noqa: E402
import spicerun  # noqa: E402

FREF = 250e6
TARGETS = {"2g": 2.0e9, "3g": 3.0e9}
TRIM_MID = 16          # the pump code for mismatch, BOOST and noise: the trim law's mid-code
LOCK_TAP = 4           # the centre tap (SEL while locked; PRE is low then)
SETTLE_BAND = 2e-3     # V: preset settled when VCTRL and C1 are within this of the tap
PRESET_SEGMENT = 120e-9   # each preset step (30 REF cycles; the logic allows 20)
PRESET_STEPS = [100e-12, 50e-12, 40e-12, 30e-12, 10e-12]  # largest time step, and the finer ones a stalled run is
                          # repeated at. Hazard: at ff -40 C the run stalls at EN's edge (1.2-1.3 ns) at some limits
                          # and not others: 100, 70, 50, 25 and 20 ps stalled, 40, 30 and 10 ran (d8cea97's cells;
                          # the first cut's stalled at 100 and 25, ran at 50); a stall there costs under a CPU second
                                  # (tt: 100 ps and 50 ps read the same to 0.1 ns; 200 ps stalled)
REF_FLOOR_DBC = -150.0


def cpu_minutes():
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime) / 60


class Clock:
    """CPU minutes of each part of the bench (own and children's CPU)."""

    def __init__(self):
        self.parts, self.last = {}, cpu_minutes()

    def lap(self, part):
        now = cpu_minutes()
        self.parts[part] = self.parts.get(part, 0.0) + now - self.last
        self.last = now


def tap_bits(tap):
    return [(tap >> bit) & 1 for bit in range(3)]


# ---- bias ----------------------------------------------------------------------------------------

def bias_op(corner, folder):
    """{'vpre': [8], 'nbv': float, 'nb': float}: the bias at EN and PRE high, each tap, VPRE loaded by
    the lpf (PRE high) and the ring's vco_v2i (operating points)."""
    vdd = corner.vdd
    lines = ["* bias_op: bias at taps 0..7", corner.includes(), f"vdd vdd 0 DC {vdd}", f"ven en 0 DC {vdd}",
             f"vpre pre 0 DC {vdd}", "vgear gear 0 DC 0"]
    lines += [f"vs{bit} sel{bit} 0 DC 0" for bit in range(3)]
    lines += ["xbias vdd 0 en pre sel0 sel1 sel2 nb nbv vpre bias", "xlpf vdd 0 vctrl vpre pre gear lpf",
              "xv2i vdd 0 vctrl nbv vn vp vco_v2i", ".control"]
    for tap in range(8):
        lines += [f"alter vs{bit} dc={vdd * b}" for bit, b in enumerate(tap_bits(tap))]
        lines += ["op", "print v(vpre) v(vctrl) v(nbv) v(nb)"]
    lines += [".endc", ".end"]
    found, _ = spicerun.run_analysis("\n".join(lines) + "\n", folder, "bias_op",
                                     values=["v(vpre)", "v(vctrl)", "v(nbv)", "v(nb)"])
    if any(len(v) != 8 for v in found.values()):
        raise ngrun.RunError("bias_op: not every tap printed")
    vpre = np.array(found["v(vpre)"])
    if np.any(np.diff(vpre) <= 0):
        raise measure.MeasureError(f"bias_op: VPRE does not rise with the tap: {np.round(vpre, 4)}")
    return {"vpre": vpre, "vctrl": np.array(found["v(vctrl)"]), "nbv": float(np.median(found["v(nbv)"])),
            "nb": float(np.median(found["v(nb)"]))}


# ---- ring tuning ---------------------------------------------------------------------------------

def search_run(corner, folder, tap_volts, nbv):
    """The search run: the ring's tap-3 frequency at each band of kvco.SEARCH_BANDS (Hz)."""
    # one period of the slowest ring this band can be at any corner (ring.SLOWEST, 1/f linear in band)
    periods = {b: 1 / ring.SLOWEST[0] + (1 / ring.SLOWEST[1] - 1 / ring.SLOWEST[0]) * b / 31 for b in kvco.SEARCH_BANDS}
    periods = {b: p / kvco.MEASURE_PERIODS for b, p in periods.items()}
    points = [(b, ring.TAP) for b in kvco.SEARCH_BANDS[::-1]]
    found = kvco.run(corner, folder, points, periods, tap_volts, nbv, "search", steps=kvco.steps(corner))
    found = found[::-1]
    for band, (v, f) in zip(kvco.SEARCH_BANDS, found):
        print(f"# search run: band {band} at tap {ring.TAP}: VCTRL {v:.4f} V, ring {f / 1e9:.4f} GHz")
    return [f for _, f in found]


def search_picks(freqs, run="search run"):
    """The search's picks {key: band}, the fit of 1/f over every band, and how each search ends (printed
    as found by `run`; run=None prints nothing)."""
    picks, ends, fitted = {}, {}, None
    for key, target in TARGETS.items():
        picks[key], fitted, ends[key] = kvco.pick_band(kvco.SEARCH_BANDS, freqs, target)
        if run:
            print_rail(run, target, picks[key], ends[key])
    return picks, fitted, ends


def print_rail(run, target, band, end):
    if end:
        print(f"# {run}: {target / 1e9:.1f} GHz: the search ends on band {band} ({end}): a rail band, "
              "cal_fail only where the gain counts put the target outside its taps (rtl/README.md); the band and "
              "its neighbour are measured all the same")


def ring_tuning(corner, folder, clock, tap_volts, nbv):
    """Search bands, then the tuning run: (bands {band: [f at taps 0..7]}, VCTRL of each tap, picks, ends).
    At a point of kvco.RECORDED the tuning run starts from the recorded bands, with no search run; a
    recorded pick that the run's own tap-3 frequencies do not confirm brings the search run after all."""
    record = kvco.recorded(corner)
    if record is None:
        picks, fitted, ends = search_picks(search_run(corner, folder, tap_volts, nbv))
    else:
        # the recorded search's frequencies size the windows as its fit would; the picks are the bands the
        # recorded tuning runs settled on, confirmed below on this run's own tap-3 frequencies
        freqs, recorded_picks = record
        _, fitted, ends = search_picks(freqs, run=None)
        picks = dict(recorded_picks)
        print(f"# tune run: bands {picks['2g']} and {picks['3g']} first, the recorded runs' picks at this point "
              "(no search run); confirmed below on the tap-3 frequencies of this run")
    clock.lap("search")
    table, volts = {}, {}
    for attempt in range(3):
        wanted = sorted({b for pick in picks.values() for b in (pick - 1, pick, pick + 1) if 0 <= b <= 31})
        # a pick moved by the check below needs only the bands not yet measured (each in a run of its own
        # start; a whole second tuning run cost 91 CPU seconds at tt: model-bench-08)
        bands = [b for b in wanted if b not in table]
        periods = {b: 1 / fitted[b] for b in bands}
        # tap-major from tap 7, where the ring starts fastest; bands up, then down
        points = [(b, k) for i, k in enumerate(range(7, -1, -1)) for b in (bands if i % 2 == 0 else bands[::-1])]
        if points:
            found = kvco.run(corner, folder, points, periods, tap_volts, nbv, f"tune{attempt}", steps=kvco.steps(corner))
            for b in bands:
                table[b], volts[b] = [None] * 8, [None] * 8
            for (b, k), (v, f) in zip(points, found):
                table[b][k], volts[b][k] = f, v
        # each pick checked by the search's rule on the measured tap-3 frequencies of the band and the next
        tap3 = {b: row[ring.TAP] for b, row in table.items()}
        steps = {}
        for key, target in TARGETS.items():
            steps[key], ends[key] = kvco.confirm(picks[key], tap3, target)
        if not any(steps.values()):
            break
        if record is not None:
            print("# tune run: a recorded pick does not hold here (" + ", ".join(
                f"band {picks[key]} for {TARGETS[key] / 1e9:.1f} GHz" for key, step in steps.items() if step)
                + "); the search run follows")
            record = None
            clock.lap("tune")
            picks, fitted, ends = search_picks(search_run(corner, folder, tap_volts, nbv))
            clock.lap("search")
            continue
        for key, step in steps.items():
            if step:
                print(f"# tune run: the fit's band {picks[key]} for {TARGETS[key] / 1e9:.1f} GHz is off by one; "
                      f"band {picks[key] + step}")
                picks[key] += step
    else:
        raise kvco.SearchError("the picked bands did not settle in three tuning runs")
    if record is not None:
        for key, target in TARGETS.items():
            print_rail("tune run", target, picks[key], ends[key])
    clock.lap("tune")
    # the bands of the final picks and their neighbours, as one tuning run of those bands would give
    wanted = sorted({b for pick in picks.values() for b in (pick - 1, pick, pick + 1) if 0 <= b <= 31})
    return ({b: table[b] for b in wanted}, [float(np.mean([volts[b][k] for b in wanted])) for k in range(8)],
            picks, ends)


def kvco_at(tap_volts, freqs, target):
    """Lock VCTRL and Kvco (Hz/V) of a band at target, interpolated between taps (ring.solve), and
    whether the target lies outside the band's taps 0..7; then the end tap pair nearest the target
    gives the slope and VCTRL is that end tap's."""
    freqs = np.asarray(freqs, float)
    if freqs[0] <= target <= freqs[-1]:
        return (*ring.solve(tap_volts, freqs, target), False)
    if np.any(np.diff(freqs) <= 0):
        raise measure.MeasureError("the ring's frequency does not rise with VCTRL over the taps")
    k = 0 if target < freqs[0] else len(freqs) - 1
    pair = (0, 1) if k == 0 else (k - 1, k)
    slope = (freqs[pair[1]] - freqs[pair[0]]) / (tap_volts[pair[1]] - tap_volts[pair[0]])
    return float(tap_volts[k]), float(slope), True


# ---- pump ----------------------------------------------------------------------------------------

def _pump_deck(corner, cases, name):
    """bias + cp, OUT held by vout; each case (tap voltage, code, up, dn, boost) an operating point."""
    vdd = corner.vdd
    # rshunt: 10 Gohm from every node to ground (70 pA at most, beside currents of uA) lets the
    # operating points converge at ff -40 C, where gmin and source stepping both fail with the
    # supply up (model-bench-07)
    lines = [f"* {name}: pump currents", corner.includes(), ".options rshunt=1e10", f"vdd vdd 0 DC {vdd}", f"ven en 0 DC {vdd}",
             "vpre pre 0 DC 0", "xbias vdd 0 en pre 0 0 0 nb nbv vpre bias", "cvpre vpre 0 {76p*kc}",
             "cnbv nbv 0 {5f*kc}"]
    for pin in ("up", "upb", "dn", "dnb", "boost", "t0", "t1", "t2", "t3", "t4"):
        lines.append(f"v{pin} {pin} 0 DC 0")
    lines += ["xcp vdd 0 up upb dn dnb nb t0 t1 t2 t3 t4 boost out cp", "vout out 0 DC 0.35", ".control"]
    for volts, code, up, dn, boost in cases:
        level = {"up": up, "upb": 1 - up, "dn": dn, "dnb": 1 - dn, "boost": boost}
        level.update({f"t{bit}": (code >> bit) & 1 for bit in range(5)})
        lines += [f"alter v{pin} dc={vdd * value}" for pin, value in level.items()]
        lines += [f"alter vout dc={volts:.6f}", "op", "print i(vout)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_currents(corner, folder, cases, name="pump_op"):
    """Current into OUT (A, positive when the pump sources it) for each case."""
    found, _ = spicerun.run_analysis(_pump_deck(corner, cases, name), folder, name, values=["i(vout)"])
    currents = found["i(vout)"]
    if len(currents) != len(cases):
        raise ngrun.RunError(f"{name}: {len(currents)} currents for {len(cases)} cases")
    # ngspice's i(vout) flows from OUT through the source to ground: the pump's sourced current
    return np.array(currents)


def pump(corner, folder, trim, taps=None):
    """dict(icp_a, updn_mismatch, boost_gain, up, dn) at code `trim`: icp_a the mean of UP's and DN's
    current at the centre tap, updn_mismatch (I_up - I_dn)/mean signed, the worst over taps 0..7,
    boost_gain Icp with BOOST over Icp without at the centre tap."""
    taps = [ring.tap_volts(corner.vdd, k) for k in range(8)] if taps is None else list(taps)
    cases = [(v, trim, 1, 0, 0) for v in taps] + [(v, trim, 0, 1, 0) for v in taps]
    cases += [(taps[LOCK_TAP], trim, 1, 0, 1), (taps[LOCK_TAP], trim, 0, 1, 1)]
    i = pump_currents(corner, folder, cases, name=f"pump_op{trim}")
    up, dn = i[:8], -i[8:16]
    if np.any(up <= 0) or np.any(dn <= 0):
        raise measure.MeasureError(f"pump at code {trim}: UP or DN does not drive its way (up {up}, dn {dn})")
    mismatch = mismatch_worst(up, dn)
    icp = (up[LOCK_TAP] + dn[LOCK_TAP]) / 2
    boost = (i[16] - i[17]) / 2 / icp
    return {"icp_a": float(icp), "updn_mismatch": mismatch, "boost_gain": float(boost), "up": up, "dn": dn}


def mismatch_worst(up, dn):
    """(I_up - I_dn)/mean of the two at each tap; the one of largest magnitude, sign kept."""
    up, dn = np.asarray(up, float), np.asarray(dn, float)
    return measure.worst((up - dn) / ((up + dn) / 2))


def unit_and_base(i_low, i_high, code_low, code_high):
    """Icp = Iu*(B + T): Iu and B (rounded, with the unrounded value) from the currents at two codes."""
    if code_high <= code_low or i_high <= i_low or i_low <= 0:
        raise measure.MeasureError(f"pump currents {i_low:g} A at {code_low}, {i_high:g} A at {code_high} "
                                   "do not rise with the code")
    unit = (i_high - i_low) / (code_high - code_low)
    base = i_low / unit - code_low
    return unit, int(round(base)), base


def pfd_pulse(corner, folder, nb, vctrl, trim):
    """Width (s) of the PFD's UP and DN pulses at zero phase error, mean of the two, at half swing:
    pfd driving the pump, REF and DIV falling together through 200 ohm with 20 ps edges, at 2 ns
    (EN at 0.5 ns: both flip-flops reset, as in every locked cycle after its reset)."""
    vdd = corner.vdd
    wave = f"PULSE({vdd} 0 2n 20p 20p 2n 4n)"
    lines = ["* pfd_pulse: reset pulse at zero phase error", corner.includes(),
             f"bvdd vdd 0 V={vdd}*0.5*(1+tanh((time-0.3e-9)/0.1e-9))",
             f"vref ref_s 0 {wave}", "rref ref_s ref 200", f"vdiv div_s 0 {wave}", "rdiv div_s div 200"]
    lines += ngrun.driver("en", f"PWL(0 0 0.5n 0 0.53n {vdd})")
    lines += ["xpfd vdd 0 ref div en up upb dn dnb lockwin pfd", "clw lockwin 0 {0.35f*kc}",
              f"vnb nb 0 DC {nb:.6f}", "vboost boost 0 DC 0"]
    lines += [f"vt{bit} t{bit} 0 DC {vdd if trim >> bit & 1 else 0}" for bit in range(5)]
    lines += ["xcp vdd 0 up upb dn dnb nb t0 t1 t2 t3 t4 boost out cp", f"vout out 0 DC {vctrl:.6f}",
              ".tran 1p 3.3n 0 2p", ".control", "save v(up) v(dn)", "run", "set wr_singlescale",
              "set wr_vecnames", "wrdata pfd_pulse.txt v(up) v(dn)", ".endc", ".end"]
    try:
        ngrun.run("\n".join(lines) + "\n", folder, "pfd_pulse")
    except ngrun.RunError as error:
        if not spicerun.OP_FAILED.search(str(error)):
            raise
        # Hazard: at the ss -40 C crossing the operating point on the supply's 0.2 % start fails; the
        # run starts from 0 V instead (uic), the supply ramping as before, and a failure there fails
        print(f"# pfd_pulse: no operating point ({str(error).splitlines()[0][:160]}); again from 0 V (uic)", flush=True)
        lines[lines.index(".tran 1p 3.3n 0 2p")] = ".tran 1p 3.3n 0 2p uic"
        ngrun.run("\n".join(lines) + "\n", folder, "pfd_pulse")
    table = ngrun.read_table(Path(folder) / "pfd_pulse.txt", ["up", "dn"])
    widths = []
    for key in ("up", "dn"):
        t, v = table["time"], table[key]
        rise = measure.crossings(t, v, vdd / 2, "rise")
        fall = measure.crossings(t, v, vdd / 2, "fall")
        rise, fall = rise[rise > 1.5e-9], fall[fall > 1.5e-9]
        if len(rise) != 1 or len(fall) != 1 or fall[0] <= rise[0]:
            raise measure.MeasureError(f"pfd_pulse: no single {key.upper()} pulse after the edges at 2 ns")
        widths.append(fall[0] - rise[0])
    return float(np.mean(widths))


# ---- preset --------------------------------------------------------------------------------------

def preset(corner, folder, targets):
    """Worst settling (s) of VCTRL and C1 to within SETTLE_BAND of the tap: from 0 V after EN (taps 0,
    7 and 4) and tap to tap (0->7, 7->0 twice each, 4->0, 0->3). Three bias + lpf copies, A: taps 0,
    7, 0; B: 7, 0, 7; C: 4, 0, 3, each step PRESET_SEGMENT long; targets: VPRE at each tap by
    operating point. C's moves end at mid taps, where the PRE switch into C1 is weakest: at ss -40 C
    they take longer than the full swings (doc/notes/lpf-01-filter-and-preset.md)."""
    vdd = corner.vdd
    en_at = ring.EN_AT
    starts = [en_at + 0.3e-9 + k * PRESET_SEGMENT for k in range(3)]
    stop = starts[-1] + PRESET_SEGMENT
    sequences = {"a": [0, 7, 0], "b": [7, 0, 7], "c": [4, 0, 3]}
    lines = ["* preset: VPRE drives C1 + C2 from 0 V after EN, and tap to tap", corner.includes(),
             f"bvdd vdd 0 V={vdd}*0.5*(1+tanh((time-{ring.VDD_UP:.3e})/0.1e-9))"]
    lines += ngrun.driver("en", f"PWL(0 0 {en_at:.3e} 0 {en_at + 0.3e-9:.3e} {vdd})")
    lines += ngrun.driver("pre", f"PWL(0 0 {en_at:.3e} 0 {en_at + 0.03e-9:.3e} {vdd})")
    lines += ["vgear gear 0 DC 0"]
    for tag, taps in sequences.items():
        for bit in range(3):
            wave, now = ["0 0"], 0
            for when, tap in zip([en_at - 0.3e-9] + starts[1:], taps):
                new = (tap >> bit) & 1
                if new != now:
                    wave.append(f"{when:.6e} {vdd * now} {when + 30e-12:.6e} {vdd * new}")
                now = new
            lines += ngrun.driver(f"sel{bit}{tag}", f"PWL({' '.join(wave)})")
        lines += [f"xbias{tag} vdd 0 en pre sel0{tag} sel1{tag} sel2{tag} nb{tag} nbv{tag} vpre{tag} bias",
                  f"cnb{tag} nb{tag} 0 {{5f*kc}}",
                  f"xlpf{tag} vdd 0 vctrl{tag} vpre{tag} pre gear lpf",
                  f"xv2i{tag} vdd 0 vctrl{tag} nbv{tag} vn{tag} vp{tag} vco_v2i"]
    vectors = [f"v(vctrl{t})" for t in sequences] + [f"v(xlpf{t}.x)" for t in sequences]
    tail = [".control", "set numdgt=12", "save " + " ".join(vectors), "run", "rusage all", "set wr_singlescale",
            "set wr_vecnames", "wrdata preset.txt " + " ".join(vectors), ".endc", ".end"]
    ngrun.run_stepped(lambda step: "\n".join(lines + [f".tran 1p {stop:.6e} 0 {step:.3g}"] + tail) + "\n",
                      PRESET_STEPS, folder, "preset")
    table = ngrun.read_table(Path(folder) / "preset.txt", [f"{node}_{t}" for node in ("vctrl", "x") for t in sequences])
    t = table["time"]
    from0, tap_to_tap = [], []
    for tag, taps in sequences.items():
        for k, tap in enumerate(taps):
            begin = en_at if k == 0 else starts[k]
            end = starts[k] + PRESET_SEGMENT
            waves = [table[f"vctrl_{tag}"], table[f"x_{tag}"]]
            settle = max(settling_time(t, w, targets[tap], SETTLE_BAND, begin, end) for w in waves)
            (from0 if k == 0 else tap_to_tap).append(settle)
    return {"from0": max(from0), "tap_to_tap": max(tap_to_tap)}


def settling_time(t, v, target, band, begin, end):
    """Time from `begin` until v stays within band of target up to `end`; fails if it never does, or
    if it is still inside the band only by the window's end (the last tenth must be inside)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    inside = (t >= begin) & (t <= end)
    tt, vv = t[inside], v[inside]
    if len(tt) < 2:
        raise measure.MeasureError("settling: no samples in the window")
    off = np.abs(vv - target) > band
    if off[-1]:
        raise measure.MeasureError(f"settling: {vv[-1]:.4f} V at the window's end, not within {band * 1e3:g} mV "
                                   f"of {target:.4f} V")
    if not np.any(off):
        return 0.0
    last = int(np.nonzero(off)[0][-1])
    if tt[last + 1] > end - 0.1 * (end - begin):
        raise measure.MeasureError("settling: reached the band only in the last tenth of the window")
    return float(tt[last + 1] - begin)


# ---- filter --------------------------------------------------------------------------------------

def filter_values(corner):
    """dict(r_ohm, c1_f, c2_f) of the lpf at this corner, from $SIGNOFF_NETLIST and kr, kc."""
    text = Path(corner.netlist).read_text()
    return lpfread.read(text, corner.params)


# ---- the dict ------------------------------------------------------------------------------------

def measure_all(corner, folder, clock):
    measured = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "kr": corner.params["kr"],
                "kc": corner.params["kc"], "cw": corner.params["cw"], "cspine": corner.params["cspine"],
                "fref": FREF}
    extras = {}
    bias = bias_op(corner, folder)
    clock.lap("bias_op")

    table, tap_volts, picks, ends = ring_tuning(corner, folder, clock, list(bias["vpre"]), bias["nbv"])
    measured["tap_volts"] = tap_volts
    measured["bands"] = {str(b): [float(f) for f in freqs] for b, freqs in sorted(table.items())}
    lock = {}
    for key, target in TARGETS.items():
        # 1 where the chip's search would end on a rail band (cal_fail only if the target is then outside
        # its taps: lock_outside_taps below), else 0 (search run)
        extras[f"search_rail_{key}"] = 1 if ends[key] else 0
        volts, slope, outside = kvco_at(tap_volts, table[picks[key]], target)
        # 1 where the target is outside the picked band's taps 0..7 (tune run): VCTRL and Kvco at the
        # nearest end tap pair stand in for the lock point (the ISF and FM noise at 3 GHz use them)
        extras[f"lock_outside_taps_{key}"] = 1 if outside else 0
        lock[key] = (volts, slope)
        extras[f"band_{key}"] = picks[key]
        extras[f"vlock_{key}_v"] = volts
        extras[f"kvco_{key}_ghz_per_v"] = slope / 1e9

    band3, (v3, kvco3) = picks["3g"], lock["3g"]
    kicks = isf.run(corner, folder, band3, v3, bias["nbv"], 1 / TARGETS["3g"])
    clock.lap("isf")
    g_rms, g_dc = isf.gamma_figures(kicks["coeffs"])
    extras.update({"gamma_rms": g_rms * kicks["q_max"], "gamma_dc": g_dc * kicks["q_max"],
                   "q_max_fc": kicks["q_max"] * 1e15, "isf_ring_ghz": 1e-9 / kicks["period"]})
    out_additive, edge_jitter = additive.run(corner, folder, kicks["period"], kicks["slope"])
    for label, sigma in edge_jitter.items():
        extras[f"edge_jitter_{label}_fs"] = sigma * 1e15
    extras["edge_jitter_path_fs"] = float(np.sqrt(sum(x ** 2 for x in edge_jitter.values()))) * 1e15
    clock.lap("additive")
    freqs = noise.grid()
    spectra, white = noise.ring_node(corner, folder, kicks["bias"], band3, 1 / kicks["period"])
    g_points = isf.evaluate(kicks["coeffs"], kicks["bias"]["phases"])
    white_part, flicker_part = isf.node_phase_noise(g_points, spectra, white, freqs)
    nodes = len(isf.NODES)
    vco_sources = {"ring_white": nodes * white_part, "ring_flicker": nodes * flicker_part}
    clock.lap("noise_ring")
    s_total, s_v2i = noise.fm(corner, folder, v3, LOCK_TAP, bias["nbv"])
    vco_sources["vco_v2i"] = noise.fm_phase(s_v2i, kvco3, freqs)
    vco_sources["bias"] = noise.fm_phase(np.maximum(s_total - s_v2i, 0.0), kvco3, freqs)
    clock.lap("noise_fm")

    # pump: two codes give Iu and B; mismatch and BOOST at mid-code over the taps as measured
    codes = pump_currents(corner, folder, [(tap_volts[LOCK_TAP], code, 1, 0, 0) for code in (0, 31)] +
                          [(tap_volts[LOCK_TAP], code, 0, 1, 0) for code in (0, 31)], name="pump_codes")
    i0, i31 = (codes[0] - codes[2]) / 2, (codes[1] - codes[3]) / 2
    unit, base, base_raw = unit_and_base(i0, i31, 0, 31)
    mid = pump(corner, folder, TRIM_MID, taps=tap_volts)
    measured.update({"icp_unit_a": unit, "icp_base": base, "boost_gain": mid["boost_gain"],
                     "updn_mismatch": mid["updn_mismatch"]})
    extras.update({"icp_base_fit": base_raw, "icp_mid_ua": mid["icp_a"] * 1e6,
                   "icp_mid_law_ua": unit * (base + TRIM_MID) * 1e6})
    pulse = pfd_pulse(corner, folder, bias["nb"], v3, TRIM_MID)
    on, off = noise.pump(corner, folder, v3, TRIM_MID)
    duty = pulse * FREF
    extras["pfd_pulse_ps"] = pulse * 1e12
    clock.lap("pump")

    r_c = filter_values(corner)
    measured.update(r_c)
    measured["preset_settle_s"] = preset(corner, folder, bias["vpre"])
    clock.lap("preset")

    measured["noise"] = {
        "freqs": [float(f) for f in freqs],
        "vco_sources": {k: [float(x) for x in v] for k, v in vco_sources.items()},
        "cp_current": [float(x) for x in noise.cycle_average(on, off, duty)],
        "out_additive": {k: [float(x) for x in v] for k, v in out_additive.items()},
        "ref_floor_dbc": REF_FLOOR_DBC,
        "notes": [noise.FLICKER_NOTE,
                  f"ring nodes: ISF from {isf.KICKS} kicks of +-{isf.KICK_Q * 1e15:g} fC at {1e-9 / kicks['period']:.3f} GHz "
                  f"(band {band3}, VCTRL {v3:.4f} V); .noise of one stage at {isf.BIAS_POINTS} bias points; eight "
                  "nodes counted alike by symmetry, as independent sources",
                  f"bias and vco_v2i: noise at VN referred to VCTRL by .noise, times Kvco {kvco3 / 1e9:.3f} GHz/V "
                  "(tune run); vco_v2i alone with NBV held by a source, bias = the difference",
                  f"pump: output noise with UP and DN on for the PFD's {pulse * 1e12:.1f} ps reset pulse in each "
                  "REF cycle (pfd_pulse run), off for the rest (code {TRIM_MID})".replace("{TRIM_MID}", str(TRIM_MID)),
                  f"out_additive: tap buffers, doubler and output buffer at the output (2 f_ring, its rising edges) "
                  f"from {additive.POINTS} kicks a node over a ring cycle on the I path (additive run) and .noise at "
                  "the kicks' bias points; the CK tap buffer (in the loop) is not counted",
                  "S_phi one-sided (rad^2/Hz), L(f) = S_phi/2: vco_sources at the ring's fundamental, "
                  "out_additive at the output (twice the fundamental)"],
    }
    return measured, extras


INTERFACE_FLOATS = ["vdd", "temp", "kr", "kc", "cw", "cspine", "fref", "icp_unit_a", "boost_gain", "updn_mismatch",
                    "r_ohm", "c1_f", "c2_f"]


def check_measured(measured):
    """The measured dict against model-interface.md: every key, of its type and length, finite;
    raises ValueError naming the first key that is missing or garbled."""
    def number(key, value, positive=False):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise ValueError(f"{key}: {value!r} is not a finite number")
        if positive and value <= 0:
            raise ValueError(f"{key}: {value!r} is not positive")

    def series(key, values, length=None, positive=False):
        if not isinstance(values, list) or (length is not None and len(values) != length):
            raise ValueError(f"{key}: not a list of {length if length is not None else 'some'} numbers")
        for k, value in enumerate(values):
            number(f"{key}[{k}]", value, positive)

    for key in ["corner"] + INTERFACE_FLOATS + ["tap_volts", "bands", "icp_base", "preset_settle_s", "noise"]:
        if key not in measured:
            raise ValueError(f"{key}: missing")
    if not isinstance(measured["corner"], str):
        raise ValueError("corner: not a name")
    for key in INTERFACE_FLOATS:
        number(key, measured[key], positive=key not in ("temp", "updn_mismatch", "cw"))
    if isinstance(measured["icp_base"], bool) or not isinstance(measured["icp_base"], int):
        raise ValueError("icp_base: not an integer")
    series("tap_volts", measured["tap_volts"], 8, positive=True)
    if not isinstance(measured["bands"], dict) or len(measured["bands"]) < 2:
        raise ValueError("bands: not a dict of two bands or more")
    for band, freqs in measured["bands"].items():
        if not band.isdigit() or not 0 <= int(band) <= 31:
            raise ValueError(f"bands: {band!r} is not a band 0..31")
        series(f"bands[{band}]", freqs, 8, positive=True)
    settle = measured["preset_settle_s"]
    if not isinstance(settle, dict) or set(settle) != {"from0", "tap_to_tap"}:
        raise ValueError("preset_settle_s: needs from0 and tap_to_tap")
    for key, value in settle.items():
        number(f"preset_settle_s.{key}", value)
    nz = measured["noise"]
    for key in ("freqs", "vco_sources", "cp_current", "out_additive", "ref_floor_dbc", "notes"):
        if key not in nz:
            raise ValueError(f"noise.{key}: missing")
    series("noise.freqs", nz["freqs"], positive=True)
    n = len(nz["freqs"])
    series("noise.cp_current", nz["cp_current"], n)
    for group in ("vco_sources", "out_additive"):
        if not isinstance(nz[group], dict):
            raise ValueError(f"noise.{group}: not a dict")
        for name, values in nz[group].items():
            series(f"noise.{group}.{name}", values, n)
    if not nz["vco_sources"]:
        raise ValueError("noise.vco_sources: empty")
    number("noise.ref_floor_dbc", nz["ref_floor_dbc"])
    if not isinstance(nz["notes"], list) or not all(isinstance(x, str) for x in nz["notes"]):
        raise ValueError("noise.notes: not a list of strings")


def run_model(measured):
    """model.corner.figures(measured) if model/ is in the tree, else None."""
    root = Path(__file__).resolve().parent.parent
    if not (root / "model" / "corner.py").is_file():
        return None
    sys.path.insert(0, str(root))
    from model import corner as model_corner  # noqa: E402
    return model_corner.figures(measured)


def model_main():
    start = time.time()
    clock = Clock()
    corner = ngrun.Corner()
    folder = corner.folder
    measured, extras = measure_all(corner, folder, clock)
    check_measured(measured)
    (folder / "measured.json").write_text(json.dumps(measured, indent=1))
    print("# measured dict (model-interface.md), also in measured.json of this run's folder")
    for key in ("tap_volts", "bands", "icp_unit_a", "icp_base", "boost_gain", "updn_mismatch", "r_ohm", "c1_f",
                "c2_f", "preset_settle_s"):
        print(f"# {key}: {json.dumps(measured[key])}")
    # ring gain at the picked bands (tune run), the ISF (isf run), the output path's per-edge jitter
    # (additive run), pump and PFD (pump_op, pfd_pulse)
    for key, value in extras.items():
        ngrun.print_figure(key, value)
    # preset settling (preset run), in REF cycles
    ngrun.print_figure("preset_from0_ns", measured["preset_settle_s"]["from0"] * 1e9)
    ngrun.print_figure("preset_tap_ns", measured["preset_settle_s"]["tap_to_tap"] * 1e9)
    # ring phase noise at 1 MHz by source, L(f) = S_phi/2 at the ring's fundamental (isf, noise_* runs)
    freqs = np.array(measured["noise"]["freqs"])
    k = int(np.argmin(np.abs(freqs - 1e6)))
    for name, s in measured["noise"]["vco_sources"].items():
        if s[k] > 0:
            ngrun.print_figure(f"l1m_{name}_dbc", 10 * np.log10(s[k] / 2))
        else:
            print(f"# l1m_{name}_dbc: none (its S_phi at 1 MHz is 0: the flicker part, whose DC share is "
                  "under the white level's there)")
    figures = run_model(measured)
    if figures is None:
        print("# model/ is not in this tree: the model's figures (cold_lock_us, relock_us, bw_min_mhz, "
              "bw_max_mhz, peaking_db, jitter_ps) are not printed")
    else:
        # the phase-domain model over N = 8..12 and the crossed kr/kc pairs (model.corner)
        for key, value in figures.items():
            if isinstance(value, (int, float)) and not isinstance(value, bool):
                ngrun.print_figure(key, value)
    clock.lap("model")
    for part, minutes in clock.parts.items():
        print(f"# cpu_min of {part}: {minutes:.3f}")
    print(f"# wall time {time.time() - start:.0f} s")
    ngrun.print_figure("cpu_min", cpu_minutes())


if __name__ == "__main__":
    try:
        model_main()
    except (ngrun.RunError, measure.MeasureError, lpfread.NetlistError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
