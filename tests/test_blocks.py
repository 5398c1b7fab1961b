"""benches/blocks.py, kvco.py, noise.py and spicerun.py: the model bench's measurement arithmetic on
inputs with a known answer (no ngspice)."""

import types

import numpy as np
from numpy.testing import assert_allclose
import pytest

import blocks
import kvco
import measure
import ngrun
import noise
import spicerun

VDD = 0.7


def test_mismatch_worst_both_orders():
    up, dn = [48e-6, 50e-6, 47e-6], [48e-6, 46e-6, 48e-6]
    # (I_up - I_dn)/mean: 0, +8.33 %, -2.11 %: the worst is +8.33 % whichever list comes first
    assert_allclose(blocks.mismatch_worst(up, dn), 4 / 48, rtol=1e-12)
    assert_allclose(blocks.mismatch_worst(dn, up), -4 / 48, rtol=1e-12)
    assert_allclose(blocks.mismatch_worst(up[::-1], dn[::-1]), 4 / 48, rtol=1e-12)


def test_unit_and_base_known():
    unit, base, raw = blocks.unit_and_base(24e-6, 70.5e-6, 0, 31)
    assert_allclose(unit, 1.5e-6, rtol=1e-12)
    assert base == 16 and abs(raw - 16) < 1e-9
    with pytest.raises(measure.MeasureError):
        blocks.unit_and_base(70.5e-6, 24e-6, 0, 31)      # currents swapped: falls with the code
    with pytest.raises(measure.MeasureError):
        blocks.unit_and_base(24e-6, 70.5e-6, 31, 0)


def test_settling_time_known():
    t = np.linspace(0, 100e-9, 20001)
    v = 0.45 - 0.45 * np.exp(-t / 5e-9)
    # |v - 0.45| = 0.45 exp(-t/tau) <= 2 mV from tau ln(225) = 27.1 ns
    assert_allclose(blocks.settling_time(t, v, 0.45, 2e-3, 0.0, 100e-9), 5e-9 * np.log(225), rtol=1e-3)
    falling = 0.2 + 0.25 * np.exp(-t / 5e-9)
    assert_allclose(blocks.settling_time(t, falling, 0.2, 2e-3, 0.0, 100e-9), 5e-9 * np.log(125), rtol=1e-3)


def test_settling_never_reached_fails():
    t = np.linspace(0, 100e-9, 2001)
    v = 0.45 - 0.45 * np.exp(-t / 50e-9)
    with pytest.raises(measure.MeasureError):
        blocks.settling_time(t, v, 0.45, 2e-3, 0.0, 100e-9)
    with pytest.raises(measure.MeasureError):        # wrong target: never inside
        blocks.settling_time(t, np.full_like(t, 0.3), 0.45, 2e-3, 0.0, 100e-9)


def test_pick_band_known():
    bands = np.array([8, 14, 20, 26, 31])
    a, b = 1 / 1.4e9, -1 / 1.4e9 / 50                  # 1/f = a + b*band
    freqs = 1 / (a + b * bands)
    every = 1 / (a + b * np.arange(32))
    for target in (2.05e9, 3.05e9):
        band, _, end = kvco.pick_band(bands, freqs, target)
        assert every[band] <= target < every[band + 1] and end == ""
    # 2.0 GHz is band 15's own frequency: a tie, which floating point rounds either way (the fit of
    # 1/f read band 15 a hair fast on one machine, so the pick was 14). Either band keeps the rule to
    # within rounding; band 13 or 16 would not.
    band, _, end = kvco.pick_band(bands, freqs, 2.0e9)
    assert band in (14, 15) and end == ""
    assert every[band] <= 2.0e9 * (1 + 1e-12) and 2.0e9 * (1 - 1e-12) < every[band + 1]
    with pytest.raises(kvco.SearchError):
        kvco.pick_band(bands, freqs[::-1], 2.0e9)      # falls with the code
    assert kvco.pick_band(bands, freqs, 20e9)[::2] == (31, "top_slow")      # above every band
    assert kvco.pick_band(bands, freqs, 0.5e9)[::2] == (0, "bottom_fast")   # below every band


def test_kvco_at_inside_and_outside():
    volts = [0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55]
    freqs = [2.0e9 + 4e9 * (v - 0.2) for v in volts]               # 4 GHz/V
    v, slope, outside = blocks.kvco_at(volts, freqs, 2.5e9)
    assert_allclose([v, slope], [0.325, 4e9], rtol=1e-9) and not outside
    v, slope, outside = blocks.kvco_at(volts, freqs, 3.9e9)          # above tap 7: tap 7 and its slope
    assert_allclose([v, slope], [0.55, 4e9], rtol=1e-9) and outside
    v, slope, outside = blocks.kvco_at(volts, freqs, 1.5e9)          # below tap 0
    assert_allclose([v, slope], [0.2, 4e9], rtol=1e-9) and outside


