# --------------------------------------------------------------------------------------------------
# benches/additive.py: additive noise of the output path, by charge kicks
# --------------------------------------------------------------------------------------------------

from pathlib import Path

import numpy as np

import measure
import ngrun
import noise
import spicerun

KICK_Q = 0.2e-15        # C: small against these nodes' ~1-5 fF
KICK_SIGMA = 2e-12      # s
POINTS = 32            # kick offsets a node, over one ring cycle (10.4 ps apart at 3 GHz)
STRIDE = POINTS // 2 + 1  # offset steps from one kick to the next (schedule()): 17 T/32 = 177 ps at
                          # 3 GHz, over the half cycle a kick is read and 3 KICK_SIGMA (173 ps); a kick
                          # moved no output crossing later than 83 ps after it by over 0.3 % of its
                          # largest move (tt, the one-a-cycle schedule of commit ba11d7c)
START = 1.5e-9          # first kick (the paths settle after the supply ramp)
STEPS = [3e-12, 2e-12]
STEPS_COLD = [2e-12, 1.5e-12, 1e-12]  # below 0 C: the 4x ring stalled at node r1p at 3 and 2 ps at ff -40 C (vco-11)


def steps(corner):
    """The additive run's step limits at this corner, the first first."""
    return STEPS if corner.temp >= 0 else STEPS_COLD
FWHITE = 1e8            # Hz: the sensed currents' white level (a node held by a source is not shaped)
NODES = {                # node in path A: (cell, label, E_n output edges a cycle it shares, R_n rising)
    "xtipa.m": ("tapbuf", "tap_m", 1, 1), "ipa": ("tapbuf", "tap_out", 1, 1), "dbla": ("dbl", "dbl_out", 4, 2),
    "xouta.ob": ("outbuf", "out_ob", 4, 2), "clkouta": ("outbuf", "out_clk", 4, 2)}


class AdditiveError(measure.MeasureError):
    """The output path's kick run does not hold a usable answer."""


def ring_wave(vdd, period, slope, delay):
    """A ring node as a smooth source: VDD/2 (1 + tanh(a sin(2 pi (t - delay)/T))), rising through VDD/2
    at t = delay with `slope` (V/s)."""
    a = 2 * slope * period / (vdd * 2 * np.pi)
    return f"{vdd / 2}*(1+tanh({a:.5f}*sin(2*pi*(time-{delay:.6e})/{period:.6e})))"


def offsets(period):
    return period * np.arange(POINTS) / POINTS


