# --------------------------------------------------------------------------------------------------
# benches/kvco.py: the ring's tuning near 2.0 and 3.0 GHz
# --------------------------------------------------------------------------------------------------
# VCTRL and NBV at the bias's operating point: with the bias in the transient the runs stalled at
# its EN net at a 4 ps step (doc/notes/model-bench-01).

import numpy as np

import measure
import ngrun
import ring

SEARCH_BANDS = [8, 14, 20, 26, 31]
FIRST_DWELL = 2.5e-9    # the supply ramps at 0.5 ns, NBV (1 k, 0.1 pF) settles, the ring starts: at tap 3,
                        # band 31, tt, within 0.2 % of its final frequency by 1.6 ns
                        # (with NBV behind 10 k it was 10 % slow at 4 ns: doc/notes/model-bench-03)
SETTLE = 0.3e-9         # after a band change (the steps are centred 0.1 ns (VCTRL) and 40 ps (bits) into it)
TAP_SETTLE = 0.5e-9     # after a tap change (VCTRL behind 100 ohm and 1 pF: 0.1 ns)
MEASURE_PERIODS = 1.3   # of the band's tap-3 period (window()): 1.4-1.6 periods at every tap (tt)
STEPS = [3e-12, 2e-12]  # largest time step (110 a cycle at 3 GHz), and the finer one a stalled run is
                        # repeated at: 4 ps stalled in the ring, band 8, tt (doc/notes/model-bench-01)
STEPS_COLD = [2e-12, 1.5e-12, 1e-12]  # below 0 C: the 4x ring stalled at node nbv at 3 ps and 2 ps at ff -40 C (vco-11);
                                      # with vco_v2i's rvt input at 2 and 1.5 ps (node vdd, tune0, model-05)
NODES = ["r1p", "r1n", "r2p", "r2n", "r3p", "r3n", "r4p", "r4n"]
SETTLED = 2e-3          # V: VCTRL may move this much over a window
TAP_TOLERANCE = 0.005   # of VDD: VCTRL further from its tap's voltage means the source is not there


# The search run's tap-3 frequencies at SEARCH_BANDS (GHz) and the bands that the tuning run settled
# on for 2.0 and 3.0 GHz, at each point of the sign-off in the recorded runs (point: corner, VDD,
# temperature, kr, kc, cw, cspine). At a recorded point the tuning run starts from those bands with no
# search run; the recorded frequencies size its windows as the search's fit would. The picks are then
# confirmed on that run's own tap-3 frequencies by the search's rule (confirm); where one does not
# hold, the search run follows and the bench goes on as at a point not recorded. A record never sets
# a figure: every band is measured.
# Every entry: one search run (run at tap 3 over SEARCH_BANDS, the bias by ring.bias_taps), the picks
# by pick_band, each pick and the band above run at tap 3 and held by confirm. ss at its own wires: the
# cells of commit d8cea97 (the 4x ring, vco_v2i at 32x; doc/notes/oscmm-05), held on cf4198f's
# converter; the others from the model bench's runs on the converter with its rvt input (cf4198f's
# cells, the search's frequencies to 0.1 MHz as the runs printed them; doc/notes/model-05).
RECORDED = {
    # tt; tt with doubled wires
    ("tt", 0.70, 25.0, 1.0, 1.0, 0.15e-15, 50e-15):
        ((1.4731, 1.7756, 2.1799, 2.8789, 3.9541), {"2g": 17, "3g": 26}),
    ("tt", 0.70, 25.0, 1.0, 1.0, 0.30e-15, 100e-15):
        ((1.4674, 1.7642, 2.1652, 2.8490, 3.8835), {"2g": 17, "3g": 26}),
    # ss; ss with doubled wires
    ("ss", 0.665, 125.0, 1.2, 1.2, 0.15e-15, 50e-15):
        ((1.0108439, 1.2374014, 1.5532112, 2.1264253, 3.0654609), {"2g": 24, "3g": 30}),
    ("ss", 0.665, 125.0, 1.2, 1.2, 0.30e-15, 100e-15):
        ((1.0382, 1.2671, 1.5911, 2.1698, 3.0985), {"2g": 24, "3g": 30}),
    # ff; ff with doubled wires (the search runs stalled at 2 ps and ran at 1.5 ps)
    ("ff", 0.735, -40.0, 0.8, 0.8, 0.15e-15, 50e-15):
        ((2.1773, 2.5650, 3.0595, 3.8534, 4.9602), {"2g": 4, "3g": 19}),
    ("ff", 0.735, -40.0, 0.8, 0.8, 0.30e-15, 100e-15):
        ((2.1680, 2.5474, 3.0378, 3.8136, 4.8768), {"2g": 4, "3g": 19}),
}


