#!/usr/bin/env python3
# --------------------------------------------------------------------------------------------------
# benches/oscmm.py: bench oscmm: alternate-period error under threshold mismatch
# --------------------------------------------------------------------------------------------------
# OSCMM_SEEDS, OSCMM_TARGETS: more seeds and other targets (make oscmm-100)

import math
import os
import re
import resource
import sys

import numpy as np

import kvco
import measure
import ngrun
import ring
import spicerun

SIGMA_V = 15e-3          # V: threshold sigma of a one-fin device; a device of n fins gets SIGMA_V / sqrt(n)
SEEDS = 20               # fixed seeds 1..SEEDS
TARGET_HZ = 2.0e9        # the ring as calibration leaves it for 4 GHz at the output
MISMATCHED = ("vco_stage", "vco_v2i", "tapbuf", "dbl", "outbuf")   # every leaf of the ring and the output path
FREQ_TOLERANCE = 0.02    # a seed's ring further off the target than this is run again at a corrected VCTRL
CORRECTIONS = 3          # at most this many runs again a seed
BITS_AT = 0.7e-9         # the band's bits rise (tanh, 10 ps) once the supply is up (98 % at 0.7 ns: ring.VDD_UP)
START = 2.2e-9           # the ring's own start from the supply ramp: settled from 2.0-2.1 ns (doc/notes/oscmm-01)
CYCLES = 4               # ring cycles read after START
SPARE = 0.5              # ring cycles more in the run, so that the last read edge is inside it
STEPS = [2e-12, 1.5e-12]     # largest time step, and the rerun's on a stall, at 0 C and above: on the 4x ring
                             # 3 ps read seeds up to 0.56 ps off their 1 ps reading (tt), 2 ps within 0.015 ps
                             # (doc/notes/oscmm-05)
STEPS_COLD = [2e-12, 1.5e-12]  # below 0 C, as osc's band run: at ff -40 C 3 ps stalled in every seed's run (at
                               # 2.1-3.8 ns of 5.3) and in the tune run, and 2.5 ps too (doc/notes/oscmm-01)
TUNE_TAPS = (7, 5, 4, 3, 1)  # the calibrated band's taps in the tune run (from tap 7 down, where the ring starts
                             # fastest): the target lies between taps 3 and 5 at every corner; taps 7 and 1
                             # carry the curve for a seed's correction
PREDICT_STEP = 2e-3     # V: the VCTRL sweep of first_vctrl
STARVE_DRAIN = 0.15      # of VDD: the starve devices' drains in first_vctrl (NMOS; the PMOS at 1 - this)
VECTORS = ["vctrl", "ck", "ip", "clkout"]


class MismatchError(ValueError):
    """A netlist that the mismatch writer cannot copy."""


# ---- the per-instance mismatch writer ---------------------------------------------------------------

