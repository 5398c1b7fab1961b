#!/usr/bin/env python3
# --------------------------------------------------------------------------------------------------
# benches/osc.py: bench osc: oscillator-doubler, divider, gain counter, drift
# --------------------------------------------------------------------------------------------------

import math
import resource
import sys

import numpy as np

import measure
import ngrun
import ring

TAPS = [0, 3, 7]
WIRE_LOAD = 0.15e-15  # F, the plain wire load on every net (cw of the corners); the _w2 rows double it
RATIOS = [8, 9, 10, 11, 12]
F_REF = 250e6
PERIODS = 1              # divided periods judged for each ratio, from the first edge after RSTB
SEARCH_ALLOWANCE = 2.6   # % : one count in 64 (1.6 %) and 1 % drift
SEARCH_COUNT = 100 / 64  # % : one count of the search's 64-cycle window, taken from the drift margin
COUNT_WINDOWS = (4.0e-9, 3.1e-9)   # the two gated counts (~15..30 CK cycles at the fastest point); unequal,
                                   # so that the gate meets CK at two phases
DIV_STEPS = [3e-12, 2e-12, 1e-12]  # largest time step of the divider runs, and the finer ones a stalled
                                   # run is repeated at (4 ps stalled at tt; the slow run at 4.5 or 6 ps
                                   # stalled at tt, ff -40 C and ff 125 C: doc/notes/osc-06)
CLOCK_R = "1k"           # the bench source's impedance into the tap buffer, about a ring stage's output
CLOCK_SWING = 0.4        # the source swings 0.1..0.9 VDD, as a starved ring node does
GCNT_CK_LOAD = "{0.25f*kc}"  # the idle counter's clock input: 4 fins of gate in its clock gate
DRIFT_SUPPLY = (1.05, 0.95)
DRIFT_START = 10e-9      # the drift run's first point (a fast band at tap 0, the supply 5 % up) after the ring's own
                         # start: at ss, 125 C (band 25) its periods still crept up from -0.054 % at 5-6 ns to -0.011 %
                         # at 9-10 ns of their value at 16-20 ns (a 3 ns time constant); at tt, 125 C within 0.02 %
                         # from 4 ns (doc/notes/osc-09). The band run's start (ring.START_SOURCES, band 0) is checked
                         # by check_start
RESETTLE = 0.3           # %: the first point after the supply step, measured again at the end, must agree
START_CHECK = 0.05       # %: the band run's first point, measured again at its end, must agree (a start-up cut
                         # short read band 0 0.95 % slow at ss 125 C; one period's scatter is about 0.01 %)
DIV_CK_LOAD = "{0.75f*kc}"   # the divider's clock input where the counter runs without it: 13 fins of gate


# ---- bands ------------------------------------------------------------------------------------------

def band_points(k, i):
    """Every band at tap k, up the bands for even i and down for odd (so that consecutive runs could
    share a tap's end)."""
    return [(band, k) for band in (range(32) if i % 2 == 0 else range(31, -1, -1))]


def bands(corner, folder):
    """Every band at TAPS in one run, tap-major, up the bands at one tap and down at the next, then the
    first point once more: it must read within START_CHECK of its first reading, or the start was cut
    short (ring.START_SOURCES). The bias cell is in the run by its operating point (ring.bias_taps):
    VCTRL from a bench source at each tap's VPRE, NBV at its level, so that the run carries neither the
    bias's 64 devices in every step nor its 24-50 ns filtered start (doc/notes/bias-12, osc-07); the
    bias is judged in the drift run, the loop and pfdcp. Windows are sized to the corner
    (ring.measuring). A run that stalls is repeated whole at the finer step."""
    table = {band: {} for band in range(32)}
    points = [point for i, k in enumerate(TAPS) for point in band_points(k, i)]
    found = ring.run(corner, folder, points + points[:1], name="bands", divider=False, bias=False)
    check_start(found[0][1], found[-1][1], points[0])
    for (band, k), value in zip(points, found):
        table[band][k] = value
    print(f"# cpu after run bands: {cpu_minutes():.2f} min", flush=True)
    print(f"# run bands ({corner.name}, {corner.temp:g} C): ring (CK) and output (spine) frequency of every band; "
          f"band {points[0][0]} tap {points[0][1]} first and last in the run {found[0][1] / 1e9:.5f} / {found[-1][1] / 1e9:.5f} GHz")
    for band in range(32):
        print("# band %2d: " % band + ", ".join(f"tap {k} {v:.3f} V {f / 1e9:.4f} GHz (out {fo / 1e9:.4f})"
                                               for k, (v, f, fo) in sorted(table[band].items())), flush=True)
    return table


