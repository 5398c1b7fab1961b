"""The ring measured as it runs in the product: bias, ring (spice/vco.spice), doubler, output buffer
into the spine, and the divider on CK. VCTRL is the bias block's VPRE (PRE high), stepped through the
ladder's taps by SEL; the ring starts from the bias's EN ramp.

Each run visits a list of (band, tap) points in turn; for each it gives the mean VCTRL, the ring's
frequency (CK rising edges) and the output's frequency at the spine (CLKOUT rising edges), over the
end of the point's dwell (`measuring`: longer for the slower bands).
"""

import numpy as np

import measure
import ngrun

FIRST_DWELL = 35e-9     # start-up and the first point: the bias reaches its tap 15 (tt) to 20 ns (ss) after EN at -40 C
SETTLE = 0.5e-9         # each further point: the bank switches and the ring settles in < 0.5 ns
TAP_SETTLE = 2.0e-9     # more where the tap changes: VPRE moves with a ~0.35 ns time constant
# Each point is measured over the end of its dwell, for at least PERIODS periods of the slowest ring
# that its band can be at any corner: SLOWEST[0] at band 0 to SLOWEST[1] at band 31 (1/f linear in
# the code; the slowest in the osc runs are 0.77 GHz at band 0 and 2.60 GHz at band 31, tap 0, ss
# with doubled wires), and never less than MEASURE.
SLOWEST = (0.6e9, 2.4e9)
PERIODS = 2.2
MEASURE = 1.5e-9
VDD_UP = 0.5e-9         # the supply rises smoothly (tanh) about this time, EN after it
EN_AT = 1.2e-9
TAP_TOLERANCE = 0.1     # of VDD: a measured VCTRL further from its tap voltage means the bias is not there
TAP = 3                 # the search tap
SETTLED = 2e-3          # VCTRL may move this much over a measuring window
STEP = 2e-12            # largest time step: 50 a cycle of the fastest output (~10 GHz at ff)
STEPS = [STEP, 1e-12]   # and the finer one that a run stalled at STEP is repeated at
VECTORS = ["vctrl", "ck", "clkout", "div"]
# With no divider in the deck, CK carries a capacitor that stands for the divider's clock input:
# 17 fins of gate (13 in cells/div.sch, 4 in the clock gate of cells/gcnt.sch) and its wire.
DIV_CK_LOAD = "{1.0f*kc}"


def tap_volts(vdd, k):
    return (0.30 + 0.40 * k / 7) * vdd


def measuring(band):
    """How long a point of this band is measured: PERIODS periods of SLOWEST at that band, or MEASURE."""
    period = 1 / SLOWEST[0] + (1 / SLOWEST[1] - 1 / SLOWEST[0]) * band / 31
    return max(MEASURE, PERIODS * period)


def dwells(points):
    """How long each point is held: FIRST_DWELL for the first; SETTLE plus its measuring time for the
    rest, plus TAP_SETTLE where the tap differs from the point before."""
    return [FIRST_DWELL if i == 0 else SETTLE + measuring(band) + (TAP_SETTLE if tap != points[i - 1][1] else 0.0)
            for i, (band, tap) in enumerate(points)]


def changes(points):
    """When each point begins (its band and tap are set then)."""
    return list(np.concatenate(([0.0], np.cumsum(dwells(points))[:-1])))


def windows(points):
    """(start, stop) of each point's measuring window (the end of its dwell), and the end of the run."""
    ends = np.cumsum(dwells(points))
    return [(float(end - measuring(band)), float(end)) for end, (band, _) in zip(ends, points)], float(ends[-1])