def test_bracket_both_ways():
    assert kvco.bracket(10, 2.1e9, 2.2e9, 2.0e9) == -1
    assert kvco.bracket(10, 1.8e9, 1.9e9, 2.0e9) == +1
    assert kvco.bracket(10, 1.9e9, 2.1e9, 2.0e9) == 0


def test_confirm_both_ways_and_at_the_rails():
    tap3 = {0: 1.50e9, 1: 1.56e9, 9: 1.9e9, 10: 1.98e9, 11: 2.05e9, 30: 2.8e9, 31: 2.9e9}
    assert kvco.confirm(10, tap3, 2.0e9) == (0, "")          # 1.98 <= 2.0 < 2.05
    assert kvco.confirm(10, tap3, 1.95e9) == (-1, "")        # band 10 already faster
    assert kvco.confirm(10, tap3, 2.06e9) == (+1, "")        # band 11 not faster either
    assert kvco.confirm(9, tap3, 2.0e9) == (+1, "")
    assert kvco.confirm(31, tap3, 3.0e9) == (0, "top_slow")  # band 31 still slow: the search ends there
    assert kvco.confirm(31, tap3, 2.85e9) == (-1, "")        # a rail the measurement does not bear out
    assert kvco.confirm(0, tap3, 1.4e9) == (0, "bottom_fast")
    assert kvco.confirm(0, tap3, 1.52e9) == (0, "")
    with pytest.raises(kvco.SearchError):
        kvco.confirm(12, tap3, 2.0e9)                        # band 12 not measured
    with pytest.raises(kvco.SearchError):
        kvco.confirm(11, tap3, 2.0e9)                        # the band above it not measured


class _Point:
    name, vdd, temp = "tt", 0.70, 25.0
    params = {"kr": 1.0, "kc": 1.0, "cw": 0.15e-15, "cspine": 50e-15}


def test_recorded_only_at_its_own_point(monkeypatch):
    monkeypatch.setattr(kvco, "RECORDED", {("tt", 0.70, 25.0, 1.0, 1.0, 0.15e-15, 50e-15):
                                           ((1.4, 1.7, 2.1, 2.7, 3.6), {"2g": 19, "3g": 27})})
    freqs, picks = kvco.recorded(_Point())
    assert_allclose(freqs, [1.4e9, 1.7e9, 2.1e9, 2.7e9, 3.6e9]) and picks == {"2g": 19, "3g": 27}
    assert kvco.recorded(None) is None
    for change in ({"name": "ss"}, {"temp": -40.0}, {"vdd": 0.735},
                   {"params": dict(_Point.params, cw=0.3e-15)}, {"params": {"kr": 1.0, "kc": 1.0}}):
        assert kvco.recorded(type("Other", (_Point,), change)()) is None


def kvco_steps(corner):
    import kvco
    return kvco.steps(corner)


def _fake_ring():
    """A ring for ring_tuning's tests: its tap-3 frequency rises 4 % a band from 1.2 GHz at band 0, each
    tap 5 % over the one below. Returns (freq, taps, runs, fake_run): fake_run stands for kvco.run and
    records each run's name and points in runs."""
    freq = lambda band, tap: 1.2e9 * 1.04 ** band * 1.05 ** (tap - 3)
    taps = [0.21 + 0.04 * k for k in range(8)]
    runs = []

    def fake_run(corner, folder, points, periods, tap_volts, nbv, name, steps=None):
        assert steps == kvco_steps(corner)
        runs.append((name, list(points)))
        return [(tap_volts[k], freq(b, k)) for b, k in points]

    return freq, taps, runs, fake_run


