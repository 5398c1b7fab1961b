"""model.loop and model.discrete: known answers of the linear loop, the discrete loop against it, signs."""

import math
import re
import subprocess
import sys
from pathlib import Path

import control as ct
import numpy as np
import pytest
from scipy.integrate import solve_ivp

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))   # the model package, run from anywhere

from model import discrete
from model.loop import LoopValues, closed_loop, linear_figures, main, open_loop, phase_step_response, response

ROOT = Path(__file__).resolve().parent.parent

# A textbook loop: C2 -> 0 (C1/1e5), so G(s) = Icp Kvco (1 + s R C1) / (N C1 s^2) and
#   omega_n^2 = Icp Kvco / (N C1)  (Icp/(2 pi) A/rad times 2 pi Kvco rad/(V s)),  zeta = R C1 omega_n / 2.
ICP, KVCO, N, R, C1 = 20e-6, 4.0e9, 10, 8e3, 40e-12


def textbook():
    wn = math.sqrt(ICP * KVCO / (N * C1))
    zeta = R * C1 * wn / 2
    # |H/N|^2 = (1 + 4 z^2 x) / ((1 - x)^2 + 4 z^2 x), x = (w/wn)^2
    mag2 = lambda x: (1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x)
    b = 1 + 2 * zeta ** 2
    bw = wn * math.sqrt(b + math.sqrt(b * b + 1)) / (2 * math.pi)            # |H/N|^2 = 1/2
    xp = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)               # d|H|^2/dx = 0
    peak = 10 * math.log10(mag2(xp))
    y = 2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1)                        # |G| = 1 at x = y
    pm = math.degrees(math.atan(2 * zeta * math.sqrt(y)))
    return bw, peak, pm, zeta


def test_textbook_second_order_loop():
    bw, peak, pm, zeta = textbook()
    assert 1.5 < zeta < 3                                   # a realistic, well-damped loop
    got = linear_figures(LoopValues(ICP, R, C1, C1 / 1e5, KVCO, N))
    assert got["bw_mhz"] == pytest.approx(bw / 1e6, rel=2e-3)
    assert got["peaking_db"] == pytest.approx(peak, rel=2e-3)
    assert got["phase_margin_deg"] == pytest.approx(pm, rel=2e-3)


@pytest.mark.parametrize("scale", [dict(icp=2), dict(kvco=2), dict(n=0.5), dict(icp=2 * math.pi)])
def test_textbook_catches_a_factor_of_two_or_two_pi(scale):
    """Icp, Kvco doubled, N halved or a 2 pi slip must move the bandwidth well past the tolerance."""
    bw, *_ = textbook()
    v = LoopValues(ICP * scale.get("icp", 1), R, C1, C1 / 1e5, KVCO * scale.get("kvco", 1),
                   int(N * scale.get("n", 1)))
    assert abs(linear_figures(v)["bw_mhz"] / (bw / 1e6) - 1) > 0.1


def test_open_loop_magnitude_by_hand():
    """|G(j w)| = Icp Kvco |Z(j w)| / (N w) with Z from the filter's impedances."""
    v = LoopValues(24e-6, 8e3, 40e-12, 1e-12, 4.5e9, 12)
    for f in (1e5, 3e6, 2e7):
        w = 2 * math.pi * f
        zc1, zc2 = 1 / (1j * w * v.c1), 1 / (1j * w * v.c2)
        z = (v.r + zc1) * zc2 / (v.r + zc1 + zc2)
        g = v.icp / (2 * math.pi) * z * 2 * math.pi * v.kvco / (1j * w) / v.n
        assert response(open_loop(v), f) == pytest.approx(g, rel=1e-9)


def test_third_pole_adds_peaking():
    """C2 = C1/40 costs phase margin against C2 -> 0 (the direction of design review R3)."""
    base = linear_figures(LoopValues(ICP, R, C1, C1 / 1e5, KVCO, N))
    real = linear_figures(LoopValues(ICP, R, C1, C1 / 40, KVCO, N))
    assert real["phase_margin_deg"] < base["phase_margin_deg"] - 3
    assert real["peaking_db"] > base["peaking_db"]


