# --------------------------------------------------------------------------------------------------
# benches/isf.py: the ring's ISF from kicks, and its phase noise
# --------------------------------------------------------------------------------------------------
# Units: g = Gamma/q_max in 1/C, S in A^2/Hz and S_phi in rad^2/Hz, both one-sided (S_phi = 2 L).

import numpy as np

import measure
import ngrun

KICK_Q = 1e-15          # C, each kick (+ and - alternate; the mild second-order term averages out)
KICK_SIGMA = 4e-12      # s, Gaussian kick (FWHM 9.4 ps), short against the 333 ps cycle; a smooth
                        # B-source pulse sets no breakpoint (doc/notes/vco-07)
KICKS = 20              # at 20 phases of the cycle, + and - alternately
KICK_SPACING = 2.5      # ring cycles between kicks (and 1/KICKS more each time); a kick's lead settles to
READ_AFTER = (2.0, 2.45)  # within 0.4 % of its step (the floor of the reading) 1.75-2.0 cycles after it (tt
READ_BEFORE = 0.5       # and ff, the kick runs of commit ba11d7c), so it is read 2.0-2.45 cycles after each
                        # kick and over the half cycle before it (2.05-2.55 cycles after the kick before);
                        # read from 1.5 cycles, Gamma_dc read 3 % low. The kicks are timed on the guessed
                        # period and the ring runs up to 0.3 % off it: at 2.55 cycles a kick their phases
                        # stay spread for a ring within 0.6 % of the guess (the tt ISF's fit, resampled so:
                        # Gamma_rms within 3 % rms, 18 % at worst; at 3.55 cycles, 12 % and 125 %; at
                        # 3.05, the phases bunch: doc/notes/model-bench-09)
SETTLE = 3e-9           # s from the supply ramp to the first kick (the ring settles by ~2 ns)
ORDER = 5               # harmonics of the Fourier fit of g(x)
NODES = ["r1p", "r1n", "r2p", "r2n", "r3p", "r3n", "r4p", "r4n"]
BIAS_POINTS = 16        # bias points over one cycle for .noise
STEPS = [4e-12, 3e-12, 2e-12]  # largest time step (83 a cycle at 3.0 GHz; 5 ps stalled at the start, tt),
                        # and the finer ones a stalled run is repeated at (3 ps stalled at ff -40 C, a CI run)
STEPS_COLD = [2e-12, 1.5e-12, 1e-12]  # below COLD: 4 ps stalled in the ring's start at both ff -40 C points in every
COLD = 0.0              # recorded first-cut run (model-bench-09's and -08's), and 3 ps and 2 ps at both on the 4x ring
                        # with vco_v2i at 32x (node vctrla, 1.3-1.4 ns; vco-11); a stalled start costs 3-5 CPU s


def steps(corner):
    """The ISF run's step limits at this corner, the first first."""
    return STEPS_COLD if corner.temp < COLD else STEPS


class IsfError(measure.MeasureError):
    """The kick run does not hold a usable ISF."""


def kick_times(start, period, kicks=KICKS, spacing=KICK_SPACING):
    """Times of the kicks: `spacing` cycles apart plus 1/kicks of a cycle more each time, so that
    their phases step through the cycle; the signs alternate (kick_charges), so neighbouring phases
    take opposite charges and the fit averages the mild second-order term out."""
    return np.array([start + period * (spacing * k + k / kicks) for k in range(kicks)])


def kick_charges(kicks=KICKS, charge=KICK_Q):
    return np.array([charge if k % 2 == 0 else -charge for k in range(kicks)])


def ring_offset(t_a, t_b, period):
    """The constant time by which ring A runs ahead of ring B (s, in -period/2..period/2): the median of
    A's nearest crossing less B's, each wrapped into one period. Two identical rings started by one
    ramp need not start together (the simulator's rounding tips each out of its balance), so this
    offset is taken out before the kicks' steps are paired; the steps are differences and don't hold it."""
    t_a, t_b = np.asarray(t_a, float), np.asarray(t_b, float)
    if len(t_a) == 0 or len(t_b) == 0 or not period > 0:
        raise IsfError("a ring has no crossings before the kicks")
    k = np.clip(np.searchsorted(t_a, t_b), 1, len(t_a) - 1)
    nearest = np.where(np.abs(t_a[k] - t_b) < np.abs(t_a[k - 1] - t_b), t_a[k], t_a[k - 1])
    lag = nearest - t_b
    return float(np.median(lag - period * np.round(lag / period)))