def check_start(first, again, point):
    """The first point of a run, measured again at its end, must agree within START_CHECK (%): else the
    ring was still settling from the bias's start-up when it was first measured."""
    if not (np.isfinite(first) and np.isfinite(again) and first > 0 and again > 0):
        raise measure.MeasureError(f"band {point[0]}, tap {point[1]}: no frequency to compare ({first!r}, {again!r})")
    if abs(first / again - 1) * 100 > START_CHECK:
        raise ngrun.RunError(f"band {point[0]}, tap {point[1]} read {first / 1e9:.5f} GHz first and {again / 1e9:.5f} GHz at the "
                             f"end of the run: the ring had not settled from the start-up (ring.START_SOURCES)")


def rising(table):
    """Frequencies rise with BAND at every tap."""
    for k in TAPS:
        freqs = [table[b][k][2] for b in range(32)]
        if bad := [b for b in range(31) if freqs[b + 1] <= freqs[b]]:
            raise measure.MeasureError(f"at tap {k} the output frequency does not rise from band {bad[0]} to {bad[0] + 1} "
                                       f"({freqs[bad[0]] / 1e9:.4f} -> {freqs[bad[0] + 1] / 1e9:.4f} GHz)")


def search_margin(table):
    """Least, over bands 0..30, of 100*(f(b, tap 7)/f(b+1, tap 3) - 1) - 2.6 (%)."""
    margins = [100 * (table[b][7][1] / table[b + 1][3][1] - 1) - SEARCH_ALLOWANCE for b in range(31)]
    return min(margins), int(np.argmin(margins))


def kvco_min(table):
    """Least over bands of Kvco/f: the slope from tap 0 to tap 7 over the frequency at tap 4 (linear in
    VCTRL between taps 3 and 7, a quarter of the way)."""
    values = []
    for b in range(32):
        (v0, f0, _), (v3, f3, _), (v7, f7, _) = table[b][0], table[b][3], table[b][7]
        values.append((f7 - f0) / (v7 - v0) / (f3 + (f7 - f3) / 4))
    return min(values)


# ---- band pick and drift margin (measurement code, tests in tests/test_osc.py) ----------------------

def pick_band(f_search, target):
    """The band that the search picks: MSB first, a trial band is kept when its ring frequency at the
    search tap (`f_search[band]`, 32 bands) is not above target (as ring.search does); band 0 if even
    band 1 is too fast. On rising bands this is the fastest band not above target."""
    try:
        f_search, target = np.asarray(f_search, dtype=float), float(target)
    except (TypeError, ValueError):
        raise measure.MeasureError(f"the search needs band frequencies, not {f_search!r}") from None
    if f_search.shape != (32,) or not np.all(np.isfinite(f_search)) or not np.isfinite(target):
        raise measure.MeasureError("the search needs 32 finite band frequencies and a finite target")
    band = 0
    for bit in (4, 3, 2, 1, 0):
        trial = band | 1 << bit
        if f_search[trial] <= target:
            band = trial
    return band


def drift_margin(cases):
    """drift_margin_pct from [(N, supply scale, f(V_lo), f(V_hi))] of the picked bands at the other
    temperature: 100 * min over cases of min(ln(f_hi/f_t), ln(f_t/f_lo)) less one search count, with
    f_t = N*250 MHz. Returns the margin and the case that sets it."""
    if not cases:
        raise measure.MeasureError("no drift case to judge")
    worst, at = math.inf, None
    for case in cases:
        if len(case) != 4:
            raise measure.MeasureError(f"a drift case is (N, supply, f_lo, f_hi), not {case!r}")
        n, scale, f_lo, f_hi = case
        values = [float(x) for x in (n, scale, f_lo, f_hi)]
        if not all(np.isfinite(values)) or f_lo <= 0 or f_hi <= f_lo:
            raise measure.MeasureError(f"drift case {case!r}: frequencies must be positive and rise from V_lo to V_hi")
        target = n * F_REF
        margin = min(math.log(f_hi / target), math.log(target / f_lo))
        if margin < worst:
            worst, at = margin, case
    return 100 * worst - SEARCH_COUNT, at