def subckts(text):
    """{name: (header line, [body lines])} of every .subckt in a netlist text ('+' lines joined)."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    found, name = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            if name is not None or len(words) < 2:
                raise MismatchError(f"a .subckt inside .subckt {name}, or one with no name: {line!r}")
            name, header, body = words[1], line, []
        elif key == ".ends":
            if name is None:
                raise MismatchError(".ends with no .subckt")
            found[name] = (header, body)
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise MismatchError(f".subckt {name} has no .ends")
    return found


def fins(line):
    """The fins of a device line: nfin times m (m = 1 when not given)."""
    words = {k.lower(): v for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", line)}
    try:
        nfin = int(words["nfin"])
        m = int(words.get("m", "1"))
    except (KeyError, ValueError):
        raise MismatchError(f"a device line without a whole nfin: {line!r}") from None
    if nfin < 1 or m < 1:
        raise MismatchError(f"a device of no fins: {line!r}")
    return nfin * m


def is_device(line):
    """ASAP7 devices are N-lines (BSIM-CMG through OSDI, known.md)."""
    return bool(line) and line[0] in "Nn"


def mismatched_copy(cell, header, body, new_name, rng, where):
    """A copy of `cell` named `new_name` whose every device carries its own DELVTRAND, drawn from rng in
    the order of the netlist. Returns (text, [(where, device, fins, delvtrand)])."""
    words = header.split()
    text = [" ".join([words[0], new_name] + words[2:])]
    record = []
    for line in body:
        if is_device(line):
            if "delvtrand" in line.lower():
                raise MismatchError(f"{cell}: a device already carries DELVTRAND: {line!r}")
            n = fins(line)
            value = float(rng.normal(0.0, SIGMA_V / math.sqrt(n)))
            text.append(f"{line} delvtrand={value:.6e}")
            record.append((where, line.split()[0], n, value))
        else:
            text.append(line)
    if not record:
        raise MismatchError(f"{cell} holds no device to give an offset")
    return "\n".join(text + [f".ends {new_name}"]), record


def top_cell(text, name):
    """(header, body) of .subckt `name` in a text of the levels above the leaves."""
    cells = subckts(text)
    if name not in cells:
        raise MismatchError(f"no .subckt {name}")
    return cells[name]


def mismatched_ring(cells_text, vco_text, seed):
    """Copies for one seed: vco_mm<seed> (spice/vco.spice's vco, each instance a renamed copy of its
    leaf), dbl_mm<seed> and outbuf_mm<seed>, every device with its own DELVTRAND. Seed 0 is the nominal
    ring: the same copies with every offset 0. Returns (text, record [(instance, device, fins, value)])."""
    leaves = subckts(cells_text)
    for cell in MISMATCHED:
        if cell not in leaves:
            raise MismatchError(f"the cells' netlist holds no .subckt {cell}")
    rng = np.random.default_rng(seed)
    sigma = SIGMA_V if seed else 0.0
    header, body = top_cell(vco_text, "vco")
    parts, record, vco_lines = [], [], []
    for line in body:
        words = line.split()
        if words and words[0][0] in "Xx":
            cell = words[-1]
            if cell not in MISMATCHED:
                raise MismatchError(f"vco instance {words[0]} is a {cell}, not a mismatched leaf")
            name = f"{cell}_mm{seed}_{words[0].lower()}"
            text, rows = _copy(cell, leaves[cell], name, rng, f"xvco.{words[0].lower()}", sigma)
            parts.append(text)
            record += rows
            vco_lines.append(" ".join(words[:-1] + [name]))
        else:
            vco_lines.append(line)
    hw = header.split()
    parts.append("\n".join([" ".join([hw[0], f"vco_mm{seed}"] + hw[2:])] + vco_lines + [f".ends vco_mm{seed}"]))
    for cell, where in (("dbl", "xdbl"), ("outbuf", "xout")):
        text, rows = _copy(cell, leaves[cell], f"{cell}_mm{seed}", rng, where, sigma)
        parts.append(text)
        record += rows
    return "\n".join(parts) + "\n", record


def _copy(cell, parts, name, rng, where, sigma):
    text, rows = mismatched_copy(cell, parts[0], parts[1], name, rng, where)
    if sigma == 0.0:
        text = re.sub(r" delvtrand=\S+", " delvtrand=0", text)
        rows = [(w, d, n, 0.0) for w, d, n, _ in rows]
    return text, rows


# ---- the reading --------------------------------------------------------------------------------------

def alternate_error(edges, rising, falling, start, cycles):
    """Signed mean(even) - mean(odd) of the periods between like output edges (s) over `cycles` ring
    cycles (2*cycles periods), "even" beginning at the first like edge after a rising anchor edge (IP
    rising). The read begins at the first anchor edge of either kind at or after `start` (IP falling
    comes half a ring cycle after IP rising: read from there, the first like edge begins an odd period
    and the sign is turned). Raises MeasureError when the edges do not hold that many periods."""
    edges, rising, falling = (np.asarray(x, dtype=float) for x in (edges, rising, falling))
    for x in (edges, rising, falling):
        if x.ndim != 1 or not np.all(np.isfinite(x)):
            raise measure.MeasureError("edges and anchors must be finite 1-D lists of times")
        if np.any(np.diff(x) <= 0):
            raise measure.MeasureError("edge times must rise")
    up, down = rising[rising >= start], falling[falling >= start]
    if len(up) == 0 or len(down) == 0:
        raise measure.MeasureError(f"no anchor edges of both kinds after {start * 1e9:.3f} ns: the ring stopped")
    anchor, sign = (up[0], 1.0) if up[0] < down[0] else (down[0], -1.0)
    first = edges[edges > anchor]
    if len(first) < 2 * cycles + 1:
        raise measure.MeasureError(f"{len(first)} output edges after {anchor * 1e9:.3f} ns, where {cycles} ring "
                                   f"cycles need {2 * cycles + 1}")
    periods = np.diff(first[:2 * cycles + 1])
    return sign * float(np.mean(periods[0::2]) - np.mean(periods[1::2]))


def edges_per_cycle(ring_edges, out_edges):
    """Output like edges per ring cycle, over the whole ring cycles of a window that begins a quarter ring
    cycle after the first output edge past the first ring edge (midway between two like edges of a
    working doubler) and ends before the last ring edge. A window bounded by ring edges counted an
    output edge that fell 0.1 ps after its first ring edge twice (9 in 4 cycles: ss, doubled wires)."""
    ring_edges, out_edges = np.asarray(ring_edges, dtype=float), np.asarray(out_edges, dtype=float)
    if len(ring_edges) < 3:
        raise measure.MeasureError("fewer than three ring edges: the ring stopped")
    later = out_edges[out_edges > ring_edges[0]]
    if len(later) == 0:
        return 0.0
    period = (ring_edges[-1] - ring_edges[0]) / (len(ring_edges) - 1)
    begin = later[0] + period / 4
    cycles = int(np.floor((ring_edges[-1] - begin) / period))
    if cycles < 1:
        raise measure.MeasureError("no whole ring cycle after the first output edge: the run is short")
    inside = np.sum((out_edges > begin) & (out_edges <= begin + cycles * period))
    return float(inside / cycles)


def seed_error(rise, fall):
    """A seed's error: the larger of |rise| and |fall| (s)."""
    values = [float(rise), float(fall)]
    if not all(np.isfinite(values)):
        raise measure.MeasureError(f"a seed's reading is not a number: {values}")
    return max(abs(v) for v in values)