def deck(corner, points, name="ring", ratios=((0.0, 12),), resets=(), gates=(), stop=None, saves=(), divider=True,
         step=STEP):
    """A ring deck visiting `points` [(band, tap)] in turn, with the divider's ratio stepped as `ratios`
    [(time, N)], RSTB pulsed low for 1 ns at each ratio change and at each time in `resets`, and GATE
    high over each (start, stop) in `gates`. Without `divider`, CK drives DIV_CK_LOAD in its place."""
    vdd = corner.vdd
    stop = stop or windows(points)[1]
    begins = changes(points)
    band_steps = [(when, band) for when, (band, _) in zip(begins, points)]
    sel_steps = [(when, tap) for when, (_, tap) in zip(begins, points)]
    ratio_steps = list(ratios)

    def pwl(name, steps, bit, edge=30e-12):
        # Every pin is low until the supply is up and takes its first level at EN_AT: a bank bit held
        # high while VDD is still 0 V leaves the bank plates floating, and the operating point fails
        # (tt, -40 C, band 31).
        first = (steps[0][1] >> bit) & 1
        points, now = ["0 0"] + ([f"{EN_AT:.6e} 0 {EN_AT + edge:.6e} {vdd}"] if first else []), first
        for when, value in steps[1:]:
            new = (value >> bit) & 1
            if new != now:
                points.append(f"{when:.6e} {vdd * now} {when + edge:.6e} {vdd * new}")
            now = new
        return ngrun.driver(name, f"PWL({' '.join(points)})")

    lines = [f"* {name}: (band, tap) {list(points)} at {corner.name}", corner.includes("vco.spice"),
             # the supply rises smoothly from 0, so that the operating point is found at 0 V (it can fail
             # at VDD at ss, -40 C), and a tanh sets no breakpoint
             f"bvdd vdd 0 V={vdd}*0.5*(1+tanh((time-{VDD_UP:.3e})/0.1e-9))"]
    lines += ngrun.driver("en", f"PWL(0 0 {EN_AT:.3e} 0 {EN_AT + 0.3e-9:.3e} {vdd})") + pwl("pre", [(0.0, 1)], 0)
    gate = [(0.0, 0)] + [step for start, end in gates for step in ((start, 1), (end, 0))]
    lines += pwl("gate", gate, 0)
    for bit in range(3):
        lines += pwl(f"sel{bit}", sel_steps, bit)
    for bit in range(5):
        lines += pwl(f"b{bit}", band_steps, bit)
    lines += ["xbias vdd 0 en pre sel0 sel1 sel2 nb nbv vctrl bias",
              "cnb nb 0 {5f*kc}",
              "xvco vdd 0 vctrl nbv b0 b1 b2 b3 b4 ip in qp qn ck vco",
              "xdbl vdd 0 ip in qp qn dbl dbl",
              "xout vdd 0 dbl clkout outbuf",
              "cspine clkout 0 {cspine}"]
    if divider:
        for bit in range(3):
            lines += pwl(f"p{bit}", [(when, value - 8) for when, value in ratio_steps], bit)
        # RSTB: low at the start and for 1 ns after each change of ratio, so the divider restarts aligned.
        rstb = [(0.0, 0), (1.0e-9, 1)]
        for when in sorted([when for when, _ in ratio_steps[1:]] + list(resets)):
            rstb += [(when, 0), (when + 1e-9, 1)]
        lines += pwl("rstb", rstb, 0)
        lines += ["xdiv vdd 0 ck p0 p1 p2 rstb div div",
                  "xgcnt vdd 0 ck rstb gate " + " ".join(f"c{k}" for k in range(10)) + " gcnt",
                  "cdiv div 0 {0.5f*kc}", *(f"cc{k} c{k} 0 {{0.5f*kc}}" for k in range(10))]
    else:
        lines += [f"cck ck 0 {DIV_CK_LOAD}", "vdivlow div 0 0"]
    vectors = VECTORS + list(saves)
    lines += [f".tran 1p {stop:.6e} 0 {step:.3g}",
              ".control", "set numdgt=12",
              "save " + " ".join(f"v({node})" for node in vectors), "run", "rusage all",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt " + " ".join(f"v({node})" for node in vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def run(corner, folder, points, name="ring", divider=True):
    """[(vctrl, f_ring, f_out)] for each (band, tap) point, measured in one run."""
    ngrun.run_stepped(lambda step: deck(corner, points, name=name, divider=divider, step=step)[0], STEPS, folder, name)
    table = ngrun.read_table(folder / f"{name}.txt", VECTORS)
    return read(table, corner.vdd, points)


def read(table, vdd, points):
    t, hyst = table["time"], 0.1 * vdd
    ck = measure.crossings(t, table["ck"], vdd / 2, "rise", hyst)
    out = measure.crossings(t, table["clkout"], vdd / 2, "rise", hyst)
    found = []
    for (start, stop), (band, k) in zip(windows(points)[0], points):
        inside = lambda edges: edges[(edges >= start) & (edges <= stop)]
        ring_edges, out_edges = inside(ck), inside(out)
        if len(ring_edges) < 2 or len(out_edges) < 3:
            raise ngrun.RunError(f"band {band}, tap {k}: the ring or the doubler stopped "
                                 f"({len(ring_edges)} ring and {len(out_edges)} output edges in {(stop - start) * 1e9:.2f} ns)")
        mask = (t >= start) & (t <= stop)
        held = table["vctrl"][mask]
        if abs(held[-1] - held[0]) > SETTLED:
            raise ngrun.RunError(f"band {band}, tap {k}: VCTRL moved {1e3 * (held[-1] - held[0]):.1f} mV while measured: not settled")
        vctrl = float(np.trapezoid(held, t[mask]) / (t[mask][-1] - t[mask][0]))
        if abs(vctrl - tap_volts(vdd, k)) > TAP_TOLERANCE * vdd:
            raise ngrun.RunError(f"band {band}, tap {k}: VCTRL is {vctrl:.3f} V, not near its tap's {tap_volts(vdd, k):.3f} V: "
                                 "the bias has not reached its tap")
        found.append((vctrl, measure.frequency(ring_edges, len(ring_edges) - 1),
                      measure.frequency(out_edges, len(out_edges) - 1)))
    return found


def search(corner, folder, target):
    """The fastest band whose ring is not faster than target at the search tap, MSB first (CK drives
    DIV_CK_LOAD, not the divider)."""
    band = 0
    for bit in (4, 3, 2, 1, 0):
        trial = band | 1 << bit
        (_, f, _), = run(corner, folder, [(trial, TAP)], name=f"search{trial}", divider=False)
        print(f"# search: band {trial} at tap {TAP}: {f / 1e9:.4f} GHz")
        if f <= target:
            band = trial
    return band


def tuning(corner, folder, band):
    """VCTRL and ring frequency of one band at taps 0..7 (CK drives DIV_CK_LOAD, not the divider)."""
    found = run(corner, folder, [(band, k) for k in range(8)], name=f"tune{band}", divider=False)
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