class SearchError(measure.MeasureError):
    """The search bands do not bracket a target."""


def window(period, tap):
    """How long a point is measured: MEASURE_PERIODS periods of its band's tap-3 frequency, longer below
    tap 3 (tap 0 ran 28 % slower than tap 3 at tt, band 15)."""
    return MEASURE_PERIODS * period * (1 + 0.12 * max(0, ring.TAP - tap))


def schedule(points, periods):
    """(start of each point, (window start, stop) of each point, end of the run) for points
    [(band, tap)] with each band's expected tap-3 period in `periods` {band: s}."""
    begins, windows, now = [], [], 0.0
    for i, (band, tap) in enumerate(points):
        begins.append(now)
        hold = FIRST_DWELL if i == 0 else SETTLE + (TAP_SETTLE if tap != points[i - 1][1] else 0.0)
        width = window(periods[band], tap)
        windows.append((now + hold, now + hold + width))
        now += hold + width
    return begins, windows, now


VCTRL_AT = 0.1e-9       # each point's VCTRL step is centred this long after the point begins (ring_lines)


def ring_lines(corner, points, begins, tap_volts, nbv):
    """The deck's circuit (every line between the title and .tran) of a ring run with the bias cell by
    its operating point: ring, doubler, output buffer into the spine and CK's load; VCTRL steps through
    the bias's tap voltages (`tap_volts`, one a tap; each point's step centred VCTRL_AT after its begin in
    `begins`) from a bench source behind 100 ohm and C2, NBV is the bias line at `nbv` behind 1 k, both
    rising with the supply; each bank bit steps smoothly (ring.staircase), low until the supply is up (a
    bit high at 0 V floats the plates: ring.py). The model bench's and the loop bench's ring runs."""
    vdd = corner.vdd
    up = f"0.5*(1+tanh((time-{ring.VDD_UP:.3e})/0.1e-9))"
    lines = [corner.includes("vco.spice"), f"bvdd vdd 0 V={vdd}*{up}",
             f"bnbv nbv_s 0 V={nbv:.6f}*{up}", "rnbv nbv_s nbv 1k", "cnbv nbv 0 {0.1p*kc}",
             f"bvc vc_s 0 V={ring.staircase([tap_volts[k] for _, k in points], [b + VCTRL_AT for b in begins], 30e-12)}",
             "rvc vc_s vctrl 100", "cvc vctrl 0 {1p*kc}"]
    for bit in range(5):
        levels = [0.0] + [vdd * ((band >> bit) & 1) for band, _ in points]
        times = [0.0, ring.EN_AT] + [b + 40e-12 for b in begins[1:]]
        lines += [f"bb{bit} b{bit}_s 0 V={ring.staircase(levels, times, 10e-12)}", f"rb{bit} b{bit}_s b{bit} 500",
                  f"cb{bit} b{bit} 0 1f"]
    return lines + ["xvco vdd 0 vctrl nbv b0 b1 b2 b3 b4 ip in qp qn ck vco",
                    "xdbl vdd 0 ip in qp qn dbl dbl", "xout vdd 0 dbl clkout outbuf", "cspine clkout 0 {cspine}",
                    f"cck ck 0 {ring.DIV_CK_LOAD}"]


def deck(corner, points, periods, tap_volts, nbv, name, step=STEPS[0]):
    """A search or tuning run (ring_lines) at `points` on the schedule that `periods` gives, saving VCTRL,
    the output and every ring node. The bias cell itself is measured by operating point."""
    begins, _, stop = schedule(points, periods)
    lines = [f"* {name}: (band, tap) {list(points)} at {corner.name}"]
    lines += ring_lines(corner, points, begins, tap_volts, nbv)
    lines += ngrun.tran_tail(stop, step, name, ["vctrl", "clkout"] + [f"xvco.{node}" for node in NODES])
    return "\n".join(lines) + "\n"


def ring_frequency(t, nodes, vdd, start, stop):
    """Mean frequency over [start, stop] from every node's rising and falling crossings: each pair of
    like crossings one period apart inside the window is one period."""
    periods = []
    for wave in nodes:
        for edge in ("rise", "fall"):
            edges = measure.crossings(t, wave, vdd / 2, edge, 0.1 * vdd)
            edges = edges[(edges >= start) & (edges <= stop)]
            periods += list(np.diff(edges))
    if len(periods) < 3:
        raise measure.MeasureError(f"only {len(periods)} ring periods in {start * 1e9:.3f}..{stop * 1e9:.3f} ns: "
                                   "the ring stopped or the window is short")
    return 1.0 / float(np.mean(periods))