@pytest.mark.parametrize("values", [
    LoopValues(16e-6, 8e3, 40e-12, 1e-12, 4.7e9, 12),
    LoopValues(8e-6, 8e3, 40e-12, 1e-12, 4.7e9, 12),
    LoopValues(24e-6, 8e3, 40e-12, 1e-12, 3.0e9, 8),
])
def test_discrete_loop_follows_the_linear_one_for_a_small_step(values):
    """20 ps step: the edge-by-edge loop against the continuous 1/(1 + G) step response at REF edges."""
    step = 20e-12
    e = phase_step_response(values, step, 200)
    t = np.arange(201) / values.fref
    _, y = ct.step_response(ct.feedback(1, open_loop(values)), t)
    y = np.asarray(y).ravel() * step
    assert np.max(np.abs(e - y)) < 0.12 * step
    k_disc = discrete.settle_index(e, 0.1 * step)
    k_lin = discrete.settle_index(y, 0.1 * step)
    assert abs(k_disc - k_lin) <= 2


def test_step_response_is_odd_in_the_step():
    """A DIV that leads gives the mirror image of one that lags (no swapped edge in the PFD)."""
    v = LoopValues(16e-6, 8e3, 40e-12, 1e-12, 4.7e9, 12)
    up = phase_step_response(v, 100e-12, 80)
    dn = phase_step_response(v, -100e-12, 80)
    assert up[0] == pytest.approx(100e-12)
    assert dn == pytest.approx(-up, abs=0.5e-12)     # second order: the ring moves during the pulse


def test_lagging_div_makes_up_and_the_error_shrinks():
    v = LoopValues(16e-6, 8e3, 40e-12, 1e-12, 4.7e9, 12)
    loop = discrete.Loop(discrete.LinearRing(v.n * v.fref, v.kvco), discrete.Filter(v.r, v.c1, v.c2),
                         discrete.Pump(v.icp), v.n, v.fref, 200e-12, 0.0, 0.0)
    assert loop.pfd == 1                                  # REF came first: UP is set
    loop.run(1)
    assert loop.vctrl_at_ref[1] > 0                       # UP raised VCTRL ...
    e = loop.run(10).errors(10)
    assert 0 < e[3] < e[1] < e[0]                         # ... the ring sped up, DIV caught up


def test_mismatch_leaves_its_static_offset():
    """UP 2 % stronger: the loop settles where the pulse cancels I_up - I_dn over the reset: e = -m T_RST."""
    v = LoopValues(16e-6, 8e3, 40e-12, 1e-12, 4.7e9, 12)
    m = 0.02
    loop = discrete.Loop(discrete.LinearRing(v.n * v.fref, v.kvco), discrete.Filter(v.r, v.c1, v.c2),
                         discrete.Pump(v.icp, mismatch=m), v.n, v.fref, 0.0, 0.0, 0.0)
    e = loop.run(3000).errors()
    assert e[-1] == pytest.approx(-m * discrete.T_RST, rel=0.05)


def test_gear_ends_after_lockwin_holds_or_at_256():
    v = LoopValues(16e-6, 8e3, 40e-12, 1e-12, 4.7e9, 12)
    args = (discrete.LinearRing(v.n * v.fref, v.kvco), discrete.Filter(v.r, v.c1, v.c2),
            discrete.Pump(v.icp, boost_gain=3.0), v.n, v.fref)
    loop = discrete.Loop(*args, 200e-12, 0.0, 0.0, boost=True).run(300)
    lw = np.array(loop.lockwin_at_ref)
    k = loop.gear_off
    assert 8 <= k < 256 and lw[k - 7:k + 1].all() and not lw[k - 8]
    # a ring 3 % slow with its VCTRL pinned: LOCKWIN never holds, so the gear ends at 256 cycles
    pinned = discrete.LinearRing(v.n * v.fref * 0.97, v.kvco)
    pinned.vmin = pinned.vmax = 0.0
    loop = discrete.Loop(pinned, *args[1:], 0.0, 0.0, 0.0, boost=True).run(300)
    assert loop.gear_off == discrete.GEAR_MAX


