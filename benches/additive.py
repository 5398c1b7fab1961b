"""Additive noise of the output path (tap buffers, doubler, output buffer) at the 6 GHz output, for
the model bench.

Kick run: two identical output paths (four tapbufs from I and Q, dbl, outbuf into the spine), driven
by the same bench sources that stand for the ring's nodes R1P, R1N, R3P, R3N: the ring's period and
edge slope (from the kick run of isf.py), through 200 ohm. Path A's nodes take Gaussian charge
kicks (+-KICK_Q), one a ring cycle, at OFFSETS from the I input's rising or falling crossing; each
kick moves the output crossing that this I edge makes by dt, read as A's crossing less B's. The
timing sensitivity of node n is h_n(d) = dt/dq (s/C) at offset d.

Noise: one cell per bias point, its inputs and its other nodes held at path B's voltages at that
offset, the node's short-circuit current noise S_n(d, f) (.noise, noise.py's sensing). An output edge's
time moves by sum_n integral h_n(t) i_n(t) dt, so with independent nodes:

    white, per edge: sigma^2 = sum_n integral h_n(d)^2 S_n(d, f_w)/2 dd   (S one-sided, f_w = FWHITE)
    near DC: S_t(f) = sum_n [integral h_n(d) sqrt(S_n(d, f)) dd]^2, less the same at f_w
    S_phi(f) at the output (its rising edges, f_out = 2 f_ring): (2 pi f_out)^2 (2 sigma^2/f_out + S_t(f))

Path I's edges stand for all four paths' (the cells are alike; run() says which edges time the
output). The CK tap buffer to the divider is in the loop and is not counted here.
"""

from pathlib import Path

import numpy as np

import measure
import ngrun
import noise
import spicerun

KICK_Q = 0.2e-15        # C: small against these nodes' ~1-5 fF
KICK_SIGMA = 2e-12      # s
OFFSETS = np.linspace(-10e-12, 90e-12, 11)     # kick times after the I input's crossing
START = 1.5e-9          # first kick (the paths settle after the supply ramp)
STEPS = [3e-12, 2e-12]
FWHITE = 1e8            # Hz: the sensed currents' white level (a node held by a source is not shaped)
NODES = {                # node in path A: (cell, the label in the kick table)
    "xtipa.m": ("tapbuf", "tap_m"), "ipa": ("tapbuf", "tap_out"), "dbla": ("dbl", "dbl_out"),
    "xouta.ob": ("outbuf", "out_ob"), "clkouta": ("outbuf", "out_clk")}


class AdditiveError(measure.MeasureError):
    """The output path's kick run does not hold a usable answer."""


def ring_wave(vdd, period, slope, delay):
    """A ring node as a smooth source: VDD/2 (1 + tanh(a sin(2 pi (t - delay)/T))), rising through VDD/2
    at t = delay with `slope` (V/s)."""
    a = 2 * slope * period / (vdd * 2 * np.pi)
    return f"{vdd / 2}*(1+tanh({a:.5f}*sin(2*pi*(time-{delay:.6e})/{period:.6e})))"


def schedule(period, first):
    """Kick list [(node, edge, offset, time)]: every node at every offset after a rising and after a
    falling I crossing; each ring cycle takes one kick after its rising and one after its falling
    crossing (they move different output crossings); `first` is I's first rising crossing used."""
    kicks, k = [], 0
    for node in NODES:
        for offset in OFFSETS:
            base = first + k * period
            kicks.append((node, "rise", float(offset), base + float(offset)))
            kicks.append((node, "fall", float(offset), base + period / 2 + float(offset)))
            k += 1
    return kicks


