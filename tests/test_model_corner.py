"""model.corner: the trim law, the calibration steps, worst-picking, input checks, noise, figures end to end."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))   # the model package, run from anywhere

from model import corner  # noqa: E402
from model.corner import (BandMap, band_search, calibrate, figures, jitter_ps, least, lock_cycle,  # noqa: E402
                          lock_tap, phase_noise, preset_cycles, read_measured, trim_code, worst)
from model.loop import LoopValues, open_loop, response  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "model_measured_tt.json"


@pytest.fixture
def measured():
    return json.loads(CASE.read_text())


# ---------------------------------------------------------------- the trim law
def test_trim_k_follows_from_the_target_gain():
    """K = G0 * 0.16 V * 128 ns / Iu (taps 3..7 span 4/7 of 0.4 VDD): with the law's Icp and
    Kvco = dc / (128 ns * 0.16 V), Icp Kvco / N = 23 mA MHz/V."""
    assert corner.GAIN_TAPS == (3, 7)
    assert corner.TRIM_K == round(23e3 * 0.16 * 128e-9 / 3.0e-6) == 157
    assert corner.ICP_BASE == 2
    n, dc = 10, 90
    icp = corner.ICP_UNIT_NOMINAL * corner.TRIM_K * n / dc
    kvco = dc / (128e-9 * 0.16)
    assert icp * kvco / n == pytest.approx(23e3, rel=0.01)


@pytest.mark.parametrize("n, dc, want", [
    (10, 120, (11, False)),        # 157*10/120 = 13.08 -> 13 = 2 + 11 (tt)
    (12, 70, (25, False)),         # 26.91 -> 27 = 2 + 25
    (8, 60, (19, False)),          # 20.93 -> 21
    (12, 1000, (0, False)),        # 1.88 -> 2 = B: T = 0, not saturated
    (12, 1300, (0, True)),         # 1.45 -> 1: T = -1, clipped to 0, saturated
    (12, 50, (31, True)),          # 37.68 -> 38: T = 36, clipped to 31, saturated
])
def test_trim_law_known_answers(n, dc, want):
    assert trim_code(n, dc) == want


def test_trim_law_ends_and_rounding():
    assert trim_code(1, 1, k=2) == (0, False)              # exactly B: T = 0, not saturated
    assert trim_code(1, 1, k=1) == (0, True)               # one below
    assert trim_code(1, 1, k=33) == (31, False)            # exactly B + 31
    assert trim_code(1, 1, k=34) == (31, True)             # one above
    assert trim_code(1, 2, k=37) == (17, False)            # 18.5 rounds half up to 19 = 2 + 17
    with pytest.raises(ValueError):
        trim_code(10, 0)


# ---------------------------------------------------------------- calibration steps
def test_preset_cycles_are_the_logics_count():
    assert preset_cycles(70e-9, 250e6) == 20
    assert preset_cycles(80e-9, 250e6) == 20
    assert preset_cycles(0.0, 250e6) == 20


@pytest.mark.parametrize("settle", [80.5e-9, 160e-9, float("nan")])
def test_a_preset_over_the_logics_count_fails(settle):
    with pytest.raises(ValueError, match="over the logic's 20"):
        preset_cycles(settle, 250e6)


def test_lock_tap_interpolates_the_counts_of_taps_3_and_7():
    assert lock_tap(300, 400, 10) == 4               # target 320: 3 + 4 ln(320/300) / ln(400/300) = 3.90
    assert lock_tap(300, 450, 12) == 5               # 3 + 4 ln(1.28) / ln(1.5) = 5.44 (a straight line: 5.24)
    assert lock_tap(300, 400, 10) != lock_tap(300, 400, 11)
    assert lock_tap(310, 400, 10) == 3               # 3 + 4 ln(320/310) / ln(400/310) = 3.498, just under the half
    assert lock_tap(250, 300, 10) == 7               # beyond tap 7: clipped
    assert lock_tap(330, 400, 10) == 2               # below tap 3: 3 + 4 ln(320/330)/ln(400/330) = 2.36, extrapolated
    assert lock_tap(400, 450, 10) == 0               # far below tap 3: clipped at 0


def test_band_map_fit_reaches_unmeasured_bands(measured):
    m = read_measured(measured)
    bmap = BandMap(m["tap_volts"], m["bands"], m["vdd"])
    taps = m["tap_volts"]
    # the synthetic case is exactly 1/f linear in band: an unmeasured band comes out of the fit exactly
    for band in (0, 24, 31):
        for k in (0, 3, 7):
            want = math.exp(1.5 * (taps[k] - taps[4])) / (0.973e-9 - 0.0233e-9 * band)
            assert bmap.f(band, k) == pytest.approx(want, rel=2e-4)


@pytest.mark.parametrize("n", [8, 9, 10, 11, 12])
def test_band_search_ends_below_the_target_at_tap_3(measured, n):
    m = read_measured(measured)
    bmap = BandMap(m["tap_volts"], m["bands"], m["vdd"])
    band = band_search(bmap, n, 250e6)
    assert bmap.f(band, 3) < n * 250e6 <= bmap.f(band + 1, 3)


def test_calibration_of_the_synthetic_case(measured):
    m = read_measured(measured)
    bmap = BandMap(m["tap_volts"], m["bands"], m["vdd"])
    c = calibrate(bmap, 12, 250e6)
    assert c["dc"] == c["c_hi"] - c["c_lo"] == math.floor(bmap.f(c["band"], 7) * 128e-9) - math.floor(bmap.f(c["band"], 3) * 128e-9)
    assert c["in_band"]
    assert c["kvco"] == pytest.approx(1.5 * 3e9, rel=0.05)   # Kvco/f = 1.5 /V at 3 GHz
    assert abs(c["start_freq_err"]) < 0.07


def _lock_case(settle_at, lockwin_from, slip=0, missing=None):
    """e decays to inside 30 ps at settle_at; LOCKWIN from lockwin_from; DIV one REF edge over if slip."""
    t = 4e-9
    k = np.arange(400)
    e = np.where(k < settle_at, 100e-12, 10e-12) + slip * t
    div = k * t + e
    if missing is not None:
        div = np.delete(div, missing)
    return e, div, k >= lockwin_from


def test_lock_cycle_known_answers():
    # LOCKWIN from 50: held 16 first at a window end at 96 (15 at 64); |e| <= 30 ps from 100: lock at 100
    assert lock_cycle(*_lock_case(100, 50), 250e6) == 100
    assert lock_cycle(*_lock_case(40, 50), 250e6) == 96     # settled before the logic: the logic's cycle
    assert lock_cycle(*_lock_case(40, 40), 250e6) == 64     # LOCKWIN held 25 at 64, two windows matched
    assert lock_cycle(*_lock_case(100, 50, slip=1), 250e6) == 100   # locked one edge over after a slip
    assert lock_cycle(*_lock_case(40, 40, missing=40), 250e6) == 128    # window 1 (32..63) counts 31
    e, div, lw = _lock_case(100, 50)
    e[-1] = 40e-12
    assert lock_cycle(e, div, lw, 250e6) is None            # outside 30 ps at the end: no lock


def test_lock_cycle_counts_lockwin_from_gear_end():
    # LOCKWIN from 40; BOOST and GEAR end at 70: held 16 first at 85, so the window end at 96, not 64
    assert lock_cycle(*_lock_case(40, 40), 250e6, gear_off=70) == 96
    assert lock_cycle(*_lock_case(40, 40), 250e6, gear_off=0) == 64
    assert lock_cycle(*_lock_case(40, 40), 250e6, gear_off=None) is None   # BOOST still on: no lock


# ---------------------------------------------------------------- worst-picking
def test_worst_and_least_in_both_orders():
    a, b = (1.0, "a"), (2.0, "b")
    assert worst([a, b]) == worst([b, a]) == b
    assert least([a, b]) == least([b, a]) == a
    assert worst([(math.inf, "x"), a]) == worst([a, (math.inf, "x")]) == (math.inf, "x")
    with pytest.raises(ValueError):
        worst([])


@pytest.mark.parametrize("slow", [(8, 0.8, 0.8), (12, 1.2, 1.2)])
def test_figures_pick_the_slowest_release_either_way(measured, monkeypatch, slow):
    """The release is stubbed: one (N, pair) case is slower; cold_lock and relock must name it."""
    def fake_release(bmap, cal, m, n, r, c1, c2, iu, e0):
        kr2 = round(r / m["r_ohm"], 3)              # kr = kc = 1 in the case
        kc2 = round(c1 / m["c1_f"], 3)
        return (300 if (n, kr2, kc2) == slow else 100 + n), None
    monkeypatch.setattr(corner, "release", fake_release)
    monkeypatch.setattr(corner, "START_PHASES_VCO", (0.0,))
    out = figures(measured, verbose=False)
    n, kr2, kc2 = slow
    assert out["cold_lock_us"] == pytest.approx((out["cycles_before_release"] + 300) * 4e-3)
    assert out["cold_lock_case"].startswith(f"N={n} kr={kr2} kc={kc2}")
    assert out["relock_us"] == pytest.approx((1 + 20 + 300) * 4e-3)   # the write's edge, the tap preset, the release
    assert f"->{n}: N={n} kr={kr2} kc={kc2}" in out["relock_case"]


# ---------------------------------------------------------------- input checks
@pytest.mark.parametrize("path", [
    ["vdd"], ["tap_volts"], ["bands"], ["icp_unit_a"], ["icp_base"], ["boost_gain"], ["updn_mismatch"],
    ["r_ohm"], ["c2_f"], ["kr"], ["fref"], ["corner"], ["preset_settle_s"], ["preset_settle_s", "tap_to_tap"],
    ["noise"], ["noise", "freqs"], ["noise", "cp_current"], ["noise", "vco_sources"], ["noise", "ref_floor_dbc"],
    ["noise", "notes"],
])
def test_a_missing_key_raises_naming_it(measured, path):
    d = measured
    for key in path[:-1]:
        d = d[key]
    del d[path[-1]]
    with pytest.raises(ValueError, match=repr(path[-1])):
        read_measured(measured)


@pytest.mark.parametrize("path, value", [
    (["vdd"], "0.7"), (["r_ohm"], float("nan")), (["c1_f"], -40e-12), (["tap_volts"], [0.21] * 8),
    (["tap_volts"], [0.21, 0.25]), (["bands", "28"], [3e9] * 7), (["bands", "28"], [3e9 - k for k in range(8)]),
    (["icp_base"], 16.5), (["boost_gain"], True), (["updn_mismatch"], 3.0),
    (["noise", "cp_current"], [1e-25] * 3), (["noise", "vco_sources", "tapbuf"], ["x"] * 41),
    (["noise", "freqs"], list(np.logspace(5, 8, 41))), (["preset_settle_s", "from0"], None),
    (["noise", "notes"], "one string"),
])
def test_a_garbled_value_raises(measured, path, value):
    d = measured
    for key in path[:-1]:
        d = d[key]
    d[path[-1]] = value
    with pytest.raises(ValueError, match=repr(path[-1])):
        read_measured(measured)


def test_a_garbled_band_key_raises(measured):
    measured["bands"]["band28"] = measured["bands"].pop("28")
    with pytest.raises(ValueError, match="band28"):
        read_measured(measured)


def test_figures_refuse_garbled_input(measured):
    del measured["noise"]["cp_current"]
    with pytest.raises(ValueError, match="cp_current"):
        figures(measured, verbose=False)
    with pytest.raises(ValueError, match="icp_unit_a"):
        phase_noise({**json.loads(CASE.read_text()), "icp_unit_a": "1.5u"})


# ---------------------------------------------------------------- noise
def test_jitter_of_known_spectra():
    f = np.logspace(4, 8, 21)
    # flat L0: sqrt(2 L0 (f2 - f1)) / (2 pi f0)
    l0 = 1e-13
    assert jitter_ps(f, np.full_like(f, 10 * np.log10(l0)), 6e9) == pytest.approx(
        math.sqrt(2 * l0 * (1e8 - 1e4)) / (2 * math.pi * 6e9) * 1e12, rel=1e-9)
    # L = L1 (1 MHz / f)^2: integral L1 (1e6)^2 (1/f1 - 1/f2)
    l1 = 1e-9
    spec = 10 * np.log10(l1 * (1e6 / f) ** 2)
    assert jitter_ps(f, spec, 6e9) == pytest.approx(
        math.sqrt(2 * l1 * 1e12 * (1e-4 - 1e-8)) / (2 * math.pi * 6e9) * 1e12, rel=1e-9)
    with pytest.raises(ValueError):
        jitter_ps(f[1:], spec[1:], 6e9)


def _loop_at_12(measured):
    m = read_measured(measured)
    c = calibrate(BandMap(m["tap_volts"], m["bands"], m["vdd"]), 12, 250e6)
    icp = m["icp_unit_a"] * (m["icp_base"] + c["trim"])
    return m, c, icp, LoopValues(icp, m["r_ohm"], m["c1_f"], m["c2_f"], c["kvco"], 12)


def test_phase_noise_referral(measured):
    """Each source at an offset where the loop's shaping is known, within 0.5 dB."""
    m, c, icp, v = _loop_at_12(measured)
    f, src = phase_noise(measured, 12)
    lo, hi = 0, len(f) - 1                                 # 10 kHz (inside the loop), 100 MHz (outside)
    g_lo = abs(response(open_loop(v), f[lo]))
    assert g_lo > 1e3 and abs(response(open_loop(v), f[hi])) < 0.03
    # ring source outside the loop: S doubled at the output (x4), L = S/2: L = 2 S
    s = m["noise"]["vco_sources"]["ring_nodes"][hi]
    assert src["ring_nodes"][hi] == pytest.approx(10 * math.log10(2 * s), abs=0.5)
    # reference floor inside the loop: x N^2, x4 at the output: -150 + 20 log10(2 N)
    assert src["ref"][lo] == pytest.approx(-150 + 20 * math.log10(24), abs=0.1)
    # pump inside the loop: S_i (2 pi N / Icp)^2 x 4 / 2
    si = m["noise"]["cp_current"][lo]
    assert src["cp"][lo] == pytest.approx(10 * math.log10(si * (2 * math.pi * 12 / icp) ** 2 * 2), abs=0.1)
    # additive output sources pass as given: L = S/2
    assert src["dbl"][lo] == pytest.approx(10 * math.log10(m["noise"]["out_additive"]["dbl"][lo] / 2), abs=1e-9)
    # the filter's R outside the loop at 10 MHz: 4kTR through C2's divider, times (Kvco / f)^2, x4 / 2
    k = int(np.argmin(abs(f - 1e7)))
    w = 2 * math.pi * f[k]
    g = response(open_loop(v), f[k])
    hv = m["c1_f"] / (m["c1_f"] + m["c2_f"] + 1j * w * m["r_ohm"] * m["c1_f"] * m["c2_f"])
    want = 2 * 4 * 1.380649e-23 * 298.15 * 8e3 * abs(hv) ** 2 * (c["kvco"] / f[k]) ** 2 / abs(1 + g) ** 2
    assert src["lpf_r"][k] == pytest.approx(10 * math.log10(want), abs=0.01)
    # the total is the power sum
    tot = 10 * np.log10(sum(10 ** (src[k2] / 10) for k2 in src if k2 != "total"))
    assert np.allclose(src["total"], tot, atol=1e-9)