def worst_seed(errors):
    """(largest error, its index) over seeds' errors (each >= 0)."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) == 0:
        raise measure.MeasureError("no seed's error to take the worst of")
    if not np.all(np.isfinite(errors)) or np.any(errors < 0):
        raise measure.MeasureError(f"a seed's error is missing or negative: {errors}")
    k = int(np.argmax(errors))
    return float(errors[k]), k


def summary(errors):
    """(worst, mean, sample standard deviation, count) of the seeds' errors."""
    worst, _ = worst_seed(errors)
    errors = np.asarray(errors, dtype=float)
    sigma = float(np.std(errors, ddof=1)) if len(errors) > 1 else 0.0
    return worst, float(np.mean(errors)), sigma, len(errors)


def read_seed(table, vdd, start, cycles, target):
    """(f_ring, rise error, fall error, VCTRL) of one seed's run from its table (time, vctrl, ck, ip,
    clkout): the ring's frequency from all of CK's rising edges after `start`, and the alternate-period errors only where the ring is within FREQ_TOLERANCE of
    `target` (else None: the seed is run again at a corrected VCTRL)."""
    t, hyst = table["time"], 0.1 * vdd
    ck = measure.crossings(t, table["ck"], vdd / 2, "rise", hyst)
    ip_up = measure.crossings(t, table["ip"], vdd / 2, "rise", hyst)
    ip_down = measure.crossings(t, table["ip"], vdd / 2, "fall", hyst)
    ck, ip_up, ip_down = ck[ck >= start], ip_up[ip_up >= start], ip_down[ip_down >= start]
    if len(ck) < 2 or len(ip_up) < 1 or len(ip_down) < 1:
        raise ngrun.RunError(f"{len(ck)} CK rising and {len(ip_up)} / {len(ip_down)} IP rising / falling edges after "
                             f"{start * 1e9:.2f} ns: the ring stopped")
    # CK's rising edges after `start` to the run's end (at least `cycles` of them where the run is as long as
    # stop_time makes it): the ring's frequency, and the cycles the doubler must give two edges in
    read = ck
    f_ring = measure.frequency(read, len(read) - 1)
    vctrl = float(np.mean(table["vctrl"][t >= start]))
    if abs(f_ring / target - 1) > FREQ_TOLERANCE:
        return f_ring, None, None, vctrl
    if len(read) < cycles:
        raise ngrun.RunError(f"{len(read)} CK rising edges after {start * 1e9:.2f} ns, where {cycles} cycles need "
                             f"{cycles}: the run is short or the ring stalls")
    errors = []
    for edge in ("rise", "fall"):
        out = measure.crossings(t, table["clkout"], vdd / 2, edge, hyst)
        out = out[out >= start]
        doubled = edges_per_cycle(read, out)
        if abs(doubled - 2) > 0.01:
            raise ngrun.RunError(f"{doubled:.3f} output {edge} edges a ring cycle, not 2: the doubler does not double")
        errors.append(alternate_error(out, ip_up, ip_down, start, cycles))
    return f_ring, errors[0], errors[1], vctrl