def _tuning_bench(monkeypatch, record):
    """ring_tuning on a ring whose tap-3 frequency rises 4 % a band from 1.2 GHz at band 0 (each tap 5 % over
    the one below), at a point recorded as `record` (picks), with the search's own fit one band low at
    2.0 GHz; returns (result, runs)."""
    freq, taps, runs, fake_run = _fake_ring()

    original = kvco.pick_band

    def fit_one_low_at_2g(bands, freqs, target):
        pick, every, end = original(bands, freqs, target)
        return (pick - 1 if target == 2.0e9 else pick), every, end

    monkeypatch.setattr(kvco, "run", fake_run)
    monkeypatch.setattr(kvco, "pick_band", fit_one_low_at_2g)
    recorded = [freq(b, 3) / 1e9 for b in kvco.SEARCH_BANDS]
    monkeypatch.setattr(kvco, "RECORDED", {("tt", 0.70, 25.0, 1.0, 1.0, 0.15e-15, 50e-15): (recorded, record)})
    return blocks.ring_tuning(_Point(), None, blocks.Clock(), taps, 0.29), runs, freq


def test_ring_tuning_at_a_recorded_point_runs_no_search(monkeypatch):
    true = {"2g": 13, "3g": 23}         # 1.2 GHz * 1.04^b at tap 3: the fastest band not above the target
    (table, volts, picks, ends), runs, freq = _tuning_bench(monkeypatch, true)
    assert [name for name, _ in runs] == ["tune0"] and picks == true and not any(ends.values())
    assert set(table) == {12, 13, 14, 22, 23, 24} and len(runs[0][1]) == 48
    for band, row in table.items():
        assert_allclose(row, [freq(band, k) for k in range(8)])


def test_ring_tuning_a_recorded_pick_that_does_not_hold_brings_the_search(monkeypatch):
    (table, volts, picks, ends), runs, freq = _tuning_bench(monkeypatch, {"2g": 14, "3g": 23})
    # the record is a band high at 2.0 GHz: the search run follows, its fit (a band low, 12) needs bands 11
    # and 12, and the measured bands move it up to 13
    assert [name for name, _ in runs] == ["tune0", "search", "tune1"]
    assert picks == {"2g": 13, "3g": 23} and not any(ends.values())
    assert {b for b, _ in runs[2][1]} == {11, 12}
    assert set(table) == {12, 13, 14, 22, 23, 24}


def test_ring_frequency_from_all_nodes():
    t = np.arange(0, 3e-9, 0.5e-12)
    f = 2.9e9
    nodes = [VDD / 2 * (1 + np.clip(3 * np.sin(2 * np.pi * f * t - k * np.pi / 4), -1, 1)) for k in range(8)]
    assert_allclose(kvco.ring_frequency(t, nodes, VDD, 1e-9, 2.5e-9), f, rtol=1e-4)
    with pytest.raises(measure.MeasureError):
        kvco.ring_frequency(t, nodes, VDD, 1e-9, 1.1e-9)  # a window shorter than a period


def test_parse_values():
    text = "v(vpre) = 2.0915e-01\nnoise\n v(vpre) = 3.1e-01\ni(vout) = -4.5e-05\n"
    found = spicerun.parse_values(text, ["v(vpre)", "i(vout)"])
    assert found == {"v(vpre)": [0.20915, 0.31], "i(vout)": [-4.5e-05]}
    with pytest.raises(ngrun.RunError):
        spicerun.parse_values(text, ["v(nbv)"])
    with pytest.raises(ngrun.RunError):
        spicerun.parse_values("v(nbv) = nan\n", ["v(nbv)"])


def test_fm_phase_and_cycle_average():
    # Kvco 1 GHz/V, 100 nV/sqrt(Hz) at VCTRL, 1 MHz: S_phi = (1e9 * 1e-7)^2 / (1e6)^2 = 1e-8 rad^2/Hz
    assert_allclose(noise.fm_phase([1e-14], 1e9, [1e6]), [1e-8])
    assert_allclose(noise.cycle_average([4e-22], [1e-26], 0.0125), [0.0125 * 4e-22 + 0.9875 * 1e-26])
    with pytest.raises(ValueError):
        noise.cycle_average([1.0], [0.0], 1.5)


def test_noise_grid():
    f = noise.grid()
    assert len(f) == 41 and f[0] == pytest.approx(1e4) and f[-1] == pytest.approx(1e8)


def good_measured():
    n = 41
    return {"corner": "tt", "vdd": 0.7, "temp": 25.0, "kr": 1.0, "kc": 1.0, "cw": 0.15e-15, "cspine": 50e-15,
            "fref": 250e6, "tap_volts": [0.21 + 0.04 * k for k in range(8)],
            "bands": {"24": [2.3e9 + 0.15e9 * k for k in range(8)], "25": [2.4e9 + 0.16e9 * k for k in range(8)]},
            "icp_unit_a": 1.44e-6, "icp_base": 17, "boost_gain": 3.6, "updn_mismatch": -0.009,
            "r_ohm": 8e3, "c1_f": 40e-12, "c2_f": 1e-12,
            "preset_settle_s": {"from0": 48e-9, "tap_to_tap": 43e-9},
            "noise": {"freqs": list(np.logspace(4, 8, n)), "vco_sources": {"ring_white": [1e-10] * n},
                      "cp_current": [1e-24] * n, "out_additive": {"dbl": [1e-15] * n}, "ref_floor_dbc": -150.0,
                      "notes": ["1/f from BSIM-CMG defaults"]}}