# ---------------------------------------------------------------- end to end
def test_figures_on_the_synthetic_case(measured, monkeypatch, capsys):
    monkeypatch.setattr(corner, "START_PHASES_VCO", (-0.5, 0.5))    # two of the five start phases: fast
    out = figures(measured)
    for k in ("cold_lock_us", "relock_us", "bw_min_mhz", "bw_max_mhz", "peaking_db", "jitter_ps"):
        assert math.isfinite(out[k]), k
    assert 1.5 < out["cold_lock_us"] < 4 and 0.2 < out["relock_us"] < 2
    assert out["relock_us"] < out["cold_lock_us"]
    assert 3 < out["bw_min_mhz"] <= out["bw_max_mhz"] < 40
    assert 0 <= out["peaking_db"] < 3
    assert 0.2 < out["jitter_ps"] < 10
    assert out["cycles_before_release"] == 1 + 20 + 20 + 234 + 104 + 25 + 20   # the RTL's 424 (rtl/README.md)
    assert out["lock_outside_taps"] == 0 and out["trim_saturated"] == 0 and out["start_err_max_pct"] < 7
    printed = capsys.readouterr().out
    assert "note: jitter_ps is an estimate" in printed and "BSIM-CMG" in printed
    json.dumps(out)                                                 # JSON-compatible extras