def drift(corner, folder, table):
    """drift_margin_pct, or None at an inner temperature (no other end to move to)."""
    if corner.temp not in (-40, 125):
        print(f"# drift_margin_pct: not measured at {corner.temp:g} C: the drift rule moves a band chosen at one end of "
              "-40..125 C to the other end, and this run is at neither end (the row is judged at -40 and 125 C)")
        return None
    other = 125 if corner.temp == -40 else -40
    f_search = [table[b][ring.TAP][1] for b in range(32)]
    picks = {n: pick_band(f_search, n * F_REF) for n in RATIOS}
    chosen = sorted(set(picks.values()))
    up, down = DRIFT_SUPPLY
    points = [(b, 0) for b in chosen] + [(b, 7) for b in reversed(chosen)]
    scales = [up] * len(points)
    points += [(b, 7) for b in chosen] + [(b, 0) for b in reversed(chosen)] + [(chosen[0], 7)]
    scales += [down] * (len(points) - len(scales))
    # NBV as it holds in lock at the other end: the bias's operating point with PRE low (its bypass open; the
    # bypass's off leakage and vco_v2i's gate current through the filter resistor)
    found = ring.run(corner, folder, points, name="drift", divider=False, scales=scales, temp=other, bias=False,
                     start=DRIFT_START, lock=True)
    # the first point after the supply step, measured again at the end of the run: the ring has re-settled
    after, again = found[len(chosen) * 2][1], found[-1][1]
    if abs(again / after - 1) * 100 > RESETTLE:
        raise ngrun.RunError(f"drift: band {chosen[0]} at tap 7 read {after / 1e9:.4f} GHz after the supply step and "
                             f"{again / 1e9:.4f} GHz at the end: the ring had not re-settled after the supply step")
    freq = {(b, k, s): f for (b, k), s, (_, f, _) in zip(points, scales, found)}
    print(f"# run drift ({corner.name}, bands picked at {corner.temp:g} C, run at {other} C, supply x{up} then x{down}; "
          f"tap 7 of band {chosen[0]} after the step and at the end {after / 1e9:.4f} / {again / 1e9:.4f} GHz)")
    cases = []
    for n in RATIOS:
        b = picks[n]
        for s in DRIFT_SUPPLY:
            f_lo, f_hi = freq[(b, 0, s)], freq[(b, 7, s)]
            cases.append((n, s, f_lo, f_hi))
            target = n * F_REF
            print(f"# drift: N = {n}, band {b} (tap 3 at {corner.temp:g} C {f_search[b] / 1e9:.4f} GHz), at {other} C, "
                  f"supply x{s}: V_lo {f_lo / 1e9:.4f} GHz, V_hi {f_hi / 1e9:.4f} GHz, target {target / 1e9:.3f} GHz: "
                  f"ln(f_hi/f_t) {100 * math.log(f_hi / target):+.2f} %, ln(f_t/f_lo) {100 * math.log(target / f_lo):+.2f} %")
    margin, (n, s, _, _) = drift_margin(cases)
    print(f"# drift: least at N = {n}, supply x{s}, less one search count ({SEARCH_COUNT:.2f} %)")
    return margin


# ---- divider and gain counter -----------------------------------------------------------------------

def phase_pwl(segments, stop):
    """PWL points of the clock's phase in cycles (1 V a cycle): frequency segments [(start, f)], phase
    continuous; the phase is 0 before the first segment."""
    points, phase = [(0.0, 0.0)], 0.0
    bounds = [start for start, _ in segments[1:]] + [stop]
    for (start, f), end in zip(segments, bounds):
        if points[-1][0] != start:
            points.append((start, phase))
        phase += f * (end - start)
        points.append((end, phase))
    return " ".join(f"{t:.6e} {p:.6f}" for t, p in points)


def divider_plan(f_clock, count, divide=True):
    """The divider run's schedule at one clock frequency: with `divide`, for each ratio, its change time,
    RSTB low for 1 ns, then the first DIV edge on the 9th or 10th CK cycle after release, PERIODS periods
    more and one cycle to spare; with `count`, two gated counts, each after an RSTB pulse.
    Returns (ratios [(start, end, N)], resets, gates, reads, stop)."""
    start, ratios, resets, gates, reads = 2e-9, [], [], [], []
    for n in RATIOS:
        span = 1e-9 + (11 + PERIODS * n) / f_clock
        if divide:
            ratios.append((start, start + span, n))
            resets.append(start)
        start += span
    if not divide:
        # the counts alone: they begin within a CK cycle of 2 ns, at the phase of CK at which they began
        # after the five ratios when the divider and the counter shared one run (a count's error hangs on
        # where the gate meets CK, by up to one count: the same phases keep the figure comparable)
        start = 2e-9 + (start - 2e-9) % (1 / f_clock)
    if count:
        for window in COUNT_WINDOWS:
            resets.append(start)
            gates.append((start + 1.5e-9, start + 1.5e-9 + window))
            reads.append(start + 2.0e-9 + window)
            start += 2.5e-9 + window
    return ratios, resets, gates, reads, start