def test_check_measured_passes_a_good_dict():
    blocks.check_measured(good_measured())


@pytest.mark.parametrize("spoil", [
    lambda m: m.pop("icp_base"),
    lambda m: m.update(icp_base=17.0),
    lambda m: m.update(r_ohm=float("nan")),
    lambda m: m.update(c1_f=-40e-12),
    lambda m: m["tap_volts"].pop(),
    lambda m: m["bands"].update({"32": [1e9] * 8}),
    lambda m: m["bands"]["24"].__setitem__(3, "2.7e9"),
    lambda m: m["preset_settle_s"].pop("from0"),
    lambda m: m["noise"]["cp_current"].pop(),
    lambda m: m["noise"]["vco_sources"].clear(),
    lambda m: m["noise"].update(notes="text"),
])
def test_check_measured_names_a_garbled_key(spoil):
    measured = good_measured()
    spoil(measured)
    with pytest.raises(ValueError):
        blocks.check_measured(measured)


def test_fast_op_puts_the_option_first_in_control():
    deck = "* d\nv1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n"
    fast = spicerun.fast_op(deck)
    assert fast.split("\n")[3] == spicerun.FAST_OP and fast.replace(spicerun.FAST_OP + "\n", "") == deck
    assert spicerun.fast_op(deck, fast=False) == deck
    with pytest.raises(ngrun.RunError):
        spicerun.fast_op("* d\nv1 a 0 1\n.op\n.end\n")


def test_with_fast_op_falls_back_once_and_only_on_a_failed_run():
    tried = []

    def attempt(fast):
        tried.append(fast)
        if fast:
            raise ngrun.RunError("op: timestep too small")
        return "as written"

    assert spicerun.with_fast_op(attempt, "deck") == "as written" and tried == [True, False]
    tried.clear()
    assert spicerun.with_fast_op(lambda fast: tried.append(fast) or "fast", "deck") == "fast" and tried == [True]

    def both(fast):
        raise ngrun.RunError("no operating point")

    with pytest.raises(ngrun.RunError):
        spicerun.with_fast_op(both, "deck")


def _failing_runs(monkeypatch, errors):
    """spicerun._run_analysis raising each of `errors` in turn (None: a run that passes), decks kept."""
    decks = []

    def fake(text, folder, name, values=(), files=()):
        decks.append(text)
        error = errors[len(decks) - 1]
        if error:
            raise ngrun.RunError(error)
        return {}, "log"

    monkeypatch.setattr(spicerun, "_run_analysis", fake)
    return decks


DECK = "* d\nv1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n"
OP_ERROR = "d (log d.log): Error: Transient op failed, timestep too small"


def test_run_analysis_runs_a_failed_operating_point_again_from_a_ramped_start(monkeypatch, tmp_path):
    decks = _failing_runs(monkeypatch, [OP_ERROR, OP_ERROR, None])
    guessed = []
    monkeypatch.setattr(spicerun, "ramp_guess", lambda circuit, folder, name: guessed.append((circuit, name)) or [".nodeset v(a)=1"])
    assert spicerun.run_analysis(DECK, tmp_path, "d") == ({}, "log")
    assert len(decks) == 3 and guessed == [(["* d", "v1 a 0 1"], "d_ramp")]
    assert decks[2] == "* d\nv1 a 0 1\n.nodeset v(a)=1\n.control\nop\nprint v(a)\n.endc\n.end\n"


@pytest.mark.parametrize("errors", [["d: no such vector v(b)", "d: no such vector v(b)"],      # not an operating point
                                    [OP_ERROR, "d: timestep too small at 1e-9"]])             # the last run's error decides
def test_run_analysis_takes_no_ramped_start_for_another_failure(monkeypatch, tmp_path, errors):
    _failing_runs(monkeypatch, errors)
    monkeypatch.setattr(spicerun, "ramp_guess", lambda *a: pytest.fail("no ramped start was due"))
    with pytest.raises(ngrun.RunError):
        spicerun.run_analysis(DECK, tmp_path, "d")