# ---- the runs -------------------------------------------------------------------------------------------

def cpu_minutes():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def stop_time(target, cycles=CYCLES):
    """The run's end: START, then `cycles` ring cycles and half a cycle (the read begins at the first IP
    edge of either kind after START, up to half a cycle in) and SPARE (the first like output edge after
    that edge comes 0.07-0.33 cycles later at 2 GHz: doc/notes/oscmm-01), at the slowest ring that is read
    (FREQ_TOLERANCE below the target)."""
    slowest = target * (1 - FREQ_TOLERANCE)
    return START + (cycles + 0.5 + SPARE) / slowest


def seed_deck(corner, cells_text, vco_text, seed, band, vctrl, nbv, target, name, step):
    """One seed's run: its mismatched ring, doubler and output buffer into the spine, CK on the divider's
    clock load, VCTRL and NBV from bench sources rising with the supply, the band's bits set after
    the supply is up (a bit high at 0 V floats the bank: ring.pin_wave)."""
    vdd = corner.vdd
    copies, _ = mismatched_ring(cells_text, vco_text, seed)
    up = f"0.5*(1+tanh((time-{ring.VDD_UP:.3e})/0.1e-9))"
    lines = [f"* {name}: seed {seed} ({'no offsets' if seed == 0 else f'DELVTRAND sigma {SIGMA_V * 1e3:g} mV/sqrt(nfin)'}), "
             f"band {band}, VCTRL {vctrl:.6f} V at {corner.name}", corner.includes(), copies,
             ring.supply_wave(vdd, [(0.0, 1.0)]),
             f"bvc vc_s 0 V={vctrl:.6f}*{up}", f"rvc vc_s vctrl {ring.VCTRL_R}", f"cvc vctrl 0 {ring.VCTRL_C}",
             f"bnbv nbv_s 0 V={nbv:.6f}*{up}", f"rnbv nbv_s nbv {ring.NBV_R}", f"cnbv nbv 0 {ring.NBV_C}"]
    for bit in range(5):
        high = vdd * ((band >> bit) & 1)
        lines += [f"bb{bit} b{bit}_s 0 V={ring.staircase([0.0, high], [0.0, BITS_AT], 10e-12)}",
                  f"rb{bit} b{bit}_s b{bit} 500", f"cb{bit} b{bit} 0 1f"]
    lines += [f"xvco vdd 0 vctrl nbv b0 b1 b2 b3 b4 ip in qp qn ck vco_mm{seed}",
              f"xdbl vdd 0 ip in qp qn dbl dbl_mm{seed}",
              f"xout vdd 0 dbl clkout outbuf_mm{seed}",
              "cspine clkout 0 {cspine}",
              f"cck ck 0 {ring.DIV_CK_LOAD}"]
    lines += ngrun.tran_tail(stop_time(target), step, name, VECTORS)
    return "\n".join(lines) + "\n"


def run_seed(corner, folder, cells_text, vco_text, seed, band, vctrl, nbv, target, name):
    """(f_ring, rise error, fall error, VCTRL, step) of one seed at one VCTRL."""
    steps = STEPS if corner.temp >= 0 else STEPS_COLD
    log, step = ngrun.run_stepped(lambda s: seed_deck(corner, cells_text, vco_text, seed, band, vctrl, nbv, target,
                                                      name, s), steps, folder, name)
    ring.check_temp(log, corner.temp, name)
    table = ngrun.read_table(folder / f"{name}.txt", VECTORS)
    return (*read_seed(table, corner.vdd, START, CYCLES, target), step)


class Tuning:
    """The nominal ring's tuning curve in the calibrated band (VCTRL and frequency at TUNE_TAPS, the tune
    run), and the fitted tap-3 frequency of every band (kvco.pick_band's fit), which carries the curve
    to a neighbouring band by its frequency ratio (Kvco/f is flat across bands)."""

    def __init__(self, band, volts, freqs, fitted):
        self.band, self.volts, self.freqs, self.fitted = band, np.asarray(volts, float), np.asarray(freqs, float), fitted
        if len(self.volts) < 2 or len(self.volts) != len(self.freqs) or np.any(np.diff(self.volts) <= 0) \
                or np.any(np.diff(self.freqs) <= 0):
            raise measure.MeasureError("the nominal ring's frequency does not rise with VCTRL over its taps")

    def frequency(self, band, vctrl):
        """The nominal ring at this band and VCTRL (linear between its taps, clipped to their ends)."""
        return float(np.interp(vctrl, self.volts, self.freqs)) * self.fitted[band] / self.fitted[self.band]

    def solve(self, band, freq):
        """The VCTRL at which the nominal ring of `band` runs at `freq`, and -1, 0 or +1 where that lies
        below its lowest tap, within its taps, or above its highest."""
        scaled = self.freqs * self.fitted[band] / self.fitted[self.band]
        if freq < scaled[0]:
            return float(self.volts[0]), -1
        if freq > scaled[-1]:
            return float(self.volts[-1]), 1
        return float(np.interp(freq, scaled, self.volts)), 0