def divider_deck(corner, f_clock, plan, count, name, step):
    """The deck of one divider run: the divider where `plan` holds ratios (else its clock input's load,
    DIV_CK_LOAD), the gain counter with `count` (else GCNT_CK_LOAD). Returns (text, saved vectors)."""
    vdd = corner.vdd
    ratios, resets, gates, _, stop = plan
    pins = []
    if ratios:
        p_steps = [(0.0, ratios[0][2] - 8)] + [(a, n - 8) for a, _, n in ratios[1:]]
        for bit in range(3):
            pins += ngrun.driver(f"p{bit}", ring.pin_wave(vdd, p_steps, bit))
    rstb = [(0.0, 0)]
    for when in resets:
        rstb += [(when, 0), (when + 1e-9, 1)]
    pins += ngrun.driver("rstb", ring.pin_wave(vdd, rstb, 0))
    gate = [(0.0, 0)] + [s for a, b in gates for s in ((a, 1), (b, 0))]
    pins += ngrun.driver("gate", ring.pin_wave(vdd, gate, 0))
    what = " and ".join(["divider"] * bool(ratios) + ["gain counter"] * count)
    lines = [f"* {name}: {what} on a tap buffer driven at {f_clock / 1e9:.4f} GHz, "
             f"at {corner.name}",
             corner.includes(),
             ring.supply_wave(vdd, [(0.0, 1.0)]),
             # the ring node: a bench source at the ring's frequency, 0.1..0.9 VDD with the edges of a
             # tanh-shaped sine, through a ring stage's output impedance, into a tap buffer
             f"vph ph 0 PWL({phase_pwl([(ring.EN_AT, f_clock)], stop)})",
             f"bring ring_s 0 V=v(vdd)*(0.5+{CLOCK_SWING}*tanh(2*sin(6.283185307*v(ph))))",
             f"rring ring_s ring {CLOCK_R}",
             "cwring ring 0 {cw}",
             "xtb vdd 0 ring ck tapbuf",
             *pins]
    if ratios:
        lines += ["xdiv vdd 0 ck p0 p1 p2 rstb div div", "cdiv div 0 {0.5f*kc}"]
    else:
        lines += [f"cdivck ck 0 {DIV_CK_LOAD}"]
    if count:
        lines += ["xgcnt vdd 0 ck rstb gate " + " ".join(f"c{k}" for k in range(10)) + " gcnt",
                  *(f"cc{k} c{k} 0 {{0.5f*kc}}" for k in range(10))]
    else:
        lines += [f"cgcnt ck 0 {GCNT_CK_LOAD}"]
    vectors = ["ck"] + ["div"] * bool(ratios) + (["gate"] + [f"c{k}" for k in range(10)] if count else [])
    lines += ngrun.tran_tail(stop, step, name, vectors)
    return "\n".join(lines) + "\n", vectors


