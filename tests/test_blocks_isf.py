"""benches/isf.py: the ISF from kicks on a synthetic two-ring phase record, and the node noise
combination, each with a known answer."""

import numpy as np
from numpy.testing import assert_allclose
import pytest

import isf
from isf import IsfError

VDD = 0.7
PERIOD = 1 / 3e9
G0 = 2e13           # 1/C: Gamma/q_max of the synthetic ring (q_max 25 fC, Gamma peak ~0.5)


def g_true(x):
    return G0 * (0.1 + np.cos(x) + 0.3 * np.sin(2 * x))


G_DC = 0.1 * G0
G_RMS = G0 * np.sqrt(0.01 + 0.5 + 0.045)


def record(drift=0.0, sign=1.0, cap=35e-15, decay=30e-12, overshoot=0.0):
    """Waveforms of two 8-node rings (clipped sines: flat at the rails, as a ring's nodes); A takes the kicks of isf.kick_times with phase steps
    g_true(x) * q (sign=-1 plants a reversed sign), plus a decaying step of q/cap on its R1P. Both
    rings share a slow frequency drift. overshoot: a part of each step that A's phase shows at first and
    loses over 0.4 cycles (the amplitude's decay after a kick: 18 % of the step a quarter cycle after it,
    0.4 % by two cycles in the tt kick run of commit ba11d7c)."""
    kicks, charges = isf.kick_times(2e-9, PERIOD), isf.kick_charges()
    t = np.arange(0, kicks[-1] + 4 * PERIOD, 0.5e-12)
    base = 2 * np.pi * t / PERIOD * (1 + drift * t / t[-1])
    jumps = np.zeros_like(t)
    bump = np.zeros_like(t)
    for tk, q in zip(kicks, charges):
        x = np.mod(2 * np.pi * tk / PERIOD * (1 + drift * tk / t[-1]) - np.pi / 2, 2 * np.pi)
        # phase zero = R1P rising through VDD/2; R1P is VDD/2 (1 + sin(base - pi/2 ... )) below
        jumps += sign * g_true(x) * q * 0.5 * (1 + np.tanh((t - tk - 0.6 * PERIOD) / 20e-12))
        jumps += np.where(t >= tk, sign * g_true(x) * q * overshoot * np.exp(-np.maximum(t - tk, 0) / (0.4 * PERIOD)), 0.0)
        bump += np.where(t >= tk, q / cap * np.exp(-np.maximum(t - tk, 0) / decay), 0.0)
    table = {"time": t}
    for ring, phase in (("a", base + jumps), ("b", base)):
        for k, node in enumerate(isf.NODES):
            shift = (k // 2) * np.pi / 4 + (np.pi if k % 2 else 0.0)
            table[f"{ring}_{node}"] = VDD / 2 * (1 + np.clip(2 * np.sin(phase - np.pi / 2 - shift), -1, 1))
    table["a_r1p"] = table["a_r1p"] + bump
    table["vn"] = np.full_like(t, 0.32)
    table["vp"] = np.full_like(t, 0.35)
    return table, kicks, charges


def test_extract_known_isf():
    table, kicks, charges = record()
    found = isf.extract(table, VDD, kicks, charges)
    assert_allclose(found["period"], PERIOD, rtol=1e-4)
    assert_allclose(found["g"], g_true(found["phases"]), atol=0.03 * G0)
    g_rms, g_dc = isf.gamma_figures(found["coeffs"])
    assert_allclose(g_rms, G_RMS, rtol=0.03)
    assert_allclose(g_dc, G_DC, atol=0.01 * G0)


def test_the_read_waits_out_the_kicks_own_decay():
    # the reading windows: after each kick from READ_AFTER[0] cycles, before it over READ_BEFORE cycles,
    # which lie READ_AFTER[0] cycles or more after the kick before, and end before the next kick starts
    assert isf.KICK_SPACING - isf.READ_BEFORE >= isf.READ_AFTER[0]
    assert isf.READ_AFTER[1] * PERIOD < (isf.KICK_SPACING + 1 / isf.KICKS) * PERIOD - 3 * isf.KICK_SIGMA
    table, kicks, charges = record(overshoot=0.3)
    g_rms, g_dc = isf.gamma_figures(isf.extract(table, VDD, kicks, charges)["coeffs"])
    assert_allclose(g_rms, G_RMS, rtol=0.03)
    # against the same record without the decay: read as the bench reads, the steps agree within the
    # record's own floor (0.7 % of the largest); read from a quarter cycle after the kick, they do not
    plain, _, _ = record()
    base = isf.kick_steps(*_leads(plain, kicks), kicks, PERIOD)
    late = isf.kick_steps(*_leads(table, kicks), kicks, PERIOD)
    early = isf.kick_steps(*_leads(table, kicks), kicks, PERIOD, after=(0.25, 1.2))
    assert np.max(np.abs(late - base)) < 0.015 * np.max(np.abs(base))
    assert np.max(np.abs(early - base)) > 0.05 * np.max(np.abs(base))


@pytest.mark.parametrize("off", [-0.005, -0.0022, 0.0, 0.0022, 0.005])
def test_kick_phases_spread_over_the_cycle_with_the_ring_off_its_guess(off):
    # the kicks are timed on the guessed period; a ring `off` slower or faster still takes them at phases
    # no further than a tenth of a cycle apart (with a whole-cycle spacing of 3.0 and the ring 0.22 % slow,
    # as the tt kick run of commit ba11d7c, they left 0.18 of the cycle unvisited)
    kicks = isf.kick_times(0.0, PERIOD)
    phases = np.sort(np.mod(kicks / (PERIOD * (1 + off)), 1.0))
    gaps = np.diff(np.concatenate([phases, [phases[0] + 1]]))
    assert gaps.max() < 0.12


def _leads(table, kicks):
    """Every crossing of B after the start and A's lead there, as extract() pairs them (no start offset)."""
    import measure
    times, leads = [], []
    for node in isf.NODES:
        for edge in ("rise", "fall"):
            t_b = measure.crossings(table["time"], table[f"b_{node}"], VDD / 2, edge, 0.1 * VDD)
            t_a = measure.crossings(table["time"], table[f"a_{node}"], VDD / 2, edge, 0.1 * VDD)
            keep = (t_b > kicks[0] - 2 * PERIOD) & (t_b < table["time"][-1] - PERIOD / 2)
            times.append(t_b[keep])
            leads.append(isf.phase_lead(t_a, t_b[keep], PERIOD))
    order = np.argsort(np.concatenate(times))
    return np.concatenate(times)[order], np.concatenate(leads)[order]


def test_node_capacitance_from_the_kick_step():
    # a step that stays (decay 10 ns): the kick's charge over it is the node's capacitance
    table, kicks, charges = record(decay=10e-9)
    found = isf.extract(table, VDD, kicks, charges)
    assert_allclose(found["c_node"], 35e-15, rtol=0.03)


def test_common_drift_cancels():
    table, kicks, charges = record(drift=0.01)
    g_rms, g_dc = isf.gamma_figures(isf.extract(table, VDD, kicks, charges)["coeffs"])
    assert_allclose(g_rms, G_RMS, rtol=0.03)
    assert_allclose(g_dc, G_DC, atol=0.01 * G0)


def test_reversed_sign_reads_reversed():
    table, kicks, charges = record(sign=-1.0)
    _, g_dc = isf.gamma_figures(isf.extract(table, VDD, kicks, charges)["coeffs"])
    assert_allclose(g_dc, -G_DC, atol=0.01 * G0)


def test_phase_lead_sign_and_pairing():
    b = np.arange(10) * PERIOD
    lead = isf.phase_lead(b - 1e-12, b, PERIOD)          # A 1 ps early: a lead
    assert_allclose(lead, 2 * np.pi * 1e-12 / PERIOD)
    assert_allclose(isf.phase_lead(b + 1e-12, b, PERIOD), -2 * np.pi * 1e-12 / PERIOD)
    with pytest.raises(IsfError):
        isf.phase_lead(b + PERIOD / 3, b, PERIOD)
    with pytest.raises(IsfError):
        isf.phase_lead([], b, PERIOD)


def test_fit_needs_points_over_the_cycle():
    with pytest.raises(IsfError):
        isf.fourier_fit(np.linspace(0, 1, 20), np.ones(20))        # a sixth of the cycle only
    with pytest.raises(IsfError):
        isf.fourier_fit(np.linspace(0, 6, 5), np.ones(5))          # too few points
    with pytest.raises(IsfError):
        isf.fourier_fit(np.linspace(0, 6, 20), np.r_[np.ones(19), np.nan])


def test_white_noise_known_answer():
    f = np.logspace(4, 8, 5)
    g = np.full(8, G0)
    spectra = np.full((8, 5), 4e-23)
    white_part, flicker_part = isf.node_phase_noise(g, spectra, np.full(8, 4e-23), f)
    assert_allclose(white_part, G0 ** 2 * 4e-23 / (2 * np.pi * f) ** 2)
    assert_allclose(flicker_part, 0.0, atol=1e-30)


def test_flicker_through_gamma_dc():
    f = np.logspace(4, 8, 5)
    white, k_flicker = 4e-23, 4e-17          # S(f) = white + k/f
    spectra = np.tile(white + k_flicker / f, (8, 1))
    # constant g: the flicker part is g^2 k/f/(2 pi f)^2
    _, flicker_part = isf.node_phase_noise(np.full(8, G0), spectra, np.full(8, white), f)
    assert_allclose(flicker_part, G0 ** 2 * k_flicker / f / (2 * np.pi * f) ** 2, rtol=1e-9)
    # g with zero mean over the cycle (Gamma_dc = 0): no flicker up-conversion
    x = 2 * np.pi * np.arange(8) / 8
    _, flicker_part = isf.node_phase_noise(G0 * np.cos(x), spectra, np.full(8, white), f)
    assert_allclose(flicker_part, 0.0, atol=1e-12 * np.max(G0 ** 2 * k_flicker / f / (2 * np.pi * f) ** 2))


def test_noise_where_gamma_is_large_counts_more():
    f = np.array([1e6])
    x = 2 * np.pi * np.arange(8) / 8
    g = G0 * np.cos(x)
    loud_at_peak = np.where(np.abs(np.cos(x)) > 0.9, 1e-22, 1e-24)
    loud_at_zero = np.where(np.abs(np.cos(x)) < 0.1, 1e-22, 1e-24)
    a, _ = isf.node_phase_noise(g, loud_at_peak[:, None], loud_at_peak, f)
    b, _ = isf.node_phase_noise(g, loud_at_zero[:, None], loud_at_zero, f)
    assert a[0] > 10 * b[0]


def test_noise_shapes_and_values_checked():
    with pytest.raises(IsfError):
        isf.node_phase_noise(np.ones(8), np.ones((7, 3)), np.ones(8), np.ones(3))
    with pytest.raises(IsfError):
        isf.node_phase_noise(np.ones(8), -np.ones((8, 3)), np.ones(8), np.ones(3))


def test_additive_combine_known_answer():
    import additive
    step, points = 10e-12, 32                      # one 320 ps cycle
    h2 = np.where(np.arange(points) < 4, (2e3) ** 2, 0.0)        # 2 ps per fC over 40 ps
    hr = np.where(np.arange(points) < 4, 2e3, 0.0)
    s = np.full((points, 3), 1e-22)
    white, flicker = additive.combine(h2, hr, s, step, 1, 1, 6e9)
    sigma2 = (2e3) ** 2 * 1e-22 / 2 * 40e-12                     # h^2 S/2 over the 40 ps
    assert_allclose(white, (2 * np.pi * 6e9) ** 2 * 2 * sigma2 / 6e9, rtol=1e-9)
    assert_allclose(flicker, 0.0, atol=1e-30)
    # shared among four edges a cycle: a quarter of the variance per edge
    white4, _ = additive.combine(h2, hr, s, step, 4, 2, 6e9)
    assert_allclose(white4, white / 4, rtol=1e-12)
    # near DC, S = white + k/f moves every edge by h*window*sqrt(k/f)
    freqs = np.array([1e4, 1e6, 1e8])
    s = np.tile(1e-22 + 1e-16 / freqs, (points, 1))
    _, flicker = additive.combine(h2, hr, s, step, 1, 1, 6e9)
    dc = 2e3 * 40e-12 * np.sqrt(1e-22 + 1e-16 / freqs)
    assert_allclose(flicker, (2 * np.pi * 6e9) ** 2 * (dc ** 2 - dc[-1] ** 2), rtol=1e-9)
    with pytest.raises(additive.AdditiveError):
        additive.combine(h2, hr, np.ones((31, 3)), step, 1, 1, 6e9)
    with pytest.raises(additive.AdditiveError):
        additive.combine(-h2, hr, s, step, 1, 1, 6e9)


def test_ring_wave_slope():
    import additive
    expr = additive.ring_wave(0.7, 1 / 3e9, 9e9, 1e-9)
    value = lambda time: eval(expr.replace("tanh", "np.tanh").replace("sin", "np.sin").replace("pi", "np.pi"),
                              {"np": np, "time": time})
    assert_allclose(value(1e-9), 0.35, atol=1e-9)
    assert_allclose((value(1e-9 + 1e-14) - value(1e-9 - 1e-14)) / 2e-14, 9e9, rtol=1e-3)


def test_ring_offset_takes_out_a_start_apart():
    period = 333e-12
    t_b = 3e-9 + period * np.arange(6)
    for shift in (-0.4 * period, 0.1 * period, 0.45 * period):
        assert isf.ring_offset(t_b + shift, t_b, period) == pytest.approx(shift, abs=1e-16)
    # A a whole period and a bit ahead reads as the bit: crossings are paired with the nearest
    assert isf.ring_offset(t_b + period + 20e-12, t_b, period) == pytest.approx(20e-12, abs=1e-16)


def test_ring_offset_needs_crossings():
    with pytest.raises(isf.IsfError):
        isf.ring_offset([], [1e-9], 333e-12)


def test_additive_schedule_reads_each_kick_alone():
    import additive
    period, first = 1 / 3e9, 1.5e-9 + 1 / 3e9
    kicks = additive.schedule(period, first)
    times = np.array([when for _, _, when in kicks])
    assert len(kicks) == len(additive.NODES) * additive.POINTS
    # in time order, each next kick later than the half cycle read after the one before and 3 sigma more
    assert np.all(np.diff(times) >= period / 2 + 3 * additive.KICK_SIGMA)
    for node in additive.NODES:
        mine = [(offset, when) for n, offset, when in kicks if n == node]
        index = sorted(round(offset / period * additive.POINTS) for offset, _ in mine)
        assert index == list(range(additive.POINTS))                     # every offset once
        for offset, when in mine:                                        # the offset is the phase after I's rise
            assert_allclose((when - first - offset) / period, round((when - first - offset) / period), atol=1e-9)
    q = additive.charges(kicks, period)
    index = np.array([round(offset / period * additive.POINTS) for _, offset, _ in kicks])
    assert_allclose(q, np.where(index % 2 == 0, additive.KICK_Q, -additive.KICK_Q))
    assert np.all(q[1:] * q[:-1] < 0)                                    # signs alternate in time too


def test_additive_sensitivities_known_answer(monkeypatch):
    import additive
    period, first = 1 / 3e9, 1.5e-9 + 1 / 3e9
    kicks = additive.schedule(period, first)
    q = additive.charges(kicks, period)
    # path B: four output crossings a ring cycle, rising and falling in turn; path A: the same, with the
    # first crossing after each kick moved by q times a sensitivity of its own (node and offset)
    b_times = first - period + 7e-12 + np.arange(4 * (len(kicks) // 2 + 30)) * period / 4
    rising = np.arange(len(b_times)) % 2 == 0
    a_times, want = b_times.copy(), []
    for k, ((node, offset, when), charge) in enumerate(zip(kicks, q)):
        s = 1e3 * (1 + list(additive.NODES).index(node) + offset / period)
        j = int(np.searchsorted(b_times, when))
        a_times[j] += s * charge
        want.append((node, s, s if rising[j] else 0.0))
    table = {"time": np.array([0.0, b_times[-1] + period]), "clka": "a", "clkb": "b"}

    def crossings(t, wave, level, edge, hyst=None):
        times = a_times if wave == "a" else b_times
        return times[rising] if edge == "rise" else times[~rising]

    monkeypatch.setattr(additive.measure, "crossings", crossings)
    h = additive.sensitivities(table, 0.7, kicks, period)
    for node in additive.NODES:
        mine = [(s, sr) for n, s, sr in want if n == node]
        assert_allclose(h[node][0], [s ** 2 for s, _ in mine], rtol=1e-6)   # h2: only its own crossing moved
        assert_allclose(h[node][1], [s for s, _ in mine], rtol=1e-6)
        assert_allclose(h[node][2], [sr for _, sr in mine], rtol=1e-6, atol=1e-9)
    # a kick 10 ps after the one before (the schedule of one kick a cycle had that at each change of node)
    # moves a crossing inside the earlier kick's half cycle: the reading takes it for the earlier one's
    close = kicks[:2]
    close[1] = (close[1][0], close[1][1], close[0][2] + 10e-12)
    j = int(np.searchsorted(b_times, close[1][2]))
    a_times[:] = b_times
    a_times[j] += 1e-12
    h = additive.sensitivities(table, 0.7, close, period)
    assert h[close[0][0]][0][0] > 0                                     # read into the first kick too


def test_isf_steps_start_cold_runs_at_2_ps_and_warm_ones_at_4():
    from types import SimpleNamespace
    assert isf.steps(SimpleNamespace(temp=-40.0)) == pytest.approx([2e-12, 1.5e-12, 1e-12])
    assert isf.steps(SimpleNamespace(temp=125.0))[0] == pytest.approx(4e-12)
    assert isf.steps(SimpleNamespace(temp=0.0))[0] == pytest.approx(4e-12)      # COLD is below 0 C
    assert isf.steps(SimpleNamespace(temp=25.0))[-1] == pytest.approx(2e-12)
    with pytest.raises(AttributeError):
        isf.steps(SimpleNamespace(vdd=0.7))                                      # no temperature: fails