def correction(tuning, band, vctrl, f_seed, target):
    """The next (band, VCTRL) for a seed whose ring ran at f_seed at (band, vctrl): the seed's ring taken
    as the nominal's tuning curve times its measured ratio r = f_seed / f_nom(band, vctrl), VCTRL moved
    along it to where the nominal ring runs at target / r (the nominal Kvco, scaled by r). Where that
    lies past the curve's lowest or highest tap, the band one step towards the target, as the chip's search
    would move it."""
    if not (f_seed > 0 and np.isfinite(f_seed)):
        raise measure.MeasureError(f"a seed's ring frequency is {f_seed!r}")
    ratio = f_seed / tuning.frequency(band, vctrl)
    moved, side = tuning.solve(band, target / ratio)
    if side and 0 <= band + side <= 31:
        band += side
        moved, _ = tuning.solve(band, target / ratio)
    return band, moved


def calibrate(corner, folder, taps, nbv, target, label):
    """(Tuning, VCTRL) that put the nominal ring at `target`: the search's band, confirmed on this run's
    tap-3 frequencies of it and the band above, and VCTRL interpolated over its taps from tap 3 up."""
    key = {2.0e9: "2g", 3.0e9: "3g"}.get(target)
    record = kvco.recorded(corner)
    if record is not None and key is not None:
        freqs, picks = record
        band = picks[key]
        how = "kvco.RECORDED's pick at this point"
    else:
        freqs = search(corner, folder, taps, nbv, label)
        band, _, end = kvco.pick_band(kvco.SEARCH_BANDS, freqs, target)
        if end:
            raise measure.MeasureError(f"{target / 1e9:.2f} GHz: the search ends on band {band} ({end})")
        how = "the search run's fit"
    _, fitted, _ = kvco.pick_band(kvco.SEARCH_BANDS, freqs, target)
    for attempt in range(3):
        # the band above at the search tap, then the band's TUNE_TAPS
        points = ([(band + 1, ring.TAP)] if band < 31 else []) + [(band, k) for k in TUNE_TAPS]
        periods = {b: 1 / fitted[b] for b, _ in points}
        found = kvco.run(corner, folder, points, periods, taps, nbv, f"tune{label}_{attempt}",
                         steps=STEPS if corner.temp >= 0 else STEPS_COLD)
        tap3 = {b: f for (b, k), (_, f) in zip(points, found) if k == ring.TAP}
        for (b, k), (v, f) in zip(points, found):
            print(f"# tune{label}: band {b}, tap {k}: VCTRL {v:.5f} V, ring {f / 1e9:.5f} GHz")
        step, end = kvco.confirm(band, tap3, target)
        if end:
            raise measure.MeasureError(f"{target / 1e9:.2f} GHz: the search ends on band {band} ({end})")
        if step == 0:
            break
        print(f"# tune{label}: band {band} ({how}) is not the search's pick here; band {band + step}")
        band, how = band + step, "moved by one on the tune run's tap-3 frequencies"
    else:
        raise measure.MeasureError(f"{target / 1e9:.2f} GHz: the band did not settle in three tune runs")
    curve = sorted((k, v, f) for (b, k), (v, f) in zip(points, found) if b == band)
    tuning = Tuning(band, [v for _, v, _ in curve], [f for _, _, f in curve], fitted)
    above = [k >= ring.TAP for k, _, _ in curve]
    vctrl, kv = ring.solve(tuning.volts[above], tuning.freqs[above], target)
    print(f"# tune{label}: band {band} ({how}); VCTRL {vctrl:.5f} V for {target / 1e9:.3f} GHz, Kvco {kv / 1e9:.3f} GHz/V")
    return tuning, vctrl