def test_plots_write_pngs(measured, tmp_path):
    from model.plots import plot_phase_noise, plot_step
    f, src = phase_noise(measured, 12)
    plot_phase_noise(f, src, tmp_path / "pn.png")
    t = np.arange(20) * 4e-9
    plot_step(t, 250e-12 * np.exp(-t / 3e-8), 250e-12 * np.exp(-t / 3.2e-8), tmp_path / "step.png")
    for name in ("pn.png", "step.png"):
        assert (tmp_path / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_band_map_passes_through_measured_bands_and_blends_between():
    volts = np.array([(0.30 + 0.40 * k / 7) * 0.7 for k in range(8)])
    inv = lambda band: (0.973e-9 - 0.0233e-9 * band) * np.exp(-1.5 * (volts - volts[4]))
    bands = {20: 1 / inv(20), 22: 1 / (inv(22) * 1.01), 28: 1 / inv(28)}      # band 22 1 % off the line
    bmap = BandMap(volts, bands, 0.7)
    for band, f in bands.items():
        assert bmap.table[band] == pytest.approx(f, rel=1e-12)
    # band 21 sits between 20 and 22 on the fit plus half of band 22's residual (and band 20's)
    assert np.all(bmap.table[20] < bmap.table[21]) and np.all(bmap.table[21] < bmap.table[22])
    a, b = bmap.a, bmap.b
    r20, r22 = 1 / bands[20] - (a + 20 * b), 1 / bands[22] - (a + 22 * b)
    assert bmap.table[21] == pytest.approx(1 / (a + 21 * b + (r20 + r22) / 2), rel=1e-12)