def phase_lead(t_a, t_b, period):
    """A's phase lead over B (rad) at each of B's crossings, pairing each crossing of B with A's
    nearest one; a crossing of B with no crossing of A within a quarter cycle raises IsfError."""
    t_a, t_b = np.asarray(t_a, float), np.asarray(t_b, float)
    if len(t_a) == 0 or len(t_b) == 0:
        raise IsfError("a ring has no crossings")
    k = np.clip(np.searchsorted(t_a, t_b), 1, len(t_a) - 1)
    nearest = np.where(np.abs(t_a[k] - t_b) < np.abs(t_a[k - 1] - t_b), t_a[k], t_a[k - 1])
    lag = nearest - t_b
    if np.any(np.abs(lag) > period / 4):
        raise IsfError("the kicked ring lost step with the reference ring (a lead over a quarter cycle)")
    return -2 * np.pi * lag / period


def kick_steps(times_b, leads, kicks, period, after=READ_AFTER, before=READ_BEFORE):
    """Each kick's phase step (rad): mean lead over (after) cycles past it less mean lead over the
    `before` cycles ahead of it. times_b, leads: every crossing (all nodes, both edges) of B and A's
    lead there."""
    times_b, leads = np.asarray(times_b, float), np.asarray(leads, float)
    steps = []
    for k, t in enumerate(kicks):
        end = t + after[1] * period
        if k + 1 < len(kicks):
            end = min(end, kicks[k + 1])
        pre = leads[(times_b >= t - before * period) & (times_b < t)]
        post = leads[(times_b >= t + after[0] * period) & (times_b < end)]
        if len(pre) < 2 or len(post) < 2:
            raise IsfError(f"the kick at {t * 1e9:.3f} ns has too few crossings around it to read")
        steps.append(post.mean() - pre.mean())
    return np.array(steps)


def kick_phases(kicks, rises_b):
    """Phase (rad, 0..2 pi) of each kick in ring B's cycle, from B's R1P rising crossings."""
    rises_b = np.asarray(rises_b, float)
    phases = []
    for t in kicks:
        k = np.searchsorted(rises_b, t) - 1
        if k < 0 or k + 1 >= len(rises_b):
            raise IsfError(f"the kick at {t * 1e9:.3f} ns is not inside a cycle of the reference ring")
        phases.append(2 * np.pi * (t - rises_b[k]) / (rises_b[k + 1] - rises_b[k]))
    return np.array(phases)