def steps(corner):
    """The step limits of a ring run at this corner, the first first."""
    return STEPS if corner.temp >= 0 else STEPS_COLD


def run(corner, folder, points, periods, tap_volts, nbv, name, steps=STEPS):
    """[(vctrl, f_ring)] of each (band, tap) point, in one run (`steps`: the largest time step, then the
    finer ones a stalled run is repeated at)."""
    ngrun.run_stepped(lambda step: deck(corner, points, periods, tap_volts, nbv, name, step), steps,
                      folder, name)
    table = ngrun.read_table(folder / f"{name}.txt", ["vctrl", "clkout"] + NODES)
    t, vdd = table["time"], corner.vdd
    _, windows, _ = schedule(points, periods)
    out_edges = measure.crossings(t, table["clkout"], vdd / 2, "rise", 0.1 * vdd)
    found = []
    for (start, stop), (band, tap) in zip(windows, points):
        mask = (t >= start) & (t <= stop)
        held = table["vctrl"][mask]
        if len(held) < 2 or abs(held[-1] - held[0]) > SETTLED:
            raise ngrun.RunError(f"band {band}, tap {tap}: VCTRL moved {1e3 * (held[-1] - held[0]):.1f} mV while measured")
        vctrl = float(np.trapezoid(held, t[mask]) / (t[mask][-1] - t[mask][0]))
        if abs(vctrl - tap_volts[tap]) > TAP_TOLERANCE * vdd:
            raise ngrun.RunError(f"band {band}, tap {tap}: VCTRL {vctrl:.3f} V is not at its tap's {tap_volts[tap]:.3f} V")
        if np.sum((out_edges >= start) & (out_edges <= stop)) < 2:
            raise ngrun.RunError(f"band {band}, tap {tap}: the doubler's output stopped")
        found.append((vctrl, ring_frequency(t, [table[n] for n in NODES], vdd, start, stop)))
    return found


def pick_band(bands, freqs, target):
    """The band the chip's search picks: the fastest band whose tap-3 frequency is not above target,
    from a quadratic fit of 1/f over the measured bands (0..31), and how the search ends: "" (the
    target lies between two bands), "top_slow" (band 31 is still slower than the target) or
    "bottom_fast" (band 0 is already faster): the chip flags cal_fail in the last two
    (the logic's search), and the pick is then band 31 or band 0."""
    bands, freqs = np.asarray(bands, float), np.asarray(freqs, float)
    if len(bands) < 3 or len(bands) != len(freqs) or np.any(freqs <= 0) or np.any(np.diff(freqs) <= 0):
        raise SearchError("the search needs three or more bands whose frequency rises with the code")
    fit = np.polyfit(bands, 1.0 / freqs, 2)
    every = 1.0 / np.polyval(fit, np.arange(32))
    if np.any(np.diff(every) <= 0):
        raise SearchError("the fitted bands do not rise with the code")
    below = np.nonzero(every <= target)[0]
    if len(below) == 0:
        return 0, every, "bottom_fast"
    if below[-1] == 31:
        return 31, every, "top_slow"
    return int(below[-1]), every, ""


def bracket(band, f_band, f_next, target):
    """Correct a picked band by the measured tap-3 frequencies of it and of the next band: -1, 0 or +1."""
    if f_band > target:
        return -1
    if f_next <= target:
        return +1
    return 0


def confirm(band, tap3, target):
    """The search's rule on measured tap-3 frequencies (tap3 {band: Hz}, holding `band` and the band
    above it): (step, end), step -1, 0 or +1 towards the band the search ends on and end as in
    pick_band: "bottom_fast" where band 0 is already faster than the target, "top_slow" at band 31 not
    faster than it, else ""."""
    if band not in tap3 or (band < 31 and band + 1 not in tap3):
        raise SearchError(f"band {band} and the band above are not both measured at tap {ring.TAP}")
    if tap3[band] > target:
        return (0, "bottom_fast") if band == 0 else (-1, "")
    if band == 31:
        return 0, "top_slow"
    return bracket(band, tap3[band], tap3[band + 1], target), ""


def recorded(corner):
    """RECORDED's entry for this corner's point (name, VDD, temperature, kr, kc, cw, cspine), or None."""
    if corner is None:
        return None
    point = (corner.name, corner.vdd, corner.temp) + tuple(corner.params.get(k) for k in ("kr", "kc", "cw", "cspine"))
    for key, entry in RECORDED.items():
        if key[0] == point[0] and all(x is not None and abs(x - y) <= 1e-6 * max(abs(y), 1e-30)
                                      for x, y in zip(point[1:], key[1:])):
            freqs, picks = entry
            return [f * 1e9 for f in freqs], dict(picks)
    return None