def test_run_analysis_fails_where_the_ramped_start_fails_too(monkeypatch, tmp_path):
    _failing_runs(monkeypatch, [OP_ERROR, OP_ERROR])

    def no_guess(circuit, folder, name):
        raise ngrun.RunError(f"{name}: no operating point from a ramped start either")

    monkeypatch.setattr(spicerun, "ramp_guess", no_guess)
    with pytest.raises(ngrun.RunError, match="ramped start either"):
        spicerun.run_analysis(DECK, tmp_path, "d")
    with pytest.raises(ngrun.RunError, match="one .control"):
        spicerun.with_nodeset("* d\nv1 a 0 1\n.op\n.end\n", tmp_path, "d")


def test_ring_tuning_measures_only_the_band_a_moved_pick_needs(monkeypatch):
    freq, taps, runs, fake_run = _fake_ring()

    true_pick = lambda target: max(b for b in range(32) if freq(b, 3) <= target)
    original = kvco.pick_band

    def fit_one_low_at_2g(bands, freqs, target):     # the fit's pick one band low for 2.0 GHz
        pick, every, end = original(bands, freqs, target)
        return (pick - 1 if target == 2.0e9 else pick), every, end

    monkeypatch.setattr(kvco, "run", fake_run)
    monkeypatch.setattr(kvco, "pick_band", fit_one_low_at_2g)
    unrecorded = type("Unrecorded", (_Point,), {"vdd": 0.71})()        # no RECORDED entry: the search runs
    table, volts, picks, ends = blocks.ring_tuning(unrecorded, None, blocks.Clock(), taps, 0.29)
    assert picks == {"2g": true_pick(2.0e9), "3g": true_pick(3.0e9)} and not any(ends.values())
    assert [name for name, _ in runs] == ["search", "tune0", "tune1"]
    assert {b for b, _ in runs[2][1]} == {true_pick(2.0e9) + 1}          # only the band not yet run
    assert len(runs[2][1]) == 8
    wanted = {b for p in picks.values() for b in (p - 1, p, p + 1)}
    assert set(table) == wanted                                           # the band run too many is dropped
    for band, row in table.items():
        assert_allclose(row, [freq(band, k) for k in range(8)])
    assert_allclose(volts, taps)


def test_ring_runs_take_the_cold_steps_below_0_c():
    import types
    import kvco
    assert kvco.steps(types.SimpleNamespace(temp=-40.0)) == kvco.STEPS_COLD == [2e-12, 1.5e-12, 1e-12]
    assert kvco.steps(types.SimpleNamespace(temp=25.0)) == kvco.STEPS == [3e-12, 2e-12]
    assert kvco.steps(types.SimpleNamespace(temp=0.0)) == kvco.STEPS


def test_additive_run_takes_the_cold_steps_below_0_c():
    import types
    import additive
    assert additive.steps(types.SimpleNamespace(temp=-40.0)) == additive.STEPS_COLD == [2e-12, 1.5e-12, 1e-12]
    assert additive.steps(types.SimpleNamespace(temp=25.0)) == additive.STEPS == [3e-12, 2e-12]


def _pfd_corner():
    return types.SimpleNamespace(vdd=0.665, name="ss", includes=lambda *a: "* includes")


def test_pfd_pulse_runs_from_zero_volts_where_its_operating_point_fails(monkeypatch, tmp_path):
    decks = []

    def fake(text, folder, name):
        decks.append(text)
        if len(decks) == 1:
            raise ngrun.RunError("pfd_pulse (log l): Error: Transient op failed, timestep too small")
        raise RuntimeError("stop here")

    monkeypatch.setattr(blocks.ngrun, "run", fake)
    with pytest.raises(RuntimeError, match="stop here"):
        blocks.pfd_pulse(_pfd_corner(), tmp_path, 0.3, 0.33, 20)
    assert ".tran 1p 3.3n 0 2p\n" in decks[0] and ".tran 1p 3.3n 0 2p uic\n" in decks[1]


def test_pfd_pulse_takes_no_second_run_for_another_failure(monkeypatch, tmp_path):
    decks = []

    def fake(text, folder, name):
        decks.append(text)
        raise ngrun.RunError("pfd_pulse: doAnalyses: TRAN:  Timestep too small; time = 1e-9")

    monkeypatch.setattr(blocks.ngrun, "run", fake)
    with pytest.raises(ngrun.RunError, match="Timestep too small"):
        blocks.pfd_pulse(_pfd_corner(), tmp_path, 0.3, 0.33, 20)
    assert len(decks) == 1