def test_filter_exact_solution_against_an_ode():
    f = discrete.Filter(8e3, 40e-12, 1e-12)
    i, v1, v2, tau = 30e-6, 0.31, 0.35, 3e-9

    def rhs(_, x):
        return [(x[1] - x[0]) / (f.r * f.c1), (i - (x[1] - x[0]) / f.r) / f.c2]

    sol = solve_ivp(rhs, (0, tau), [v1, v2], rtol=1e-11, atol=1e-14)
    assert f.at(v1, v2, i, tau) == pytest.approx(sol.y[:, -1], abs=1e-9)


def test_band_ring_is_piecewise_linear_and_limited():
    volts = [0.21 + 0.04 * k for k in range(8)]
    freqs = [2.0e9 + 0.1e9 * k + 0.01e9 * k * k for k in range(8)]
    ring = discrete.BandRing(volts, freqs, 0.7)
    assert ring.f(0.23) == pytest.approx(0.5 * (freqs[0] + freqs[1]))
    assert ring.f(0.9) == pytest.approx(ring.f(0.7))                 # VCTRL stops at VDD
    assert ring.f(0.49 + 0.02) == pytest.approx(freqs[7] + 0.5 * (freqs[7] - freqs[6]))
    assert ring.voltage_for(freqs[3]) == pytest.approx(volts[3])
    assert ring.slope(0.30) == pytest.approx((freqs[3] - freqs[2]) / 0.04)


def test_settle_of_a_250ps_step_is_a_few_tens_of_ns():
    out = closed_loop(LoopValues(16e-6, 8e3, 40e-12, 1e-12, 4.7e9, 12))
    assert 20 < out["settle_ns"] < 200
    assert set(out) >= {"bw_mhz", "peaking_db", "phase_margin_deg", "settle_ns"}


@pytest.mark.parametrize("bad", [dict(r=-8e3), dict(c1=float("nan")), dict(kvco=0.0), dict(n=0), dict(icp="16u")])
def test_garbled_values_raise(bad):
    kw = dict(icp=16e-6, r=8e3, c1=40e-12, c2=1e-12, kvco=4.7e9, n=12) | bad
    with pytest.raises(ValueError):
        linear_figures(LoopValues(**kw))


def test_cli_prints_the_four_names():
    run = subprocess.run([sys.executable, "-m", "model.loop", "--icp", "16e-6", "--r", "8e3", "--c1", "40e-12",
                          "--c2", "1e-12", "--kvco", "4.7e9", "--n", "12", "--fref", "250e6"],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    got = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    assert list(got) == ["bw_mhz", "peaking_db", "phase_margin_deg", "settle_ns"]
    want = closed_loop(LoopValues(16e-6, 8e3, 40e-12, 1e-12, 4.7e9, 12))
    for k, x in got.items():
        assert float(x) == pytest.approx(want[k], rel=1e-5)


def test_cli_fails_on_a_missing_or_garbled_argument(capsys):
    base = ["--icp", "16e-6", "--r", "8e3", "--c1", "40e-12", "--c2", "1e-12", "--kvco", "4.7e9"]
    with pytest.raises(SystemExit) as exc:
        main(base)                                        # no --n
    assert exc.value.code != 0
    with pytest.raises(SystemExit) as exc:
        main(base + ["--n", "twelve"])
    assert exc.value.code != 0
    assert main(base + ["--n", "12", "--r", "-1"]) != 0
    assert "r must be" in capsys.readouterr().err