def search(corner, folder, taps, nbv, label):
    """The ring's tap-3 frequency at kvco.SEARCH_BANDS (Hz), for a point that kvco.RECORDED does not hold."""
    periods = {b: 1 / ring.slowest(b) / kvco.MEASURE_PERIODS for b in kvco.SEARCH_BANDS}
    points = [(b, ring.TAP) for b in kvco.SEARCH_BANDS[::-1]]
    # below 0 C the cold steps, as the tune run: at ff -40 C 3 ps and 2 ps both stalled at node nbv (1.4-1.8 ns)
    found = kvco.run(corner, folder, points, periods, taps, nbv, f"search{label}",
                     steps=STEPS if corner.temp >= 0 else STEPS_COLD)[::-1]
    for b, (v, f) in zip(kvco.SEARCH_BANDS, found):
        print(f"# search{label}: band {b} at tap {ring.TAP}: VCTRL {v:.4f} V, ring {f / 1e9:.4f} GHz")
    return [f for _, f in found]


# ---- the first VCTRL of each seed, from operating points -------------------------------------------------

def starve_devices(body):
    """The device lines of a vco_stage copy whose gate is VN or VP (the starve devices), as (line, 'n'
    or 'p')."""
    found = []
    for line in body:
        words = line.split()
        if is_device(line) and len(words) > 5 and words[2].upper() in ("VN", "VP"):
            found.append((line, words[2][-1].lower()))
    if len(found) < 2:
        raise MismatchError("a vco_stage copy without its starve devices (gates on VN and VP)")
    return found


def delay_sum(currents_n, currents_p):
    """The ring's delay measure: the sum over its stages of 1/I_N + 1/I_P (each edge's delay goes as
    its starve current's inverse). Arrays of [stage, point]; returns one value a point."""
    n, p = np.abs(np.asarray(currents_n, float)), np.abs(np.asarray(currents_p, float))
    if n.shape != p.shape or n.size == 0 or np.any(n <= 0) or np.any(p <= 0) or not np.all(np.isfinite(n + p)):
        raise measure.MeasureError("a starve current is missing, zero or not a number")
    return np.sum(1 / n, axis=0) + np.sum(1 / p, axis=0)


def first_vctrl(corner, folder, copies, taps, nbv, vctrl0):
    """{seed: VCTRL} at which each seed's converter and starve devices give the nominal ring's delay
    measure (delay_sum) at vctrl0: one DC sweep of VCTRL over taps 0..7 (PREDICT_STEP) holding every
    seed's vco_v2i copy and its stages' starve devices, their drains at STARVE_DRAIN of the supply. A
    seed that needs VCTRL past tap 0 or 7 starts there. `copies` {seed: copy text}, seed 0 nominal."""
    vdd = corner.vdd
    lines = ["* first_vctrl: every seed's vco_v2i and starve devices, VCTRL swept over taps 0..7", corner.includes(),
             f"vdd vdd 0 DC {vdd}", f"vnbv nbv 0 DC {nbv:.6f}", f"vc vctrl 0 DC {vctrl0:.6f}"]
    names = {}
    for seed, text in copies.items():
        cells = subckts(text)
        v2i = f"vco_v2i_mm{seed}_xvco_v2i"
        lines += [cells[v2i][0], *cells[v2i][1], f".ends {v2i}", f"xv2i_{seed} vdd 0 vctrl nbv vn_{seed} vp_{seed} {v2i}"]
        for k in range(1, 5):
            for line, side in starve_devices(cells[f"vco_stage_mm{seed}_xvco_stage{k}"][1]):
                words = line.split()
                rail = "0" if side == "n" else "vdd"
                drain = STARVE_DRAIN if side == "n" else 1 - STARVE_DRAIN
                node = f"d{side}_{seed}_{k}"
                lines += [f"{words[0]}_{seed}_{k} {node} v{side}_{seed} {rail} {rail} " + " ".join(words[5:]),
                          f"vm{side}_{seed}_{k} {node} 0 DC {drain * vdd:.6f}"]
                names.setdefault(seed, {}).setdefault(side, []).append(f"i(vm{side}_{seed}_{k})")
    vectors = [name for seed in copies for side in ("n", "p") for name in names[seed][side]]
    lines += [".control", f"dc vc {taps[0]:.6f} {taps[-1]:.6f} {PREDICT_STEP:g}",
              "set wr_singlescale", "set wr_vecnames", "wrdata first_vctrl.txt " + " ".join(vectors), ".endc", ".end"]
    spicerun.run_analysis("\n".join(lines) + "\n", folder, "first_vctrl", files=["first_vctrl.txt"])
    table = ngrun.read_table(folder / "first_vctrl.txt", vectors)
    measures = {seed: delay_sum([table[n] for n in names[seed]["n"]], [table[n] for n in names[seed]["p"]])
                for seed in copies}
    return match_vctrl(table["time"], measures, vctrl0)


