#!/usr/bin/env python3
"""Bench osc: the oscillator-doubler on transistors (bias, ring, doubler, output buffer into the spine,
divider running), at signoff's corner.

Every band at taps 0, 3, 4 and 7 (in one run); the output frequency is measured at the spine.
The divider is checked at N = 8..12 at the slowest point (band 0, tap 0) and the fastest (band 31,
tap 7), and at the fastest point the gain counter is read twice, each window after an RSTB pulse.

Prints fout_min_ghz, fout_max_ghz, overlap_min_pct (band step = centre-to-centre at tap 4), div_err
(ratios that divide wrongly, of 10), kvco_min_per_v (least Kvco/f over taps 0..7 of any band, from
taps 0 and 7), search_margin_pct (in every band below 31, how far taps 3..7 reach past the next band's
tap-3 frequency, less the 2.6 % that one count in 64 and drift take), gain_count_err (largest
difference between a counter reading and the CK cycles in its window), and each band's frequencies.
It exits non-zero if a run aborts, a ring or the doubler stops, a measure finds nothing, or the
frequencies do not rise with BAND.
"""

import sys

import numpy as np

import measure
import ngrun
import ring

TAPS = [0, 3, 4, 7]
RATIOS = [8, 9, 10, 11, 12]
PERIODS = 1              # divided periods judged for each ratio, from the first edge after RSTB
SEARCH_ALLOWANCE = 2.6   # % : one count in 64 (1.6 %) and 1 % drift
COUNT_WINDOW = 12e-9     # each gated count of the gain counter (~45..60 counts at the fastest point)
DIV_STEPS = [3e-12, 2e-12, 1e-12]  # largest time step of the divider runs (counting edges, not timing them),
                                   # and the finer ones a stalled run is repeated at (4 ps stalled at tt)


def bands(corner, folder):
    """Every band at TAPS, in one run: all bands at one tap, then the next tap (bands up, then down),
    so that VPRE moves only three times. The divider is not in this run: CK drives a capacitor that
    stands for its clock input."""
    points = [(band, k) for i, k in enumerate(TAPS) for band in (range(32) if i % 2 == 0 else range(31, -1, -1))]
    found = ring.run(corner, folder, points, name="bands", divider=False)
    table = {band: {} for band in range(32)}
    for (band, k), value in zip(points, found):
        table[band][k] = value
    for band in range(32):
        print("# band %2d: " % band + ", ".join(f"tap {k} {v:.3f} V {f / 1e9:.4f} GHz (out {fo / 1e9:.4f})"
                                               for k, (v, f, fo) in sorted(table[band].items())), flush=True)
    return table


def rising(table):
    """R1: frequencies rise with BAND at every tap."""
    for k in TAPS:
        freqs = [table[b][k][2] for b in range(32)]
        if bad := [b for b in range(31) if freqs[b + 1] <= freqs[b]]:
            raise measure.MeasureError(f"at tap {k} the output frequency does not rise from band {bad[0]} to {bad[0] + 1} "
                                       f"({freqs[bad[0]] / 1e9:.4f} -> {freqs[bad[0] + 1] / 1e9:.4f} GHz)")


def search_margin(table):
    """Least, over bands 0..30, of 100*(f(b, tap 7)/f(b+1, tap 3) - 1) - 2.6 (%)."""
    margins = [100 * (table[b][7][1] / table[b + 1][3][1] - 1) - SEARCH_ALLOWANCE for b in range(31)]
    return min(margins), int(np.argmin(margins))