def divider_and_counter(corner, folder, f_clock, name, count, divide=True):
    """Ratios that divide wrongly at this CK frequency (None without `divide`); with count, the worst
    gain-counter error (else None)."""
    vdd = corner.vdd
    plan = divider_plan(f_clock, count, divide)
    ratios, _, gates, reads, _ = plan
    vectors = divider_deck(corner, f_clock, plan, count, name, DIV_STEPS[0])[1]
    ngrun.run_stepped(lambda step: divider_deck(corner, f_clock, plan, count, name, step)[0], DIV_STEPS, folder, name)
    table = ngrun.read_table(folder / f"{name}.txt", vectors)
    t, hyst = table["time"], 0.1 * vdd
    ck = measure.crossings(t, table["ck"], vdd / 2, "rise", hyst)
    print(f"# run {name} ({corner.name}): CK at {f_clock / 1e9:.4f} GHz from a bench source into a tap buffer")
    wrong = 0 if divide else None
    if divide:
        div = measure.crossings(t, table["div"], vdd / 2, "fall", hyst)
    for begin, end, n in ratios:
        edges = div[(div > begin + 1e-9) & (div < end)]
        cycles = [int(np.sum((ck > a) & (ck <= b))) for a, b in zip(edges[:-1], edges[1:])]
        ok = len(cycles) >= PERIODS and all(c == n for c in cycles)
        wrong += not ok
        print(f"# {name}: N = {n}: CK cycles per DIV period {cycles}{'' if ok else '  WRONG'}")
    worst = None
    if count:
        worst = 0
        gate_up = measure.crossings(t, table["gate"], vdd / 2, "rise", hyst)
        gate_down = measure.crossings(t, table["gate"], vdd / 2, "fall", hyst)
        if len(gate_up) != len(gates) or len(gate_down) != len(gates):
            raise measure.MeasureError("the GATE windows are not in the run")
        for k, (a, b, when) in enumerate(zip(gate_up, gate_down, reads)):
            bits = [np.interp(when, t, table[f"c{j}"]) for j in range(10)]
            if any(0.2 * vdd < level < 0.8 * vdd for level in bits):
                raise measure.MeasureError(f"counter reading {k + 1} has a bit between levels: {bits}")
            reading = sum(1 << j for j, level in enumerate(bits) if level > vdd / 2)
            expected = int(np.sum((ck > a) & (ck <= b)))
            worst = max(worst, abs(reading - expected))
            print(f"# gain counter ({name}), window {k + 1} ({(b - a) * 1e9:.2f} ns): read {reading}, CK cycles in the window {expected}")
    return wrong, worst


# ---- the bench --------------------------------------------------------------------------------------

def cpu_minutes():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main():
    corner = ngrun.Corner()
    folder = corner.folder
    table = bands(corner, folder)
    rising(table)
    for band in range(32):
        for k in TAPS:
            ngrun.print_figure(f"band{band:02d}_tap{k}_ghz", table[band][k][2] / 1e9)
    low = [table[b][0][2] for b in range(32)]
    centre = [table[b][3][2] for b in range(32)]
    high = [table[b][7][2] for b in range(32)]
    overlap, pair = measure.band_overlap_pct(low, centre, high)
    margin, at = search_margin(table)
    print(f"# run bands: least overlap between bands {pair} and {pair + 1} (step between their tap-3 frequencies); "
          f"least search margin at band {at}")
    ngrun.print_figure("fout_min_ghz", low[0] / 1e9)
    ngrun.print_figure("fout_max_ghz", high[-1] / 1e9)
    ngrun.print_figure("overlap_min_pct", overlap)
    ngrun.print_figure("kvco_min_per_v", kvco_min(table))
    ngrun.print_figure("search_margin_pct", margin)
    if corner.params["cw"] > 1.5 * WIRE_LOAD:
        # Doubled wires: only range_low_w2, range_high_w2 and band_overlap_w2 hold this point; the
        # divider's, the counter's and the drift's rows sit at the plain wire load at -40 and 125 C.
        print(f"# doubled wires (cw = {corner.params['cw']:g} F): the divider, counter and drift runs are not made "
              "here, since no row holds their figures at this point")
        print("# cpu_min: CPU minutes of this bench (python and every ngspice run)")
        ngrun.print_figure("cpu_min", cpu_minutes())
        return
    slow_wrong, _ = divider_and_counter(corner, folder, table[0][0][1], "div_slow", False)
    fast_wrong, _ = divider_and_counter(corner, folder, table[31][7][1], "div_fast", False)
    _, count_err = divider_and_counter(corner, folder, table[31][7][1], "gcnt_fast", True, divide=False)
    print(f"# cpu after the divider runs: {cpu_minutes():.2f} min", flush=True)
    print("# div_err: runs div_slow (band 0, tap 0) and div_fast (band 31, tap 7); gain_count_err: run gcnt_fast")
    ngrun.print_figure("div_err", slow_wrong + fast_wrong)
    ngrun.print_figure("gain_count_err", count_err)
    drift_pct = drift(corner, folder, table)
    if drift_pct is not None:
        print("# drift_margin_pct: run drift")
        ngrun.print_figure("drift_margin_pct", drift_pct)
    print("# cpu_min: CPU minutes of this bench (python and every ngspice run)")
    ngrun.print_figure("cpu_min", cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (ngrun.RunError, measure.MeasureError) as error:
        sys.exit(f"osc: {error}")