def match_vctrl(sweep, measures, vctrl0):
    """{seed: VCTRL} where each seed's delay measure over the VCTRL sweep equals the nominal's (seed 0's)
    at vctrl0; clipped to the sweep's ends. Each measure must fall as VCTRL rises."""
    sweep = np.asarray(sweep, dtype=float)
    if sweep.ndim != 1 or len(sweep) < 3 or np.any(np.diff(sweep) <= 0) or not sweep[0] <= vctrl0 <= sweep[-1]:
        raise measure.MeasureError(f"first_vctrl: the VCTRL sweep did not run over {vctrl0:.4f} V")
    if 0 not in measures:
        raise measure.MeasureError("first_vctrl: no nominal ring (seed 0) to match")
    found = {}
    for seed, values in measures.items():
        values = np.asarray(values, dtype=float)
        if values.shape != sweep.shape or not np.all(np.isfinite(values)) or np.any(np.diff(values) >= 0):
            raise measure.MeasureError(f"first_vctrl: seed {seed}'s delay measure does not fall as VCTRL rises")
        found[seed] = values
    goal = float(np.interp(vctrl0, sweep, found[0]))
    return {seed: float(np.interp(goal, values[::-1], sweep[::-1])) for seed, values in found.items()}


# ---- the seeds --------------------------------------------------------------------------------------------

def seeds_at(corner, folder, cells_text, vco_text, taps, nbv, target, seeds, label=""):
    """The errors (s) of seeds 1..seeds at `target`, and the nominal ring's; prints each seed."""
    tuning, vctrl0 = calibrate(corner, folder, taps, nbv, target, label)
    band0 = tuning.band
    nominal = run_seed(corner, folder, cells_text, vco_text, 0, band0, vctrl0, nbv, target, f"nominal{label}")
    f, rise, fall, v, step = nominal
    if rise is None:
        raise measure.MeasureError(f"the nominal ring runs at {f / 1e9:.5f} GHz at the calibrated VCTRL {vctrl0:.5f} V, more "
                                   f"than {100 * FREQ_TOLERANCE:g} % off {target / 1e9:.3f} GHz: the tune run's interpolation fails")
    print(f"# seed 0 (no offsets){label}: ring {f / 1e9:.5f} GHz ({100 * (f / target - 1):+.3f} %), VCTRL {v:.5f} V, "
          f"rise {rise * 1e12:+.4f} ps, fall {fall * 1e12:+.4f} ps (the reading's floor), step {step * 1e12:g} ps")
    copies = {seed: mismatched_ring(cells_text, vco_text, seed)[0] for seed in range(seeds + 1)}
    starts = first_vctrl(corner, folder, copies, taps, nbv, vctrl0)
    errors, rises, falls, reruns, moved_bands = [], [], [], 0, 0
    for seed in range(1, seeds + 1):
        band, vctrl = band0, starts[seed]
        print(f"# seed {seed}{label}: first VCTRL {vctrl:.5f} V (its converter's and starve devices' currents at the "
              f"nominal's delay measure)")
        for attempt in range(CORRECTIONS + 1):
            f, rise, fall, v, step = run_seed(corner, folder, cells_text, vco_text, seed, band, vctrl, nbv, target,
                                              f"seed{seed}{label}")
            off = f / target - 1
            if abs(off) <= FREQ_TOLERANCE:
                break
            if attempt == CORRECTIONS:
                raise measure.MeasureError(f"seed {seed}: the ring is still {100 * off:+.2f} % off the target after "
                                           f"{CORRECTIONS} VCTRL corrections")
            new_band, new_vctrl = correction(tuning, band, vctrl, f, target)
            print(f"# seed {seed}{label}: ring {f / 1e9:.5f} GHz ({100 * off:+.2f} %) at band {band}, VCTRL {vctrl:.5f} V; "
                  f"run again at band {new_band}, VCTRL {new_vctrl:.5f} V (the nominal tuning curve scaled by the seed's "
                  f"frequency ratio)")
            reruns += 1
            moved_bands += new_band != band
            band, vctrl = new_band, new_vctrl
        errors.append(seed_error(rise, fall))
        rises.append(rise)
        falls.append(fall)
        print(f"# seed {seed}{label}: band {band}, ring {f / 1e9:.5f} GHz ({100 * off:+.3f} %), VCTRL {v:.5f} V, rise "
              f"{rise * 1e12:+.4f} ps, fall {fall * 1e12:+.4f} ps, error {errors[-1] * 1e12:.4f} ps, step {step * 1e12:g} ps",
              flush=True)
    print(f"# {target / 1e9:.2f} GHz ring{label}: band {band0}; {reruns} runs again at a corrected VCTRL ({moved_bands} of "
          f"them in another band), {seeds + 1 + reruns} seed runs in all; signed means rise {np.mean(rises) * 1e12:+.4f} ps, "
          f"fall {np.mean(falls) * 1e12:+.4f} ps; rms rise {np.sqrt(np.mean(np.square(rises))) * 1e12:.4f} ps, fall "
          f"{np.sqrt(np.mean(np.square(falls))) * 1e12:.4f} ps")
    return errors