def deck(corner, period, slope, name="additive", step=STEPS[0]):
    vdd = corner.vdd
    first = START + period          # I rises at START + k*period (delay START)
    kicks = schedule(period, first)
    stop = kicks[-1][3] + period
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
        pulses = [f"{KICK_Q * s / (KICK_SIGMA * np.sqrt(2 * np.pi)):+.6e}*exp(-0.5*((time-{t:.6e})/{KICK_SIGMA:.3e})^2)"
                  for (n, _, _, t), s in zip(kicks, np.tile([1.0, -1.0], len(kicks))) if n == node]
        lines += [f"bk_{node.replace('.', '_')} 0 {node} I={''.join(pulses)}"]
    vectors = ["v(r1p)", "v(clkouta)", "v(clkoutb)", "v(ipb)", "v(r1n)", "v(r3p)", "v(r3n)",
               "v(xtipb.m)", "v(dblb)", "v(xoutb.ob)", "v(inb)", "v(qpb)", "v(qnb)"]
    lines += [f".tran 1p {stop:.6e} 0 {step:.3g}", ".control", "set numdgt=12", "save " + " ".join(vectors),
              "run", "rusage all", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", kicks


COLUMNS = ["r1p", "clka", "clkb", "ipb", "r1n", "r3p", "r3n", "mb", "dblb", "obb", "inb", "qpb", "qnb"]


def sensitivities(table, vdd, kicks, period):
    """{node: {edge: h(offsets) in s/C}} from the kick run: for each kick, the output crossing that
    follows path B's I crossing of that edge, A's nearest crossing less it, over the kick's charge."""
    t = table["time"]
    out_a = np.sort(np.concatenate([measure.crossings(t, table["clka"], vdd / 2, e, 0.1 * vdd) for e in ("rise", "fall")]))
    out_b = np.sort(np.concatenate([measure.crossings(t, table["clkb"], vdd / 2, e, 0.1 * vdd) for e in ("rise", "fall")]))
    ip_b = {e: measure.crossings(t, table["ipb"], vdd / 2, e, 0.1 * vdd) for e in ("rise", "fall")}
    found = {node: {"rise": [], "fall": []} for node in NODES}
    for k, (node, edge, offset, when) in enumerate(kicks):
        q = KICK_Q if k % 2 == 0 else -KICK_Q
        base = when - offset
        ips = ip_b[edge][(ip_b[edge] > base - 0.25 * period) & (ip_b[edge] < base + 0.5 * period)]
        if len(ips) != 1:
            raise AdditiveError(f"no single {edge} of path B's I output near {base * 1e9:.3f} ns")
        after = out_b[out_b > ips[0]]
        if len(after) == 0 or after[0] - ips[0] > period / 4:
            raise AdditiveError(f"no output crossing within a quarter cycle of I's at {ips[0] * 1e9:.3f} ns")
        j = int(np.argmin(np.abs(out_a - after[0])))
        if abs(out_a[j] - after[0]) > 10e-12:
            raise AdditiveError("path A's output moved over 10 ps from B's: the kick is not small")
        found[node][edge].append((out_a[j] - after[0]) / q)
    return {node: {e: np.array(v) for e, v in edges.items()} for node, edges in found.items()}


def bias_points(table, kicks):
    """Path B's voltages at each kick time, by node: {node: {edge: {name: array over OFFSETS}}}."""
    t = table["time"]
    out = {}
    for node in NODES:
        out[node] = {}
        for edge in ("rise", "fall"):
            times = np.array([w for n, e, _, w in kicks if n == node and e == edge])
            out[node][edge] = {col: np.interp(times, t, table[col]) for col in COLUMNS if col not in ("clka",)}
    return out


def noise_deck(corner, points, name):
    """One cell for each node, its inputs and other nodes held by sources that are altered to path B's
    voltages at each bias point before each .noise; returns the deck, its files and
    [(node, edge, index, stem)]."""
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
        for edge, v in points[node].items():
            for i in range(len(OFFSETS)):
                stem = f"{name}_{n}_{edge}_{i}"
                body += [f"alter {src} dc={v[col][i]:.6f}" for src, col in held.items()]
                body += [f"alter vh_{tag} dc={v[column][i]:.6f}",
                         f"noise v(s_{tag}) vdum dec {noise.PER_DECADE} {noise.FSTART:g} {noise.FSTOP:g}",
                         "SPECTRUM", f"wrdata {stem}.txt onoise_spectrum"]
                files.append(f"{stem}.txt")
                index.append((node, edge, i, stem))
    lines += noise._control(body)
    return "\n".join(lines) + "\n", files, index


def combine(h, spectra, offsets, freqs, f_out):
    """S_phi (rad^2/Hz, one-sided, at the output) of one node: (white, flicker) over freqs, from its
    sensitivities h[edge] (s/C) and current noise spectra[edge] [offsets x freqs] (A^2/Hz); the white
    level is the spectra's last frequency. Rising and falling input edges are averaged."""
    white, flicker = 0.0, np.zeros(len(freqs))
    for edge in h:
        hh, s = np.asarray(h[edge], float), np.asarray(spectra[edge], float)
        if s.shape != (len(offsets), len(freqs)) or hh.shape != (len(offsets),):
            raise AdditiveError("sensitivities and spectra do not match the offsets and frequencies")
        if np.any(s < 0) or not np.all(np.isfinite(s)) or not np.all(np.isfinite(hh)):
            raise AdditiveError("a spectrum or a sensitivity is negative or not a number")
        white += np.trapezoid(hh ** 2 * s[:, -1] / 2, offsets) / len(h)
        dc = np.trapezoid(hh[:, None] * np.sqrt(s), offsets, axis=0)
        flicker += np.maximum(dc ** 2 - dc[-1] ** 2, 0.0) / len(h)
    w = (2 * np.pi * f_out) ** 2
    return np.full(len(freqs), w * 2 * white / f_out), w * flicker


def run(corner, folder, period, slope, name="additive"):
    """{cell: S_phi over noise.grid()} at the output (2 f_ring), and {node: per-edge rms jitter, s}."""
    _, kicks = deck(corner, period, slope, name=name)
    ngrun.run_stepped(lambda step: deck(corner, period, slope, name=name, step=step)[0], STEPS, folder, name)
    table = ngrun.read_table(Path(folder) / f"{name}.txt", COLUMNS)
    h = sensitivities(table, corner.vdd, kicks, period)
    points = bias_points(table, kicks)
    text, files, index = noise_deck(corner, points, f"{name}_nz")
    spicerun.run_analysis(text, folder, f"{name}_nz", files=files)
    spectra = {node: {e: [None] * len(OFFSETS) for e in ("rise", "fall")} for node in NODES}
    freqs = noise.grid()
    for node, edge, i, stem in index:
        f, s = spicerun.read_spectrum(Path(folder) / f"{stem}.txt")
        noise.check_grid(f)
        spectra[node][edge][i] = s / spicerun.SENSE_OHM ** 2
    f_out = 2 / period
    by_cell, jitter = {}, {}
    for node, (cell, label) in NODES.items():
        # The doubler's output crossing after I rises is timed by I's path, the one after I falls by
        # IN's (rising as I falls): a tap buffer times the output only on its input's rising edge (its
        # h after I falls reads ~1 % of that after I rises), and IN's buffer does the same then. So
        # the tap buffer nodes count their rising edge for every output edge; the doubler's and
        # output buffer's nodes count both.
        edges = ("rise",) if cell == "tapbuf" else ("rise", "fall")
        white, flicker = combine({e: h[node][e] for e in edges}, {e: np.array(spectra[node][e]) for e in edges},
                                 OFFSETS, freqs, f_out)
        by_cell[cell] = by_cell.get(cell, 0.0) + white + flicker
        jitter[label] = float(np.sqrt(white[0] * f_out / 2) / (2 * np.pi * f_out))
    return by_cell, jitter