def divider_and_counter(corner, folder, band, tap, f_ring, name, count):
    """Ratios that divide wrongly at this point (ring at f_ring); with count, the worst gain-counter error."""
    vdd = corner.vdd
    # Each ratio: RSTB low for 1 ns; the first DIV edge ~9 CK cycles after release, then PERIODS more.
    spans = [1e-9 + (10 + (PERIODS + 0.5) * n) / f_ring for n in RATIOS]
    starts = ring.FIRST_DWELL + np.concatenate(([0.0], np.cumsum(spans)[:-1]))
    ratios = [(0.0, RATIOS[0])] + [(float(a), n) for a, n in zip(starts[1:], RATIOS[1:])]
    ends = [float(a + b) for a, b in zip(starts, spans)]
    stop, resets, gates, reads = ends[-1], [float(starts[0])], [], []
    if count:
        for _ in range(2):
            resets.append(stop)
            gates.append((stop + 2e-9, stop + 2e-9 + COUNT_WINDOW))
            reads.append(stop + 4e-9 + COUNT_WINDOW)
            stop += 5e-9 + COUNT_WINDOW
    saves = [f"c{k}" for k in range(10)] + ["gate"] if count else []
    ngrun.run_stepped(lambda step: ring.deck(corner, [(band, tap)], name=name, ratios=ratios, resets=resets, gates=gates,
                                             stop=stop, saves=saves, step=step)[0], DIV_STEPS, folder, name)
    table = ngrun.read_table(folder / f"{name}.txt", ring.VECTORS + saves)
    t, hyst = table["time"], 0.1 * vdd
    ck = measure.crossings(t, table["ck"], vdd / 2, "rise", hyst)
    div = measure.crossings(t, table["div"], vdd / 2, "fall", hyst)
    wrong = 0
    for begin, end, n in zip(starts, ends, RATIOS):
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
        if len(gate_up) != 2 or len(gate_down) != 2:
            raise measure.MeasureError("the two GATE windows are not in the run")
        for k, (a, b, when) in enumerate(zip(gate_up, gate_down, reads)):
            bits = [np.interp(when, t, table[f"c{j}"]) for j in range(10)]
            if any(0.2 * vdd < level < 0.8 * vdd for level in bits):
                raise measure.MeasureError(f"counter reading {k + 1} has a bit between levels: {bits}")
            reading = sum(1 << j for j, level in enumerate(bits) if level > vdd / 2)
            expected = int(np.sum((ck > a) & (ck <= b)))
            worst = max(worst, abs(reading - expected))
            print(f"# gain counter, window {k + 1}: read {reading}, CK cycles in the window {expected}")
    return wrong, worst


def main():
    corner = ngrun.Corner()
    folder = corner.folder
    table = bands(corner, folder)
    rising(table)
    for band in range(32):
        for k in TAPS:
            ngrun.print_figure(f"band{band:02d}_tap{k}_ghz", table[band][k][2] / 1e9)
    low = [table[b][0][2] for b in range(32)]
    centre = [table[b][4][2] for b in range(32)]
    high = [table[b][7][2] for b in range(32)]
    overlap, pair = measure.band_overlap_pct(low, centre, high)
    kvco = min((table[b][7][1] - table[b][0][1]) / (table[b][7][0] - table[b][0][0]) / table[b][4][1] for b in range(32))
    margin, at = search_margin(table)
    print(f"# least overlap between bands {pair} and {pair + 1}; least search margin at band {at}")
    slow_wrong, _ = divider_and_counter(corner, folder, 0, 0, table[0][0][1], "div_slow", False)
    fast_wrong, count_err = divider_and_counter(corner, folder, 31, 7, table[31][7][1], "div_fast", True)
    ngrun.print_figure("fout_min_ghz", low[0] / 1e9)
    ngrun.print_figure("fout_max_ghz", high[-1] / 1e9)
    ngrun.print_figure("overlap_min_pct", overlap)
    ngrun.print_figure("kvco_min_per_v", kvco)
    ngrun.print_figure("search_margin_pct", margin)
    ngrun.print_figure("div_err", slow_wrong + fast_wrong)
    ngrun.print_figure("gain_count_err", count_err)


if __name__ == "__main__":
    try:
        main()
    except (ngrun.RunError, measure.MeasureError) as error:
        sys.exit(f"osc: {error}")