def schedule(period, first):
    """Kick list [(node, offset, time)] in time order: every node at every offset after I's rising
    crossing, each kick STRIDE offset steps after the one before (half a ring cycle and one step: two
    kicks a cycle, the offsets in the order 0, 17, 2, 19, ... at POINTS = 32, so POINTS kicks visit each
    offset once in STRIDE cycles); `first` is I's first rising crossing used. A kick is read over the
    half cycle after it, and the next one comes 3 KICK_SIGMA later than that at least."""
    kicks = []
    for n, node in enumerate(NODES):
        for k in range(POINTS):
            steps = n * STRIDE * POINTS + k * STRIDE
            offset = float(offsets(period)[steps % POINTS])
            kicks.append((node, offset, first + (steps // POINTS) * period + offset))
    return kicks


def charges(kicks, period):
    """Each kick's charge: +KICK_Q at the even offsets, -KICK_Q at the odd ones (neighbouring phases take
    opposite charges, so a mild second-order term averages out; with an odd STRIDE the signs also
    alternate in time)."""
    index = [int(round(offset / period * POINTS)) for _, offset, _ in kicks]
    return np.array([KICK_Q if k % 2 == 0 else -KICK_Q for k in index])


def deck(corner, period, slope, name="additive", step=STEPS[0]):
    vdd = corner.vdd
    first = START + period          # I rises at START + k*period (delay START)
    kicks = schedule(period, first)
    stop = kicks[-1][2] + period
    up = "0.5*(1+tanh((time-0.5e-9)/0.1e-9))"
    lines = [f"* {name}: output path timing sensitivity by charge kicks, at {corner.name}",
             corner.includes(), f"bvdd vdd 0 V={vdd}*{up}"]
    # ring nodes: I = stage 1 (R1P, R1N half a cycle later), Q = stage 3 (a quarter cycle after I)
    for node, delay in (("r1p", 0.0), ("r1n", period / 2), ("r3p", period / 4), ("r3n", 3 * period / 4)):
        lines += [f"b{node} {node}_s 0 V=({ring_wave(vdd, period, slope, START + delay)})*{up}",
                  f"r{node} {node}_s {node} 200", f"c{node} {node} 0 {{5f*kc}}"]
    for p in "ab":
        lines += [f"xtip{p} vdd 0 r1p ip{p} tapbuf", f"xtin{p} vdd 0 r1n in{p} tapbuf",
                  f"xtqp{p} vdd 0 r3p qp{p} tapbuf", f"xtqn{p} vdd 0 r3n qn{p} tapbuf",
                  f"xdbl{p} vdd 0 ip{p} in{p} qp{p} qn{p} dbl{p} dbl", f"xout{p} vdd 0 dbl{p} clkout{p} outbuf",
                  f"csp{p} clkout{p} 0 {{cspine}}"]
    for node in NODES:
        pulses = [f"{q / (KICK_SIGMA * np.sqrt(2 * np.pi)):+.6e}*exp(-0.5*((time-{t:.6e})/{KICK_SIGMA:.3e})^2)"
                  for (n, _, t), q in zip(kicks, charges(kicks, period)) if n == node]
        lines += [f"bk_{node.replace('.', '_')} 0 {node} I={''.join(pulses)}"]
    vectors = ["v(r1p)", "v(clkouta)", "v(clkoutb)", "v(ipb)", "v(r1n)", "v(r3p)", "v(r3n)",
               "v(xtipb.m)", "v(dblb)", "v(xoutb.ob)", "v(inb)", "v(qpb)", "v(qnb)"]
    lines += [f".tran 1p {stop:.6e} 0 {step:.3g}", ".control", "set numdgt=12", "save " + " ".join(vectors),
              "run", "rusage all", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", kicks


COLUMNS = ["r1p", "clka", "clkb", "ipb", "r1n", "r3p", "r3n", "mb", "dblb", "obb", "inb", "qpb", "qnb"]


def sensitivities(table, vdd, kicks, period):
    """{node: (h2, h_all, h_rise)} over offsets from the kick run: for each kick, every output crossing
    of path B within half a cycle after it, paired with A's nearest; h2 the sum of (dt/q)^2, h_all
    the sum of dt/q, h_rise that over the rising crossings only."""
    t = table["time"]
    cross = {}
    for path, column in (("a", "clka"), ("b", "clkb")):
        rise = measure.crossings(t, table[column], vdd / 2, "rise", 0.1 * vdd)
        fall = measure.crossings(t, table[column], vdd / 2, "fall", 0.1 * vdd)
        times = np.concatenate([rise, fall])
        order = np.argsort(times)
        cross[path] = (times[order], np.concatenate([np.ones(len(rise)), np.zeros(len(fall))])[order])
    out_a, _ = cross["a"]
    out_b, rising_b = cross["b"]
    found = {node: ([], [], []) for node in NODES}
    for (node, _, when), q in zip(kicks, charges(kicks, period)):
        inside = (out_b > when - 3 * KICK_SIGMA) & (out_b < when + period / 2)
        if np.sum(inside) < 2:
            raise AdditiveError(f"fewer than two output crossings in the half cycle after {when * 1e9:.3f} ns")
        h2, h_all, h_rise = 0.0, 0.0, 0.0
        for tb, up in zip(out_b[inside], rising_b[inside]):
            j = int(np.argmin(np.abs(out_a - tb)))
            dt = out_a[j] - tb
            if abs(dt) > 10e-12:
                raise AdditiveError("path A's output moved over 10 ps from B's: the kick is not small")
            h2 += (dt / q) ** 2
            h_all += dt / q
            h_rise += dt / q if up else 0.0
        for store, value in zip(found[node], (h2, h_all, h_rise)):
            store.append(value)
    return {node: tuple(np.array(x) for x in lists) for node, lists in found.items()}


def bias_points(table, kicks):
    """Path B's voltages at each kick time, by node: {node: {column: array over offsets}}."""
    t = table["time"]
    out = {}
    for node in NODES:
        times = np.array([w for n, _, w in kicks if n == node])
        out[node] = {col: np.interp(times, t, table[col]) for col in COLUMNS if col != "clka"}
    return out


def noise_deck(corner, points, name):
    """One cell for each node, its inputs and other nodes held by sources that are altered to path B's
    voltages at each bias point before each .noise; returns the deck, its files and
    [(node, index, stem)]."""
    vdd = corner.vdd
    lines = [f"* {name}: output path current noise at the kicks' bias points, {corner.name}", corner.includes(),
             f"vdd vdd 0 DC {vdd}"]
    # (node, instance, held nets {source: column}, sensed net, its column)
    cells = {
        "xtipa.m": ("xc0 vdd 0 c0in c0out tapbuf", {"vc0in": "r1p", "vc0out": "ipb"}, "xc0.m", "mb"),
        "ipa": ("xc1 vdd 0 c1in c1out tapbuf", {"vc1in": "r1p", "vc1m": "mb"}, "c1out", "ipb"),
        "dbla": ("xc2 vdd 0 c2ip c2in c2qp c2qn c2out dbl",
                 {"vc2ip": "ipb", "vc2in": "inb", "vc2qp": "qpb", "vc2qn": "qnb"}, "c2out", "dblb"),
        "xouta.ob": ("xc3 vdd 0 c3in c3out outbuf", {"vc3in": "dblb", "vc3out": "clkb"}, "xc3.ob", "obb"),
        "clkouta": ("xc4 vdd 0 c4in c4out outbuf", {"vc4in": "dblb", "vc4ob": "obb"}, "c4out", "clkb")}
    nets = {"vc0in": "c0in", "vc0out": "c0out", "vc1in": "c1in", "vc1m": "xc1.m", "vc2ip": "c2ip", "vc2in": "c2in",
            "vc2qp": "c2qp", "vc2qn": "c2qn", "vc3in": "c3in", "vc3out": "c3out", "vc4in": "c4in", "vc4ob": "xc4.ob"}
    body, files, index = [], [], []
    for n, (node, (instance, held, sensed, column)) in enumerate(cells.items()):
        tag = f"c{n}"
        lines += [instance] + [f"{src} {nets[src]} 0 DC {vdd / 2}" for src in held]
        lines += noise._sense(tag, sensed, vdd / 2)
        v = points[node]
        for i in range(POINTS):
            stem = f"{name}_{n}_{i}"
            body += [f"alter {src} dc={v[col][i]:.6f}" for src, col in held.items()]
            body += [f"alter vh_{tag} dc={v[column][i]:.6f}",
                     f"noise v(s_{tag}) vdum dec {noise.PER_DECADE} {noise.FSTART:g} {noise.FSTOP:g}",
                     "SPECTRUM", f"wrdata {stem}.txt onoise_spectrum"]
            files.append(f"{stem}.txt")
            index.append((node, i, stem))
    lines += noise._control(body)
    return "\n".join(lines) + "\n", files, index


def combine(h2, hr, spectra, step, shared, rising, f_out):
    """S_phi (rad^2/Hz, one-sided, at the output) of one node: (white, flicker) over the spectra's
    frequencies, from h2 and hr over offsets `step` apart (one ring cycle), the node's current
    noise spectra [offsets x freqs] (A^2/Hz; the last frequency is the white level), and the output
    edges it is shared among (`shared` a cycle, `rising` of them rising)."""
    h2, hr, spectra = np.asarray(h2, float), np.asarray(hr, float), np.asarray(spectra, float)
    if spectra.ndim != 2 or spectra.shape[0] != len(h2) or hr.shape != h2.shape:
        raise AdditiveError("sensitivities and spectra do not match the offsets")
    if np.any(spectra < 0) or np.any(h2 < 0) or not np.all(np.isfinite(spectra)) or not np.all(np.isfinite(hr)):
        raise AdditiveError("a spectrum or a sensitivity is negative or not a number")
    sigma2 = np.sum(h2 * spectra[:, -1] / 2) * step / shared
    dc = np.sum(hr[:, None] * np.sqrt(spectra), axis=0) * step / rising
    w = (2 * np.pi * f_out) ** 2
    return np.full(spectra.shape[1], w * 2 * sigma2 / f_out), w * np.maximum(dc ** 2 - dc[-1] ** 2, 0.0)


def run(corner, folder, period, slope, name="additive"):
    """{cell: S_phi over noise.grid()} at the output (2 f_ring), and {node label: per-edge rms jitter, s}."""
    _, kicks = deck(corner, period, slope, name=name)
    ngrun.run_stepped(lambda step: deck(corner, period, slope, name=name, step=step)[0], steps(corner), folder, name)
    table = ngrun.read_table(Path(folder) / f"{name}.txt", COLUMNS)
    h = sensitivities(table, corner.vdd, kicks, period)
    text, files, index = noise_deck(corner, bias_points(table, kicks), f"{name}_nz")
    spicerun.run_analysis(text, folder, f"{name}_nz", files=files)
    spectra = {node: [None] * POINTS for node in NODES}
    for node, i, stem in index:
        f, s = spicerun.read_spectrum(Path(folder) / f"{stem}.txt")
        noise.check_grid(f)
        spectra[node][i] = s / spicerun.SENSE_OHM ** 2
    f_out = 2 / period
    by_cell, jitter = {}, {}
    for node, (cell, label, shared, rising) in NODES.items():
        # a tap buffer's own timed edge, whichever way it goes; a shared node's rising edges
        h2, h_all, h_rise = h[node]
        white, flicker = combine(h2, h_all if cell == "tapbuf" else h_rise, np.array(spectra[node]),
                                 period / POINTS, shared, rising, f_out)
        by_cell[cell] = by_cell.get(cell, 0.0) + white + flicker
        jitter[label] = float(np.sqrt(white[0] * f_out / 2) / (2 * np.pi * f_out))
    return by_cell, jitter