def fourier_fit(x, y, order=ORDER):
    """Least-squares coefficients [a0, a1, b1, ..., a_order, b_order] of y(x) = a0 + sum(a_n cos(nx)
    + b_n sin(nx)); needs more points than coefficients, spread over the cycle."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) != len(y) or len(x) < 2 * order + 2:
        raise IsfError(f"{len(x)} points cannot fit {2 * order + 1} Fourier coefficients")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise IsfError("an ISF point is not a number")
    gaps = np.diff(np.sort(np.mod(x, 2 * np.pi)))
    if len(gaps) and max(gaps.max(), 2 * np.pi - (np.sort(np.mod(x, 2 * np.pi))[-1] - np.sort(np.mod(x, 2 * np.pi))[0])) > np.pi / 2:
        raise IsfError("the kicks leave a quarter of the cycle unvisited")
    return np.linalg.lstsq(basis(x, order), y, rcond=None)[0]


def basis(x, order):
    x = np.asarray(x, float)
    cols = [np.ones_like(x)]
    for n in range(1, order + 1):
        cols += [np.cos(n * x), np.sin(n * x)]
    return np.stack(cols, axis=1)


def evaluate(coeffs, x):
    order = (len(coeffs) - 1) // 2
    return basis(x, order) @ np.asarray(coeffs, float)


def gamma_figures(coeffs):
    """(g_rms, g_dc) of the fitted g(x) = Gamma(x)/q_max, in 1/C."""
    x = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    g = evaluate(coeffs, x)
    return float(np.sqrt(np.mean(g ** 2))), float(np.mean(g))


def node_phase_noise(g, spectra, white, freqs):
    """S_phi(f) (rad^2/Hz) of one node from g (1/C) at the bias points, the node's current noise
    spectra[j][f] (A^2/Hz) at those points on `freqs`, and white[j] (A^2/Hz, at the ring's
    frequency): (white part, flicker part), each an array over freqs."""
    g = np.asarray(g, float)
    spectra, white, freqs = np.asarray(spectra, float), np.asarray(white, float), np.asarray(freqs, float)
    if spectra.shape != (len(g), len(freqs)) or white.shape != (len(g),):
        raise IsfError(f"noise spectra of shape {spectra.shape} and {white.shape} do not match "
                       f"{len(g)} bias points and {len(freqs)} frequencies")
    if np.any(spectra < 0) or np.any(white < 0) or not np.all(np.isfinite(spectra)) or not np.all(np.isfinite(white)):
        raise IsfError("a noise spectrum is negative or not a number")
    w2 = (2 * np.pi * freqs) ** 2
    white_part = np.mean(g ** 2 * white) / w2
    dc_f = np.mean(g[:, None] * np.sqrt(spectra), axis=0)
    dc_white = np.mean(g * np.sqrt(white))
    flicker_part = np.maximum(dc_f ** 2 - dc_white ** 2, 0.0) / w2
    return white_part, flicker_part


def deck(corner, band, vctrl, nbv, period, name="isf", step=STEPS[0]):
    """The kick deck: rings A and B at `band`, each ring's VCTRL and NBV held by bench sources of its own
    (the loop filter and the bias line), the used taps loaded like the doubler's and divider's inputs,
    the unused ones by vco.spice's own dummies."""
    vdd = corner.vdd
    kicks = kick_times(SETTLE, period)
    charges = kick_charges()
    stop = kicks[-1] + (KICK_SPACING + 0.5) * period
    up = f"0.5*(1+tanh((time-0.5e-9)/0.1e-9))"
    lines = [f"* {name}: ring ISF by charge kicks, band {band}, VCTRL {vctrl:.4f} V, at {corner.name}",
             corner.includes("vco.spice"),
             f"bvdd vdd 0 V={vdd}*{up}"]
    for ring in "ab":
        # each ring's own sources: VCTRL, the loop filter's C2 and a source (the filter's charge) behind 1 k;
        # NBV, the bias line at its operating point at this corner, rising with the supply
        lines += [f"vvc{ring} vc{ring}_s 0 {vctrl:.6f}", f"rvc{ring} vc{ring}_s vctrl{ring} 1k",
                  f"cvc{ring} vctrl{ring} 0 {{1p*kc}}",
                  f"bnbv{ring} nbv{ring}_s 0 V={nbv:.6f}*{up}", f"rnbv{ring} nbv{ring}_s nbv{ring} 1k",
                  f"cnbv{ring} nbv{ring} 0 {{0.1p*kc}}"]
    for bit in range(5):
        # each bank bit low until the supply is up (a bit high at 0 V floats the plates: ring.py)
        high = vdd if band >> bit & 1 else 0.0
        lines += [f"bb{bit} b{bit}_s 0 V={high}*0.5*(1+tanh((time-1.2e-9)/10e-12))", f"rb{bit} b{bit}_s b{bit} 500",
                  f"cb{bit} b{bit} 0 1f"]
    for ring in "ab":
        lines += [f"x{ring} vdd 0 vctrl{ring} nbv{ring} b0 b1 b2 b3 b4 ip{ring} in{ring} qp{ring} qn{ring} ck{ring} vco"]
        lines += [f"c{tap}{ring} {tap}{ring} 0 {{0.35f*kc}}" for tap in ("ip", "in", "qp", "qn")]
        lines += [f"cck{ring} ck{ring} 0 {{1.0f*kc}}"]
    # the kicks: Gaussian charge pulses into ring A's node R1P (a bench probe, not part of the circuit)
    pulses = [f"{q / (KICK_SIGMA * np.sqrt(2 * np.pi)):+.6e}*exp(-0.5*((time-{t:.6e})/{KICK_SIGMA:.3e})^2)"
              for t, q in zip(kicks, charges)]
    lines += [f"bkick 0 xa.r1p I={''.join(pulses)}"]
    vectors = [f"v(x{ring}.{node})" for ring in "ab" for node in NODES] + ["v(xb.vn)", "v(xb.vp)"]
    lines += [f".tran 1p {stop:.6e} 0 {step:.3g}", ".control", "set numdgt=12",
              "save " + " ".join(vectors), "run", "rusage all", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", kicks, charges


def columns():
    return [f"{ring}_{node}" for ring in "ab" for node in NODES] + ["vn", "vp"]


def extract(table, vdd, kicks, charges):
    """From the kick run's table: dict with the fitted coefficients of g(x), the kick points, the
    period, B's R1P rising crossings, and q_max (node capacitance from the kicks' immediate step,
    times VDD)."""
    t = table["time"]
    level, hyst = vdd / 2, 0.1 * vdd
    rises_b = measure.crossings(t, table["b_r1p"], level, "rise", hyst)
    if len(rises_b) < 4:
        raise IsfError("the reference ring does not run")
    later = rises_b[rises_b > kicks[0] - 3e-9]
    period = float(np.median(np.diff(later)))
    rises_a = measure.crossings(t, table["a_r1p"], level, "rise", hyst)
    start = rises_b[(rises_b > kicks[0] - 3e-9) & (rises_b < kicks[0] - period)]
    offset = ring_offset(rises_a, start, period)
    times, leads = [], []
    for node in NODES:
        for edge in ("rise", "fall"):
            t_b = measure.crossings(t, table[f"b_{node}"], level, edge, hyst)
            t_a = measure.crossings(t, table[f"a_{node}"], level, edge, hyst) - offset
            # B's crossings from two cycles before the first kick to half a cycle before the record's end:
            # a last crossing of B whose partner in A falls past the end has none to pair with
            keep = (t_b > kicks[0] - 2 * period) & (t_b < t[-1] - period / 2)
            times.append(t_b[keep])
            leads.append(phase_lead(t_a, t_b[keep], period))
    order = np.argsort(np.concatenate(times))
    times, leads = np.concatenate(times)[order], np.concatenate(leads)[order]
    steps = kick_steps(times, leads, kicks, period)
    phases = kick_phases(kicks, rises_b)
    g = steps / charges
    coeffs = fourier_fit(phases, g)
    # Node capacitance: the kick's charge over the largest step it makes (A less B, from just before
    # the kick), where the node sits at a rail. The node starts to discharge during the kick, so this
    # reads C somewhat high and Gamma_rms = g_rms * C * VDD somewhat high; the noise uses g alone.
    caps = []
    for tk, q in zip(kicks, charges):
        if abs(np.interp(tk, t, table["b_r1p"]) - level) <= 0.4 * vdd:
            continue
        near = (t >= tk - 3 * KICK_SIGMA) & (t <= tk + 6 * KICK_SIGMA)
        diff = table["a_r1p"][near] - table["b_r1p"][near]
        step = diff - (np.interp(tk - 3 * KICK_SIGMA, t, table["a_r1p"]) - np.interp(tk - 3 * KICK_SIGMA, t, table["b_r1p"]))
        peak = step[np.argmax(np.abs(step))] if len(step) else 0.0
        if peak * q > 0:
            caps.append(q / peak)
    if len(caps) < 2:
        raise IsfError("no kick landed while the node was at a rail: q_max unknown")
    cap = float(np.median(caps))
    if cap <= 0:
        raise IsfError(f"the node capacitance reads {cap:g} F")
    # the node's rising slope at VDD/2 (for the output path's stand-in sources, additive.py)
    dvdt = np.gradient(table["b_r1p"], t)
    slope = float(np.median(np.interp(later, t, dvdt)))
    if slope <= 0:
        raise IsfError("the reference ring's R1P does not rise through VDD/2")
    return {"coeffs": coeffs, "phases": phases, "g": g, "period": period, "rises_b": rises_b,
            "q_max": cap * vdd, "c_node": cap, "slope": slope}


def bias_points(table, rises_b, count=BIAS_POINTS):
    """Times and phases (rad) of `count` bias points over ring B's last whole R1P cycle, and the
    stage-1 voltages there: dict of arrays inp (R4N), inn (R4P), outp (R1P), outn (R1N), vn, vp."""
    if len(rises_b) < 3:
        raise IsfError("no whole cycle of the reference ring to take bias points from")
    t0, t1 = rises_b[-3], rises_b[-2]
    times = t0 + (t1 - t0) * np.arange(count) / count
    t = table["time"]
    pick = lambda key: np.interp(times, t, table[key])
    return {"times": times, "phases": 2 * np.pi * (times - t0) / (t1 - t0),
            "inp": pick("b_r4n"), "inn": pick("b_r4p"), "outp": pick("b_r1p"), "outn": pick("b_r1n"),
            "vn": pick("vn"), "vp": pick("vp")}


def run(corner, folder, band, vctrl, nbv, period_guess, name="isf"):
    """Run the kick deck and extract the ISF; returns extract()'s dict plus 'bias' (bias_points)."""
    _, kicks, charges = deck(corner, band, vctrl, nbv, period_guess, name=name)
    ngrun.run_stepped(lambda step: deck(corner, band, vctrl, nbv, period_guess, name=name, step=step)[0], steps(corner),
                      folder, name)
    table = ngrun.read_table(folder / f"{name}.txt", columns())
    found = extract(table, corner.vdd, kicks, charges)
    found["bias"] = bias_points(table, found["rises_b"])
    return found
