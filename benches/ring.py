"""The ring measured as it runs in the product: bias, ring (spice/vco.spice), doubler, output buffer
into the spine, and the divider running on CK. VCTRL is the bias block's VPRE (PRE high), stepped
through the ladder's taps by SEL; the ring starts from the bias's EN ramp.

Each run holds one band and visits a list of taps; for each tap it gives the mean VCTRL, the ring's
frequency (CK rising edges) and the output's frequency at the spine (CLKOUT rising edges), over the
last MEASURE seconds of the tap's dwell.
"""

import numpy as np

import measure
import ngrun

FIRST_DWELL = 6e-9      # start-up and the first tap
DWELL = 3e-9            # each further tap: the buffer moves VCTRL by one tap in well under 1 ns
MEASURE = 1.5e-9        # measured at the end of each dwell
TAP = 3                 # the search tap
STEP = 2e-12            # largest time step: 50 a cycle of the fastest output (~10 GHz at ff)
VECTORS = ["vctrl", "ck", "clkout", "div"]


def tap_volts(vdd, k):
    return (0.30 + 0.40 * k / 7) * vdd


def windows(taps):
    """(start, stop) of each tap's measuring window, and the end of the run."""
    ends = FIRST_DWELL + DWELL * np.arange(len(taps))
    return [(end - MEASURE, end) for end in ends], ends[-1]