def main():
    corner = ngrun.Corner()
    folder = corner.folder
    seeds = int(os.environ.get("OSCMM_SEEDS", SEEDS))
    targets = [float(x) for x in os.environ.get("OSCMM_TARGETS", f"{TARGET_HZ}").split(",")]
    if seeds < 2:
        raise measure.MeasureError(f"OSCMM_SEEDS = {seeds}: the bench needs two seeds or more")
    cells_text = corner.netlist.read_text()
    vco_text = (ngrun.ROOT / "spice" / "vco.spice").read_text()
    _, record = mismatched_ring(cells_text, vco_text, 1)
    print(f"# DELVTRAND on every device of {', '.join(MISMATCHED)}: {len(record)} devices, each its own draw of "
          f"N(0, {SIGMA_V * 1e3:g} mV / sqrt(nfin)); seeds 1..{seeds} (numpy default_rng)")
    print("# the bias cell is not in the deck and has no offsets: VCTRL and NBV come from bench sources at its "
          "operating point (ring.bias_taps); its own offsets move the ring by up to 20 % (F11), which calibration "
          "takes out")
    sources = ring.bias_taps(corner, folder)
    taps, nbv = [float(v) for v in sources["vpre"]], sources["nbv"]
    print(f"# bias by its operating point at {corner.name}, {corner.temp:g} C: VPRE at taps 0..7 "
          + " ".join(f"{v:.5f}" for v in taps) + f" V, NBV {nbv:.5f} V")
    print(f"# read: output (spine) rising and falling edges, {CYCLES} ring cycles from the first IP edge of either kind "
          f"after {START * 1e9:g} ns, even periods from the first like edge after IP rises; a seed's error is the larger "
          "of |mean(even) - mean(odd)| over the two")
    figures = None
    for target in targets:
        label = "" if len(targets) == 1 else f"_{target / 1e9:.1f}g"
        errors = seeds_at(corner, folder, cells_text, vco_text, taps, nbv, target, seeds, label)
        worst, mean, sigma, count = summary(errors)
        _, at = worst_seed(errors)
        print(f"# {2 * target / 1e9:.1f} GHz out: worst {worst * 1e12:.4f} ps (seed {at + 1}), mean {mean * 1e12:.4f} ps, "
              f"sigma {sigma * 1e12:.4f} ps, {count} seeds; cpu {cpu_minutes():.2f} min", flush=True)
        if target == TARGET_HZ:
            figures = (worst, mean, sigma, count)
    if figures is None:
        print(f"# no run at {TARGET_HZ / 1e9:.1f} GHz: alt_period_err_ps is not printed")
    else:
        worst, mean, sigma, count = figures
        print(f"# alt_period_*: at {2 * TARGET_HZ / 1e9:.0f} GHz out, {count} seeds")
        ngrun.print_figure("alt_period_err_ps", worst * 1e12)
        ngrun.print_figure("alt_period_mean_ps", mean * 1e12)
        ngrun.print_figure("alt_period_sigma_ps", sigma * 1e12)
        ngrun.print_figure("samples", count)
    print("# cpu_min: CPU minutes of this bench (python and every ngspice run)")
    ngrun.print_figure("cpu_min", cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (ngrun.RunError, measure.MeasureError, MismatchError) as error:
        sys.exit(f"oscmm: {error}")