def deck(corner, band, taps, name="ring", ratios=((0.0, 12),), resets=(), gates=(), stop=None, saves=()):
    """A ring deck holding `band` and visiting `taps`, with the divider's ratio stepped as `ratios`
    [(time, N)], RSTB pulsed low for 1 ns at each ratio change and at each time in `resets`, and GATE
    high over each (start, stop) in `gates`."""
    vdd = corner.vdd
    stop = stop or windows(taps)[1]
    sel_steps = [(0.0, taps[0])] + [(FIRST_DWELL + DWELL * (i - 1), k) for i, k in enumerate(taps) if i > 0]
    ratio_steps = list(ratios)

    def pwl(name, steps, bit, edge=30e-12):
        points, now = [f"0 {vdd * ((steps[0][1] >> bit) & 1)}"], (steps[0][1] >> bit) & 1
        for when, value in steps[1:]:
            new = (value >> bit) & 1
            points.append(f"{when:.6e} {vdd * now} {when + edge:.6e} {vdd * new}")
            now = new
        return [f"v{name} {name}_s 0 PWL({' '.join(points)})", f"r{name} {name}_s {name} 500"]

    lines = [f"* {name}: band {band}, taps {taps} at {corner.name}", corner.includes("vco.spice"),
             f"vdd vdd 0 {vdd}"]
    lines += [f"ven en_s 0 PWL(0 0 0.2n 0 0.5n {vdd})", "ren en_s en 500",
              f"vpre pre_s 0 DC {vdd}", "rpre pre_s pre 500"]
    gate = [(0.0, 0)] + [step for start, end in gates for step in ((start, 1), (end, 0))]
    lines += pwl("gate", gate, 0)
    for bit in range(3):
        lines += pwl(f"sel{bit}", sel_steps, bit)
    for bit in range(5):
        lines += [f"vb{bit} b{bit}_s 0 DC {vdd * ((band >> bit) & 1)}", f"rb{bit} b{bit}_s b{bit} 500"]
    for bit in range(3):
        lines += pwl(f"p{bit}", [(when, value - 8) for when, value in ratio_steps], bit)
    # RSTB: low at the start and for 1 ns after each change of ratio, so the divider restarts aligned.
    rstb = [(0.0, 0), (1.0e-9, 1)]
    for when in sorted([when for when, _ in ratio_steps[1:]] + list(resets)):
        rstb += [(when, 0), (when + 1e-9, 1)]
    lines += pwl("rstb", rstb, 0)
    lines += ["xbias vdd 0 en pre sel0 sel1 sel2 nb nbv vctrl bias",
              "cnb nb 0 {5f*kc}",
              "xvco vdd 0 vctrl nbv b0 b1 b2 b3 b4 ip in qp qn ck vco",
              "xdbl vdd 0 ip in qp qn dbl dbl",
              "xout vdd 0 dbl clkout outbuf",
              "cspine clkout 0 {cspine}",
              "xdiv vdd 0 ck p0 p1 p2 rstb gate div " + " ".join(f"c{k}" for k in range(10)) + " div",
              "cdiv div 0 {0.5f*kc}", *(f"cc{k} c{k} 0 {{0.5f*kc}}" for k in range(10)),
              f".tran 1p {stop:.6e} 0 {STEP:.3g}",
              ".control", "set numdgt=12",
              "save " + " ".join(f"v({node})" for node in VECTORS + list(saves)), "run",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt " + " ".join(f"v({node})" for node in VECTORS + list(saves)), ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def run(corner, folder, band, taps, name="ring"):
    """[(vctrl, f_ring, f_out)] for each tap, measured in one run of this band."""
    text, _ = deck(corner, band, taps, name=name)
    ngrun.run(text, folder, name)
    table = ngrun.read_table(folder / f"{name}.txt", VECTORS)
    return read(table, corner.vdd, taps, f"band {band}")


def read(table, vdd, taps, what):
    t, hyst = table["time"], 0.1 * vdd
    ck = measure.crossings(t, table["ck"], vdd / 2, "rise", hyst)
    out = measure.crossings(t, table["clkout"], vdd / 2, "rise", hyst)
    found = []
    for (start, stop), k in zip(windows(taps)[0], taps):
        inside = lambda edges: edges[(edges >= start) & (edges <= stop)]
        ring_edges, out_edges = inside(ck), inside(out)
        if len(ring_edges) < 3 or len(out_edges) < 5:
            raise ngrun.RunError(f"{what}, tap {k}: the ring or the doubler stopped "
                                 f"({len(ring_edges)} ring and {len(out_edges)} output edges in {MEASURE * 1e9:.1f} ns)")
        mask = (t >= start) & (t <= stop)
        vctrl = float(np.trapezoid(table["vctrl"][mask], t[mask]) / (t[mask][-1] - t[mask][0]))
        found.append((vctrl, measure.frequency(ring_edges, len(ring_edges) - 1),
                      measure.frequency(out_edges, len(out_edges) - 1)))
    return found


def search(corner, folder, target):
    """The fastest band whose ring is not faster than target at the search tap, MSB first."""
    band = 0
    for bit in (4, 3, 2, 1, 0):
        trial = band | 1 << bit
        (_, f, _), = run(corner, folder, trial, [TAP], name=f"search{trial}")
        print(f"# search: band {trial} at tap {TAP}: {f / 1e9:.4f} GHz")
        if f <= target:
            band = trial
    return band


def tuning(corner, folder, band):
    """VCTRL and ring frequency of one band at taps 0..7."""
    found = run(corner, folder, band, list(range(8)), name=f"tune{band}")
    return np.array([v for v, _, _ in found]), np.array([f for _, f, _ in found])


def solve(volts, freqs, target):
    """VCTRL at which the ring runs at target, by linear interpolation between taps, and the slope there."""
    volts, freqs = np.asarray(volts, dtype=float), np.asarray(freqs, dtype=float)
    if np.any(np.diff(freqs) <= 0) or np.any(np.diff(volts) <= 0):
        raise measure.MeasureError("the ring's frequency does not rise with VCTRL over the taps")
    if not freqs[0] <= target <= freqs[-1]:
        raise measure.MeasureError(f"{target / 1e9:.3f} GHz is outside this band's {freqs[0] / 1e9:.3f}..{freqs[-1] / 1e9:.3f} GHz")
    k = min(int(np.searchsorted(freqs, target)), len(freqs) - 1)
    k = max(k, 1)
    slope = (freqs[k] - freqs[k - 1]) / (volts[k] - volts[k - 1])
    return float(volts[k - 1] + (target - freqs[k - 1]) / slope), float(slope)
