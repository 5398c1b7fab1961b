"""benches/loop.py and benches/settle.py: calibration as the logic does it, the band prediction, the
transistor run's measurements (count and sign errors, open loop, charge), the model comparison, the
settling run's phase figures, the deck texts, and the command line."""

import sys
import types
from pathlib import Path

import numpy as np
import pytest

import loop
import ring
import measure
import ngrun
import settle
from loop import BenchError
from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 0.7
T = 4e-9


# ---- trim law and lock tap ------------------------------------------------------------------------

def test_trim_constant_is_the_models():
    # one home for the law: model/corner.py, K = 23 mA*MHz/V * 0.16 V * 128 ns / 3 uA
    assert loop.K_TRIM == 157 and loop.ICP_BASE == 2


@pytest.mark.parametrize("dc, code, saturated", [
    (70, 25, False),     # 157*12/70 = 26.91 -> 27 = 2 + 25
    (140, 11, False),    # 13.46 -> 13 = 2 + 11: twice dc, about half the total
    (1300, 0, True),     # 1.45 -> 1 < B = 2, clipped at 0 and flagged
    (40, 31, True),      # 47.1 -> 47 = 2 + 45, clipped at 31
    (57, 31, False),     # 33.05 -> 33 = 2 + 31: the last code, not saturated
])
def test_trim_code_known_answers(dc, code, saturated):
    assert loop.trim_code(12, dc) == (code, saturated)


def test_trim_code_scales_with_n_over_dc():
    # N = 8 with dc = 70 asks 2/3 of N = 12's total: 17.94 -> 18 = 2 + 16
    assert loop.trim_code(8, 70) == (16, False)


@pytest.mark.parametrize("dc", [0, -5, 12.5, None, "40"])
def test_trim_code_refuses_a_garbled_count(dc):
    with pytest.raises(BenchError):
        loop.trim_code(12, dc)


def test_counts_round_down_in_128_ns():
    assert list(loop.counts([2.4569e9, 3.5902e9])) == [314, 459]


@pytest.mark.parametrize("freqs", [[2.4e9, -1.0], [2.4e9, float("nan")], [], [[1e9]]])
def test_counts_refuse_garbled_frequencies(freqs):
    with pytest.raises(BenchError):
        loop.counts(freqs)


@pytest.mark.parametrize("c3, c7, tap", [
    (340, 440, 5),       # 3 + 4 ln(384/340)/ln(440/340) = 4.89 (a straight line: 4.76)
    (300, 440, 6),       # 3 + 4 ln(1.28)/ln(1.467) = 5.58
    (384, 500, 3),       # target at tap 3
    (250, 300, 7),       # target above tap 7: clipped
    (400, 500, 2),       # target below tap 3: 3 + 4 ln(0.96)/ln(1.25) = 2.27, extrapolated
    (200, 384, 7),       # target at tap 7
])
def test_lock_tap_interpolates_between_taps_3_and_7(c3, c7, tap):
    assert loop.lock_tap(c3, c7, 12) == tap


def test_lock_tap_follows_the_ratio():
    # N = 8: 256 counts wanted
    assert loop.lock_tap(200, 340, 8) == 5      # 3 + 4 ln(1.28)/ln(1.7) = 4.86


@pytest.mark.parametrize("c0, c7", [(459, 314), (300, 300), (314.0, 459), ("314", 459)])
def test_lock_tap_refuses_garbled_counts(c0, c7):
    with pytest.raises(BenchError):
        loop.lock_tap(c0, c7, 12)


# ---- band prediction ------------------------------------------------------------------------------

def band_freq(band, tap_scale=1.0):
    """A ring whose 1/f is linear in the band code: 1.4 GHz at band 0, 4.0 GHz at band 31."""
    return tap_scale / (1 / 1.4e9 + (1 / 4.0e9 - 1 / 1.4e9) * band / 31)


@pytest.mark.parametrize("target", [2.0e9, 3.0e9, 3.7e9])
def test_predict_band_picks_the_fastest_band_not_above_the_target(target):
    bands = [16, 24, 31]
    got = loop.predict_band(bands, [band_freq(b) for b in bands], target)
    assert band_freq(got) <= target < band_freq(got + 1)


def test_predict_band_clips_at_the_ends():
    bands = [16, 24, 31]
    freqs = [band_freq(b) for b in bands]
    assert loop.predict_band(bands, freqs, 5e9) == 31
    assert loop.predict_band(bands, freqs, 1e9) == 0


@pytest.mark.parametrize("freqs", [[3e9, 2.5e9, 3.5e9], [2e9, 2e9, 3e9], [2e9, -1, 3e9], [2e9, 3e9]])
def test_predict_band_refuses_a_table_that_does_not_rise(freqs):
    with pytest.raises(BenchError):
        loop.predict_band([16, 24, 31], freqs, 3e9)


@pytest.mark.parametrize("band", [10, 20, 27, 30])
@pytest.mark.parametrize("target", [2.0e9, 3.0e9, 3.7e9])
def test_next_band_goes_from_two_measured_bands_to_the_answer(band, target):
    answer = loop.predict_band([16, 24, 31], [band_freq(b) for b in (16, 24, 31)], target)
    if answer == band:
        with pytest.raises(BenchError):
            loop.next_band(band, band_freq(band), band_freq(band + 1), target)
        return
    assert loop.next_band(band, band_freq(band), band_freq(band + 1), target) == answer


def test_next_band_moves_at_least_one_band_the_measured_way():
    # a ring a hair off the 1/f line: the two points say "one up" and "one down", never "stay"
    assert loop.next_band(20, 2.999e9, 3.0e9, 3.0e9) == 21
    assert loop.next_band(20, 3.0001e9, 3.1e9, 3.0e9) == 19
    assert loop.next_band(31, 3.2e9, None, 3.0e9) == 30          # band 31 has no band above: one down


@pytest.mark.parametrize("f_band, f_above", [(3.1e9, 3.0e9), (float("nan"), 3.1e9), (0.0, 3.1e9), (2.9e9, -1.0)])
def test_next_band_refuses_bands_that_do_not_rise(f_band, f_above):
    with pytest.raises(BenchError):
        loop.next_band(20, f_band, f_above, 3.0e9)


def test_next_band_refuses_band_0_still_fast():
    with pytest.raises(BenchError):
        loop.next_band(0, 3.2e9, 3.3e9, 3.0e9)


def fake_ring(monkeypatch, freq=band_freq):
    """ring_points at a ring of band_freq (tap 3), taps rising by 4 % a tap; records each run's points."""
    runs = []

    def ring_points(corner, folder, points, name):
        runs.append((name, list(points)))
        return [(0.21 + 0.04 * tap, freq(band) * (1 + 0.04 * (tap - 3))) for band, tap in points]
    monkeypatch.setattr(loop, "ring_points", ring_points)
    return runs


@pytest.mark.parametrize("corner, guess, runs_wanted", [("tt", 25, 1), ("tt", 20, 2), ("tt", 30, 2), ("nokit_xx", None, 2)])
def test_search_confirms_the_guess_in_one_run_or_moves(monkeypatch, corner, guess, runs_wanted):
    runs = fake_ring(monkeypatch)
    monkeypatch.setattr(loop, "GUESS", {} if guess is None else {corner: guess})
    band, taps = loop.search(types.SimpleNamespace(name=corner), None, 3.0e9)
    assert band_freq(band) <= 3.0e9 < band_freq(band + 1)                    # the search's rule
    assert len(runs) == runs_wanted
    name, points = runs[-1]
    assert name == f"band{band}" and points == [(band + 1, 3)] + [(band, k) for k in (3, 4, 5, 6, 7, 2, 1, 0)]
    assert [f for _, f in taps] == pytest.approx([band_freq(band) * (1 + 0.04 * (k - 3)) for k in range(8)])
    if guess is None:
        assert runs[0] == ("search", [(b, 3) for b in loop.SEARCH_BANDS])


def test_search_takes_band_31_on_its_own_point(monkeypatch):
    runs = fake_ring(monkeypatch, freq=lambda band: band_freq(band) * 0.7)   # slow: even band 31 is under 3 GHz
    monkeypatch.setattr(loop, "GUESS", {"ss": 31})
    band, _ = loop.search(types.SimpleNamespace(name="ss"), None, 3.0e9)
    assert band == 31 and runs == [("band31", [(31, k) for k in (3, 4, 5, 6, 7, 2, 1, 0)])]


def test_search_gives_up_after_three_runs(monkeypatch):
    # a ring whose tap-3 frequency jumps about between runs never confirms a band
    count = iter(range(100))
    fake_ring(monkeypatch, freq=lambda band: band_freq(band) * (0.8 if next(count) % 4 < 2 else 1.25))
    monkeypatch.setattr(loop, "GUESS", {"tt": 23})
    with pytest.raises(BenchError):
        loop.search(types.SimpleNamespace(name="tt"), None, 3.0e9)


def test_ring_runs_start_at_the_cold_step_below_0_c():
    assert loop.ring_steps(types.SimpleNamespace(temp=-40)) == ring.STEPS_COLD
    assert loop.ring_steps(types.SimpleNamespace(temp=25)) == ring.STEPS


TAP_VOLTS = [0.21 + 0.04 * k for k in range(8)]


def test_kvco_at_is_the_tuning_curves_slope_not_the_chord():
    # f = 2.5 GHz + 4 GHz/V (v - 0.21) + 20 GHz/V^2 (v - 0.21)^2: slope 4 + 40 (v - 0.21) GHz/V
    freqs = [2.5e9 + 4e9 * (v - 0.21) + 20e9 * (v - 0.21) ** 2 for v in TAP_VOLTS]
    assert loop.kvco_at(TAP_VOLTS, freqs, 0.355) == pytest.approx(4e9 + 40e9 * 0.145, rel=1e-9)
    assert loop.kvco_at(TAP_VOLTS, freqs, 0.21) == pytest.approx(4e9, rel=1e-9)
    # the chord of the taps around 0.355 V (0.33 and 0.37) is the slope at 0.35, not at 0.355
    _, chord = ring.solve(TAP_VOLTS, freqs, 2.5e9 + 4e9 * 0.145 + 20e9 * 0.145 ** 2)
    assert chord == pytest.approx(4e9 + 40e9 * 0.14, rel=1e-9)
    straight = [3e9 + 5e9 * (v - 0.35) for v in TAP_VOLTS]
    assert loop.kvco_at(TAP_VOLTS, straight, 0.3) == pytest.approx(5e9, rel=1e-9)


@pytest.mark.parametrize("volts, freqs, v", [
    (TAP_VOLTS, [3e9] * 8, 0.3),                                          # flat
    (TAP_VOLTS, [3e9 - 1e8 * k for k in range(8)], 0.3),                  # falling
    (TAP_VOLTS, [3e9 + 1e8 * k for k in range(8)], 0.6),                  # outside the taps
    (TAP_VOLTS[:3], [3e9, 3.1e9, 3.2e9], 0.25),                           # too few taps
    (TAP_VOLTS, [3e9 + 1e8 * k for k in range(7)] + [float("nan")], 0.3),  # garbled
])
def test_kvco_at_refuses_garbled_taps(volts, freqs, v):
    with pytest.raises(BenchError):
        loop.kvco_at(volts, freqs, v)


def test_schedule_measures_the_first_point_twice_then_each_point():
    windows, stop = loop.schedule([(31, 3), (31, 4), (30, 4)], 22e-9)
    m31, m30 = ring.measuring(31), ring.measuring(30)     # the ring module's windows for bands 31 and 30
    assert m30 > m31 > 0.5e-9
    assert windows[0] == pytest.approx((22e-9 - 2 * m31, 22e-9 - m31), abs=1e-18)
    assert windows[1] == pytest.approx((22e-9 - m31, 22e-9), abs=1e-18)
    tap = loop.TAP_SETTLE
    assert tap == pytest.approx(1.0e-9)          # VCTRL from a bench source: 0.5 ns and the band's 0.5 ns
    assert windows[2] == pytest.approx((22e-9 + tap, 22e-9 + tap + m31), abs=1e-18)                  # tap change
    assert windows[3] == pytest.approx((22.5e-9 + tap + m31, 22.5e-9 + tap + m31 + m30), abs=1e-18)  # band change: 0.5 ns
    assert stop == pytest.approx(22.5e-9 + tap + m31 + m30, abs=1e-18)


# ---- transistor run: charge, sign and count errors ------------------------------------------------

def test_charges_weigh_c1_and_c2():
    t = np.linspace(0, 20e-9, 2001)
    v1 = 0.30 + 1e6 * t                         # +4 mV a cycle on C1
    v2 = 0.30 - 5e5 * t                         # -2 mV a cycle on C2
    q = loop.charges(t, v1, v2, [6e-9, 10e-9], 40e-12, 1e-12)
    assert q == pytest.approx([40e-12 * 4e-3 - 1e-12 * 2e-3] * 2, rel=1e-9)


def test_charges_refuse_a_cycle_outside_the_run():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(MeasureError):
        loop.charges(t, 0 * t, 0 * t, [1e-9], 40e-12, 1e-12)
    with pytest.raises(MeasureError):
        loop.charges(t, 0 * t, 0 * t, [19e-9], 40e-12, 1e-12)


def test_sign_errors_catch_a_wrong_sign_correction():
    errors = np.array([150, 90, 50, 20, -15, 5]) * 1e-12
    good = np.array([+6, +4, +2, +1, -0.5, -0.1]) * 1e-15
    assert loop.sign_errors(errors, good) == 0
    wrong = good.copy()
    wrong[1] = -4e-15                            # DIV late but the pump discharged
    assert loop.sign_errors(errors, wrong) == 1
    wrong[4] = +0.5e-15                          # DIV early but the pump charged
    assert loop.sign_errors(errors, wrong) == 2


def test_sign_errors_skip_errors_inside_the_deadband():
    # 5 ps is within the static offset: its correction's sign is not judged
    assert loop.sign_errors([5e-12, -9e-12], [-1e-15, 1e-15]) == 0
    assert loop.sign_errors([11e-12, -11e-12], [-1e-15, 1e-15]) == 2


@pytest.mark.parametrize("errors, charge", [
    ([1e-10, 2e-10], [1e-15]),
    ([1e-10, float("nan")], [1e-15, 1e-15]),
    ([], []),
])
def test_sign_errors_refuse_garbled_input(errors, charge):
    with pytest.raises(MeasureError):
        loop.sign_errors(errors, charge)


def clock_edges(start, period, count):
    return start + period * np.arange(count)


def test_count_err_adds_output_counts_and_signs():
    refs = clock_edges(10e-9, T, 4)
    outs = clock_edges(9.9e-9, T / 24, 3 * 24 + 3)          # 24 output cycles in each window
    errors, charge = np.array([100e-12, 60e-12, 30e-12]), np.array([1e-15, 1e-15, 1e-15])
    assert loop.count_err(refs, outs, errors, charge) == 0
    assert loop.count_err(refs, outs, errors, -charge) == 3
    slow = clock_edges(9.9e-9, T / 23, 3 * 23 + 3)          # 23 a cycle: each window is off
    assert loop.count_err(refs, slow, errors, charge) == 3


def test_open_loop_reads_the_ring_in_its_window_only():
    t = np.linspace(0, 14e-9, 140001)
    f = np.where(t < 8e-9, 2.9e9, 3.03e9)                    # the ring moves at 8 ns: the window 9..13 ns sees 3.03
    ck = VDD * (0.5 + 0.5 * np.clip(4 * np.sin(2 * np.pi * np.cumsum(f) * (t[1] - t[0])), -1, 1))
    assert loop.open_loop(t, ck, VDD, 9e-9, 13e-9) == pytest.approx(3.03e9, rel=1e-4)
    assert loop.open_loop(t, ck, VDD, 2e-9, 7e-9) == pytest.approx(2.9e9, rel=1e-4)
    with pytest.raises(MeasureError):
        loop.open_loop(t, 0 * t, VDD, 9e-9, 13e-9)


def test_probe_window_runs_from_the_release_to_the_first_judged_edge():
    start, stop = loop.probe_window(12e-9, 18.85e-9)
    assert start == pytest.approx(12e-9 + loop.PROBE_SKIP) and stop == pytest.approx(18.85e-9 - loop.PROBE_GUARD)
    with pytest.raises(MeasureError):
        loop.probe_window(12e-9, 13.5e-9)                     # under 1 ns: no probe


def test_check_presets_fails_on_an_ignored_initial_condition():
    loop.check_presets("Operating point simulation skipped by 'uic',\n")
    with pytest.raises(ngrun.RunError):
        loop.check_presets("Warning : IC on non-existent node - xdut.xbias.nbv, ignored\n")


# ---- the model comparison --------------------------------------------------------------------------

def stand_in_response(step, cycles, decay=0.7):
    """A stand-in for model.loop.phase_step_response: the step decaying by `decay` a cycle."""
    return step * decay ** np.arange(cycles + 1)


def test_model_gap_is_the_largest_gap_as_a_share_of_the_step():
    measured = stand_in_response(150e-12, 10)
    assert loop.model_gap_pct(stand_in_response(150e-12, 10), measured) == pytest.approx(0, abs=1e-9)
    early = measured.copy()
    early[1] += 15e-12                          # 10 % of the step, early
    late = measured.copy()
    late[9] -= 6e-12                            # 4 %, late
    both = measured.copy()
    both[1] += 15e-12
    both[9] -= 6e-12
    assert loop.model_gap_pct(measured, early) == pytest.approx(10, rel=1e-9)
    assert loop.model_gap_pct(measured, late) == pytest.approx(4, rel=1e-9)
    assert loop.model_gap_pct(measured, both) == pytest.approx(10, rel=1e-9)
    both2 = measured.copy()
    both2[1] += 6e-12
    both2[9] -= 15e-12
    assert loop.model_gap_pct(measured, both2) == pytest.approx(10, rel=1e-9)


def test_model_gap_uses_the_measured_step_and_its_sign():
    measured = stand_in_response(-120e-12, 5)
    model = stand_in_response(-120e-12, 5, decay=0.6)
    gap = np.max(np.abs(model - measured)) / 120e-12 * 100
    assert loop.model_gap_pct(model, measured) == pytest.approx(gap, rel=1e-9)


@pytest.mark.parametrize("model, measured", [
    (stand_in_response(1e-10, 3), stand_in_response(1e-10, 5)),        # model too short
    (stand_in_response(1e-10, 5), [1e-10]),                            # one edge
    (stand_in_response(1e-10, 5), [0.0, 1e-11, 0, 0]),                 # no step
    ([1e-10, float("nan"), 0, 0], stand_in_response(1e-10, 3)),        # garbled model
])
def test_model_gap_refuses_garbled_input(model, measured):
    with pytest.raises(MeasureError):
        loop.model_gap_pct(model, measured)


# ---- netlist readers and deck texts -----------------------------------------------------------------

LPF = """.subckt lpf VDD VSS VCTRL VPRE PRE GEAR
R1 VCTRL M {4k*kr} m=1
R2 M X {4k*kr} m=1
C1 X VSS {40p*kc} m=1
C2 VCTRL VSS {1p*kc} m=1
.ends
"""


def test_parse_lpf_reads_the_filter_times_kr_and_kc():
    got = loop.parse_lpf(LPF, 1.2, 0.8)
    assert got["r_ohm"] == pytest.approx(8e3 * 1.2)
    assert got["c1_f"] == pytest.approx(40e-12 * 0.8)
    assert got["c2_f"] == pytest.approx(1e-12 * 0.8)


def test_parse_lpf_reads_the_built_cell():
    built = ROOT / "build" / "cells" / "lpf.spice"
    if not built.is_file():
        pytest.fail("build/cells/lpf.spice missing: make netlists first")
    got = loop.parse_lpf(built.read_text(), 1.0, 1.0)
    assert (got["r_ohm"], got["c1_f"], got["c2_f"]) == (pytest.approx(2.5e3), pytest.approx(75e-12), pytest.approx(1.25e-12))


@pytest.mark.parametrize("text", ["* nothing\n", LPF.replace("{40p*kc}", "40p"), LPF.replace("40p", "40q")])
def test_parse_lpf_refuses_garbled_netlists(text):
    with pytest.raises(BenchError):
        loop.parse_lpf(text, 1.0, 1.0)


GCNT = """.subckt gcnt VDD VSS CK RSTB GATE C0 C1 C2 C3 C4 C5 C6 C7 C8 C9
N1 A CK VDD VDD pmos_lvt l=20n nfin=2
N2 A CK VSS VSS nmos_lvt l=20n nfin=3 m=2
N3 B A VSS VSS nmos_lvt l=20n nfin=8
.ends
"""
TOP = """.subckt kilnpll VDD VSS REF CK
xdiv VDD VSS CK P0 P1 P2 RSTB DIV div
xgcnt VDD VSS CK RSTB GATE C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 gcnt
.ends kilnpll
"""


def test_gcnt_load_counts_the_fins_on_ck():
    assert loop.gcnt_load(GCNT) == pytest.approx(8 * loop.FIN_GATE)         # 2 + 3*2 fins


def test_top_text_replaces_the_counter_by_its_clock_load():
    text, load = loop.top_text(GCNT, TOP)
    assert load == pytest.approx(8 * loop.FIN_GATE)
    assert "gcnt\n" not in text and "xgcnt" not in text.lower()
    assert "CGCNT CK VSS {0.3600f*kc}" in text
    assert all(f"VGCNT{k} C{k} VSS 0" in text for k in range(10))
    assert "xdiv VDD VSS CK" in text


def test_top_text_leaves_a_top_without_the_counter_leaf():
    text, load = loop.top_text(GCNT, TOP.replace("xgcnt", "* xgcnt"))
    assert load == 0.0 and "CGCNT" not in text


@pytest.mark.parametrize("cells", ["* no gcnt\n", GCNT.replace(" CK RSTB", " CLK RSTB"), GCNT.replace("nfin=8", "").replace("CK VDD VDD pmos_lvt l=20n nfin=2", "CK VDD VDD pmos_lvt l=20n")])
def test_top_text_fails_without_a_readable_counter(cells):
    with pytest.raises(BenchError):
        loop.top_text(cells, TOP)


def signoff_corner(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("*\n")
    return ngrun.Corner({"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                         "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25", "SIGNOFF_CORNER": "tt",
                         "SIGNOFF_KR": "1", "SIGNOFF_KC": "1", "SIGNOFF_CW": "0.15e-15", "SIGNOFF_CSPINE": "50e-15"})


def levels(text):
    import re
    return {m[1]: float(m[2]) for m in re.finditer(r"(?m)^v(\w+) \w+_s 0 DC (\S+)$", text)}


def test_transistor_deck_wires_kilnpll_and_sets_its_pins(tmp_path):
    text, _ = loop.transistor_deck(signoff_corner(tmp_path), GCNT, band=5, trim=11, tap=3, v_c1=0.35, v_c2=0.351, step=3e-12)
    dut = next(line.split() for line in text.split("\n") if line.startswith("xdut "))
    assert dut[-1] == "kilnpll"
    assert "vm_xbias VDD VDD_xbias 0" in text and "vm_xvco_v2i VDD VDD_xvco_v2i 0" in text
    assert text.count("i(v.xdut.xvco.vm_xtapbuf_") == 2 * 8                   # saved and written
    assert 'vco.spice"' not in text                                          # inlined, metered
    assert dut[1:-1] == ["vdd" if p == "VDD" else "0" if p == "VSS" else p.lower() for p in loop.ports()]
    level = levels(text)
    assert [level[f"b{k}"] for k in range(5)] == [VDD, 0, VDD, 0, 0]             # band 5
    assert [level[f"t{k}"] for k in range(5)] == [VDD, VDD, 0, VDD, 0]           # trim 11
    assert [level[f"p{k}"] for k in range(3)] == [0, 0, VDD]                     # N = 12
    assert level["pre"] == level["boost"] == level["gear"] == 0
    assert ".ic v(xdut.vctrl)=0.35100 v(xdut.xlpf.x)=0.35000" in text and " uic" in text
    slow = {"xcp.ng": 0.3, "xcp.pb": 0.41, "xcp.vrep": 0.352, "nbv": 0.291, "xbias.end": 0.7}
    assert sorted(slow) == sorted(settle.SLOW_NODES)
    with_slow, _ = loop.transistor_deck(signoff_corner(tmp_path), GCNT, band=5, trim=11, tap=3, v_c1=0.35, v_c2=0.351,
                                        step=3e-12, slow_nodes=slow)
    assert (".ic v(xdut.vctrl)=0.35100 v(xdut.xlpf.x)=0.35000 v(xdut.nbv)=0.29100 v(xdut.xbias.end)=0.70000 "
            "v(xdut.xcp.ng)=0.30000 v(xdut.xcp.pb)=0.41000 v(xdut.xcp.vrep)=0.35200") in with_slow
    # EN at once (the preset NBV is not joined to the unstarted bias); RSTB and the REF trigger's arm at the release
    assert "ven en_s 0 PWL(0 0.0 1.000000e-12 0.0 3.100000e-11 0.7)" in with_slow
    assert f"PWL(0 0.0 {loop.RELEASE:.6e} 0.0 {loop.RELEASE + 30e-12:.6e} 0.7)" in with_slow


def test_settling_deck_sequences_the_presets(tmp_path):
    volts = [0.21 + 0.04 * k for k in range(8)]
    freqs = [2.45e9 + 0.16e9 * k for k in range(8)]
    text = settle.deck(signoff_corner(tmp_path), volts, freqs, 12, 3, 9)
    level = levels(text)
    assert [level[f"sel{k}"] for k in range(3)] == [VDD, VDD, 0]                 # tap 3
    assert [level[f"t{k}"] for k in range(5)] == [VDD, 0, 0, VDD, 0]             # trim 9
    assert "xvco vdd 0 vctrl ph vco_ph v0=0.210000" in text and "f3=2.930000e+09" in text
    # the divider's first fall lags REF's first edge after release by START_LAG, with the tap's frequency
    first_ref = settle.FIRST_REF + settle.PRESET_CYCLES * settle.T_REF
    assert settle.rstb_time(12, freqs[3]) + 3 / freqs[3] == pytest.approx(first_ref + settle.START_LAG, abs=1e-15)
    assert settle.release_time() == pytest.approx(first_ref - 1e-9, abs=1e-15)
    assert f"stop when v(lcount) > {settle.SETTLED_EDGES - 0.5}" in text
    assert "still check at" in text and f"if spread < {settle.STILL_PS:.3e}" in text


# ---- the settling run's figures -------------------------------------------------------------------

def square(t, falls, vdd=VDD, edge=20e-12):
    """A clock that falls at each time of `falls` and rises half a period later (edges `edge` wide)."""
    xs, ys = [t[0]], [vdd]
    for f in falls:            # VDD/2 is crossed exactly at f (falling) and f + T/2 (rising)
        xs += [f - edge / 2, f + edge / 2, f + T / 2 - edge / 2, f + T / 2 + edge / 2]
        ys += [vdd, 0.0, 0.0, vdd]
    return np.interp(t, xs + [t[-1]], ys + [vdd])


def settling_table(errors):
    t = np.arange(0, (settle.PRESET_CYCLES + len(errors) + 4) * T, 2e-12)
    refs = settle.FIRST_REF + T * np.arange(settle.PRESET_CYCLES + len(errors) + 1)
    divs = np.concatenate([refs[:settle.PRESET_CYCLES] + errors[0], refs[settle.PRESET_CYCLES:][:len(errors)] + errors])
    return {"time": t, "ref": square(t, refs), "div": square(t, divs), "vctrl": 0.35 + 0 * t, "xlpf.x": 0.349 + 0 * t}


@pytest.mark.parametrize("worst", [+27e-12, -27e-12])
def test_judge_reads_start_and_lock_phase(worst):
    errors = np.concatenate([[250e-12, 180e-12, 90e-12], np.full(30, 4e-12)])
    errors[-8] = worst
    errors[-3] = -worst / 3                    # a smaller one of the other sign
    fig = settle.judge(settling_table(errors), VDD)
    assert fig["start_phase"] == pytest.approx(250e-12, abs=2e-13)
    # the last REF edge is dropped (its DIV edge may fall after the run): the 16 before it are judged
    assert fig["lock_phase"] == pytest.approx(27e-12, abs=2e-13)
    assert fig["v_c1"] == pytest.approx(0.349) and fig["v_c2"] == pytest.approx(0.35)


def test_judge_ignores_an_error_before_the_last_16_cycles():
    errors = np.concatenate([[250e-12], np.full(10, 4e-12), [60e-12], np.full(20, 4e-12)])
    fig = settle.judge(settling_table(errors), VDD)
    assert fig["lock_phase"] == pytest.approx(4e-12, abs=2e-13)


def test_judge_fails_on_a_short_run_or_a_missing_divider():
    with pytest.raises(MeasureError):
        settle.judge(settling_table(np.full(10, 4e-12)), VDD)
    table = settling_table(np.full(30, 4e-12))
    table["div"] = VDD + 0 * table["div"]
    with pytest.raises(MeasureError):
        settle.judge(table, VDD)


@pytest.mark.parametrize("first, last", [(+1.5e-12, -0.5e-12), (-0.5e-12, +1.5e-12)])
def test_still_spread_is_largest_less_smallest_in_either_order(first, last):
    errors = np.full(settle.JUDGED, 0.5e-12)
    errors[0], errors[-1] = first, last
    assert settle.still_spread(errors) == pytest.approx(2e-12, abs=1e-18)


@pytest.mark.parametrize("errors", [np.full(settle.JUDGED - 1, 1e-12), np.r_[np.full(settle.JUDGED - 1, 1e-12), np.nan], []])
def test_still_spread_refuses_too_few_or_garbled_errors(errors):
    with pytest.raises(MeasureError):
        settle.still_spread(errors)


def test_judge_gives_the_spread_of_the_judged_errors():
    errors = np.concatenate([[250e-12, 40e-12], np.linspace(9e-12, 6e-12, 30)])   # a tail still falling 0.1 ps a cycle
    fig = settle.judge(settling_table(errors), VDD)
    assert fig["spread"] == pytest.approx(15 * 3e-12 / 29, abs=2e-13)


def test_the_still_loop_stops_once_the_errors_have_stopped_moving(tmp_path):
    # DIV lags REF by 10 ps + 40 ps exp(-t/60 ns): the last 16 errors (15 cycles, 60 ns from the first
    # at t1) span under 2 ps once 40 ps exp(-t1/60n) (1 - exp(-1)) < 2 ps, t1 > 60n ln(12.6) = 152 ns, so
    # the check after the last of them, near t1 + 64 ns = 216 ns; checks every 4 cycles from 40 ns
    t_stop = settle.FIRST_REF + 120 * T
    body = "\n".join([f"vref ref 0 PULSE(0.7 0 {settle.FIRST_REF - 10e-12:.4e} 20p 20p 1.98n 4n)",
                       f"bdiv div 0 V = 0.35*(1 + tanh(10*sin(6.2831853*(time - {settle.FIRST_REF:.4e} - 10p - 40p*exp(-time/60n))/4n "
                       "+ 1.5707963)))",
                       f".tran 1p {t_stop:.4e} 0 5p uic", ".control", "set numdgt=12", "stop when time > 40n", "run",
                       *settle.still_loop(VDD, t_stop), "let tend = time[length(time) - 1]", "print tend", ".endc", ".end"])
    (tmp_path / "s.sp").write_text("* still loop\n" + body + "\n")
    import re
    import subprocess
    done = subprocess.run(["ngspice", "-b", "s.sp"], cwd=tmp_path, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, check=False)
    settle.check_log(done.stdout.replace("stop  when time > 4e-08", "stop  when v(lcount) > 15.5"), "still")
    spreads = [float(m[1]) for m in re.finditer(r"still check at \S+ s: spread (\S+) s", done.stdout)]
    tend = float(re.search(r"(?m)^tend\s*=\s*(\S+)", done.stdout)[1])
    assert spreads and spreads[-1] < 2e-12 and all(x >= 2e-12 for x in spreads[:-1])
    assert 212e-9 < tend < 216e-9 + 2 * settle.CHECK_CYCLES * T


# ---- command line -------------------------------------------------------------------------------------

def test_model_argument_runs_the_model_bench(monkeypatch):
    called = []
    monkeypatch.setitem(sys.modules, "blocks", types.SimpleNamespace(model_main=lambda: called.append(1) or 0))
    assert loop.main(["model"]) == 0 and called == [1]


def test_an_unknown_argument_fails():
    with pytest.raises(SystemExit):
        loop.main(["lop"])


# ---- the settling run's log: its own stop is its end ---------------------------------------------

def test_a_run_stopped_by_its_own_condition_passes():
    settle.check_log((CASES / "log_settle_stopped.log").read_text(), "settle")


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("condition met: stop  when v(lcount)", "condition met: stop  when v(other)"),
    lambda text: text.replace("doAnalyses: pause requested", "doAnalyses: pause requested\nError: no such vector v(x)"),
    lambda text: text.replace("doAnalyses: pause requested", "doAnalyses: TRAN:  Timestep too small; time = 1e-9"),
    lambda text: text.replace("Operating point simulation skipped by 'uic',", ""),
])
def test_a_stopped_run_with_another_failure_fails(edit):
    with pytest.raises(ngrun.RunError):
        settle.check_log(edit((CASES / "log_settle_stopped.log").read_text()), "settle")


# ---- the behavioural views of the loop bench, in ngspice (about a second each) -----------------------

def ngspice_measures(tmp_path, body, measures):
    import re
    import subprocess
    deck = "\n".join(["* loop bench views", ".param vdd=0.7", f'.include "{ROOT / "spice" / "behavioural.spice"}"', body,
                      ".control", "run", *measures, ".endc", ".end"]) + "\n"
    (tmp_path / "v.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "v.sp"], cwd=tmp_path, capture_output=True, text=True, check=False)
    ngrun.check_log(done.stdout, "views")
    found = {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+)\s+=\s+(\S+)", done.stdout)}
    names = [line.split()[2] for line in measures]
    if missing := [name for name in names if name not in found]:
        pytest.fail(f"measures {missing} not found")
    return found


def test_vco_ph_and_div_ph_fall_every_n_ring_cycles(tmp_path):
    taps = "v0=0.21 v1=0.25 v2=0.29 v3=0.33 v4=0.37 v5=0.41 v6=0.45 v7=0.49 f0=2.4e9 f1=2.5e9 f2=2.6e9 f3=2.9e9 f4=3.1e9 f5=3.2e9 f6=3.3e9 f7=3.4e9"
    body = "\n".join(["vdd vdd 0 0.7", "vc vctrl 0 PWL(0 0.33 20n 0.33 30n 0.37 100n 0.37)", "vr rstb 0 PWL(0 0 5n 0 5.03n 0.7)",
                      f"xv vdd 0 vctrl ph vco_ph {taps} fnom=3e9", "xd vdd 0 ph rstb div div_ph n=12 fnom=3e9 trst=5.015e-9",
                      "cd div 0 1f", ".tran 1p 50n 0 5p uic"])
    got = ngspice_measures(tmp_path, body, [f"meas tran t{k} when v(div)=0.35 fall={k}" for k in range(1, 11)])
    falls = np.array([got[f"t{k}"] for k in range(1, 11)])
    # before release at the nominal rate (3 GHz / 12): 6.015 - 4 ns; then N/4 = 3 ring cycles after release at 2.9 GHz
    assert falls[0] == pytest.approx(2.015e-9, abs=2e-12)
    assert falls[1] == pytest.approx(5.015e-9 + 3 / 2.9e9, abs=2e-12)
    assert falls[2] - falls[1] == pytest.approx(12 / 2.9e9, abs=1e-12)
    # later, 12 cycles of f(VCTRL) between falls while VCTRL ramps 0.33 -> 0.37 V (2.9 -> 3.1 GHz) from 20 to 30 ns
    t = np.linspace(0, 50e-9, 500001)
    f = np.interp(np.interp(t, [0, 20e-9, 30e-9, 100e-9], [0.33, 0.33, 0.37, 0.37]), [0.33, 0.37], [2.9e9, 3.1e9])
    cycles = np.concatenate(([0], np.cumsum((f[1:] + f[:-1]) / 2 * np.diff(t))))
    for a, b in zip(falls[3:-1], falls[4:]):
        assert np.interp(b, t, cycles) - np.interp(a, t, cycles) == pytest.approx(12, abs=0.01)   # 0.01 cycle = 3 ps


def test_gear_beh_holds_until_lockwin_has_held_eight_edges(tmp_path):
    body = "\n".join(["vdd vdd 0 0.7", "vref ref 0 PULSE(0 0.7 1n 20p 20p 1.98n 4n)",
                      # LOCKWIN high over 5 REF rising edges (13..29 ns), low, then high from 40.5 ns on
                      "vlw lw 0 PWL(0 0 10.5n 0 10.53n 0.7 30.5n 0.7 30.53n 0 40.5n 0 40.53n 0.7)",
                      "vwin win 0 PWL(0 0 5n 0 5.03n 0.7 90n 0.7 90.03n 0)",
                      "xg vdd 0 ref lw win out s gear_beh", "cout out 0 1f", ".tran 1p 95n 0 10p uic"])
    got = ngspice_measures(tmp_path, body, ["meas tran sa find v(s) at=30n", "meas tran sb find v(s) at=38n",
                                            "meas tran sc find v(s) at=88.5n", "meas tran o0 find v(out) at=4n",
                                            "meas tran o1 find v(out) at=66n", "meas tran o2 find v(out) at=74n",
                                            "meas tran o3 find v(out) at=94n"])
    assert got["sa"] == pytest.approx(5, abs=0.01) and got["sb"] == pytest.approx(0, abs=0.01)
    assert got["sc"] == pytest.approx(12, abs=0.01)                       # edges at 41, 45, ... 85 ns (S follows while REF is low)
    assert got["o0"] < 0.05 and got["o3"] < 0.05                          # outside the window: low
    assert got["o1"] > 0.65                                               # seven edges at 65 ns: still held high
    assert got["o2"] < 0.05                                               # the eighth at 69 ns: released


def test_ref_step_places_ref_lag_before_the_next_div_fall(tmp_path):
    body = "\n".join(["vdd vdd 0 0.7",
                      # DIV low at ARM (15 ns), high at 20 ns, falls at 22.01 ns: the trigger
                      "vdiv div 0 PWL(0 0 20n 0 20.02n 0.7 22n 0.7 22.02n 0 24n 0 24.02n 0.7 26n 0.7 26.02n 0)",
                      "varm arm 0 PWL(0 0 15n 0 15.03n 0.7)", "xr vdd 0 div arm rout pfden ref_step lag=150e-12 tref=4e-9",
                      "crout rout 0 1f", ".tran 1p 32n 0 5p uic"])
    got = ngspice_measures(tmp_path, body, ["meas tran r1 when v(rout)=0.35 fall=1", "meas tran r2 when v(rout)=0.35 fall=2",
                                            "meas tran r3 when v(rout)=0.35 fall=3", "meas tran p1 when v(pfden)=0.35 rise=1"])
    trigger = got["r1"]
    assert trigger == pytest.approx(22.01e-9, abs=10e-12)
    assert got["r2"] == pytest.approx(trigger + 4e-9 - 150e-12, abs=2e-12)
    assert got["r3"] - got["r2"] == pytest.approx(4e-9, abs=1e-12)
    assert got["p1"] == pytest.approx(trigger + 1.5e-9, abs=5e-12)


@pytest.mark.parametrize("offset, settled", [(10e-12, True), (-10e-12, True), (35e-12, False), (-35e-12, False)])
def test_lockmon_counts_edges_only_while_the_clocks_are_close(tmp_path, offset, settled):
    # REF falls at 1 ns + 4k ns; DIV `offset` later; thr for 20 ps
    body = "\n".join(["vdd vdd 0 0.7", "vref ref 0 PULSE(0.7 0 1n 20p 20p 1.98n 4n)",
                      f"vdiv div 0 PULSE(0.7 0 {1e-9 + offset:.4e} 20p 20p 1.98n 4n)",
                      "vwin win 0 PWL(0 0 20n 0 20.03n 0.7)", "xm vdd 0 ref div win s lockmon thr=0.01 tau=8e-9",
                      ".tran 1p 70n 0 10p uic"])
    got = ngspice_measures(tmp_path, body, ["meas tran s find v(s) at=68.5n"])
    # REF rises at 3 + 4k ns: 23, 27, ... 63, 67 ns after WIN: 12 edges
    assert got["s"] == (pytest.approx(12, abs=0.01) if settled else pytest.approx(0, abs=0.01))


@pytest.mark.parametrize("offset, settled", [(17e-12, True), (-17e-12, True), (23e-12, False), (-23e-12, False)])
def test_lockmon_reads_the_edges_own_error_with_slow_div_edges(tmp_path, offset, settled):
    # div_ph's DIV falls over about 47 ps (10-90 %) at the PFD's pin, REF over 16 ps: the XOR of the raw
    # waveforms read their overlap as error as well (4-6 ps at 12-16 ps apart, doc/notes/loop-12), so
    # that 17 ps apart read over 20 ps and never counted; 23 ps apart must still not count
    body = "\n".join(["vdd vdd 0 0.7", "vref ref 0 PULSE(0.7 0 1n 20p 20p 1.98n 4n)",
                      f"vdiv div 0 PULSE(0.7 0 {1e-9 + offset - 20e-12:.4e} 60p 60p 1.94n 4n)",
                      "vwin win 0 PWL(0 0 20n 0 20.03n 0.7)", "xm vdd 0 ref div win s lockmon thr=0.01 tau=8e-9",
                      ".tran 1p 70n 0 10p uic"])
    got = ngspice_measures(tmp_path, body, ["meas tran s find v(s) at=68.5n"])
    assert got["s"] == (pytest.approx(12, abs=0.01) if settled else pytest.approx(0, abs=0.01))


# ---- the model comparison's call, with stand-ins for benches/blocks.py and model/loop.py -----------

def stand_ins(monkeypatch, calls):
    from dataclasses import dataclass

    @dataclass
    class LoopValues:
        icp: float
        r: float
        c1: float
        c2: float
        kvco: float
        n: int
        fref: float = 250e6

    def phase_step_response(values, step_s, cycles, v1=0.0, v2=0.0):
        calls.append(dict(values=values, step=step_s, cycles=cycles, v1=v1, v2=v2))
        return stand_in_response(step_s, cycles)

    def pump(corner, folder, trim):
        calls.append(dict(trim=trim))
        return dict(icp_a=24e-6, updn_mismatch=0.01, boost_gain=3.8)

    model = types.ModuleType("model")
    model_loop = types.ModuleType("model.loop")
    model_loop.LoopValues, model_loop.phase_step_response = LoopValues, phase_step_response
    model.loop = model_loop
    monkeypatch.setitem(sys.modules, "model", model)
    monkeypatch.setitem(sys.modules, "model.loop", model_loop)
    monkeypatch.setitem(sys.modules, "blocks", types.SimpleNamespace(
        pump=pump, filter_values=lambda corner: dict(r_ohm=8e3, c1_f=40e-12, c2_f=1e-12)))


def test_model_comparison_calls_the_model_with_this_runs_values(monkeypatch):
    calls = []
    stand_ins(monkeypatch, calls)
    t = np.linspace(0, 60e-9, 60001)
    v_c2 = np.where(t < 15e-9, 0.350, 0.352)                 # VCTRL at the probe (12-14 ns) 0.350 V, 0.352 V at the first edge
    v_c1 = np.where(t < 15e-9, 0.350, 0.3505)
    refs = 16e-9 + 4e-9 * np.arange(11)
    measured = stand_in_response(150e-12, 10)
    measured[4] += 7.5e-12                                   # 5 % of the step
    # the ring ran 0.3 % fast at the probe: 9 MHz / 4.5 GHz/V = 2 mV above its lock voltage
    gap, response, values, v1, v2 = loop.model_comparison(None, None, 7, 4.5e9, 3.009e9, (12e-9, 14e-9), t, v_c1, v_c2, refs, measured)
    assert calls[0] == dict(trim=7)
    call = calls[1]
    assert (call["values"].icp, call["values"].r, call["values"].c1, call["values"].c2) == (24e-6, 8e3, 40e-12, 1e-12)
    assert (call["values"].kvco, call["values"].n, call["values"].fref) == (4.5e9, 12, 250e6)
    assert call["step"] == pytest.approx(150e-12) and call["cycles"] == 10
    assert v1 == pytest.approx(0.3505 - 0.348, abs=1e-9) and v2 == pytest.approx(0.352 - 0.348, abs=1e-9)
    assert gap == pytest.approx(5, rel=1e-6)


def test_model_comparison_fails_without_the_helpers(monkeypatch):
    monkeypatch.setitem(sys.modules, "blocks", None)
    t = np.linspace(0, 60e-9, 601)
    with pytest.raises(ImportError):
        loop.model_comparison(None, None, 7, 4.5e9, 3e9, (12e-9, 14e-9), t, 0 * t, 0 * t, [16e-9, 20e-9], [1e-10, 5e-11])


def test_schedule_at_a_corner_takes_each_taps_window_and_the_corners_start():
    import types
    at = types.SimpleNamespace(name="ff", temp=-40.0, params={"kr": 0.8, "kc": 0.8, "cw": 0.15e-15, "cspine": 50e-15})
    points = [(20, 0), (20, 3), (20, 7)]
    windows, stop = loop.schedule(points, 30e-9, at)
    lengths = [b - a for a, b in windows[2:]]
    assert lengths == pytest.approx([ring.measuring(20, at, 3), ring.measuring(20, at, 7)], rel=1e-12)
    assert lengths[1] < lengths[0] < ring.measuring(20)          # tap 7 faster than tap 3, both under the bound
    assert stop == pytest.approx(30e-9 + 2 * loop.TAP_SETTLE + sum(lengths), rel=1e-12)
    # the first point's two windows follow RING_START (5 ns: the bank's floating plates settle, loop-14)
    assert loop.start_time(at, points) == pytest.approx(loop.RING_START + 2 * ring.measuring(20, at, 0), rel=1e-12)
    assert loop.RING_START == pytest.approx(5e-9)


# ---- ring runs: VCTRL and NBV from the bias's operating point ---------------------------------------

BIAS = {"vpre": np.array([0.2098, 0.2503, 0.2907, 0.3309, 0.3710, 0.4110, 0.4511, 0.4912]), "nbv": 0.29107}


def test_ring_deck_takes_vctrl_and_nbv_from_the_bias_operating_point(tmp_path):
    import re
    points = [(28, 3), (27, 3), (27, 4), (27, 0)]
    text = loop.ring_deck(signoff_corner(tmp_path), points, "band27", 3e-12, BIAS)
    assert "xbias" not in text and " bias\n" not in text                        # no bias cell in the run
    assert re.search(r"(?m)^bnbv nbv_s 0 V=0\.291070\*0\.5\*\(1\+tanh", text)
    assert "rnbv nbv_s nbv 1k" in text and "rvc vc_s vctrl 100" in text
    vc = next(line for line in text.split("\n") if line.startswith("bvc "))
    # VCTRL starts at tap 3's voltage, then steps to tap 4's (+0.0401 V) and down to tap 0's (-0.1612 V)
    assert vc.startswith("bvc vc_s 0 V=0.330900+0.040100*") and "-0.161200*" in vc and vc.count("tanh") == 2
    windows, stop = loop.schedule(points, loop.start_time(signoff_corner(tmp_path), points), signoff_corner(tmp_path))
    # the tap steps are centred TAP_AT into their points' dwells, TAP_SETTLE before their windows
    centres = [float(m) for m in re.findall(r"\(time-([0-9.e+-]+)\)", vc)]
    assert centres == pytest.approx([windows[3][0] - loop.TAP_SETTLE + loop.TAP_AT, windows[4][0] - loop.TAP_SETTLE + loop.TAP_AT], abs=1e-15)
    assert f".tran 1p {stop:.6e} 0 3e-12" in text


@pytest.mark.parametrize("bias", [
    {"vpre": BIAS["vpre"][:7], "nbv": 0.29},                      # a tap missing
    {"vpre": BIAS["vpre"], "nbv": 0.0},                           # NBV at 0 V
    {"vpre": np.r_[BIAS["vpre"][:7], 0.75], "nbv": 0.29},         # above the supply
])
def test_ring_deck_refuses_a_garbled_bias(tmp_path, bias):
    with pytest.raises(BenchError):
        loop.ring_deck(signoff_corner(tmp_path), [(28, 3), (27, 3)], "band27", 3e-12, bias)


def ring_table(points, corner, freqs, vctrls, start=None):
    """A ring run's table: CK at each point's frequency (from its window's start), VCTRL at each point's level."""
    start = loop.start_time(corner, points) if start is None else start
    windows, stop = loop.schedule(points, start, corner)
    t = np.arange(0, stop + 0.1e-9, 0.5e-12)
    begins = [0.0] + [w[0] - (loop.TAP_SETTLE if points[k][1] != points[k - 1][1] else loop.BAND_SETTLE) + 0.1e-9
                      for k, w in zip(range(1, len(points)), windows[2:])]
    phase, vctrl, now = np.zeros_like(t), np.zeros_like(t), 0.0
    for k, begin in enumerate(begins):
        end = begins[k + 1] if k + 1 < len(begins) else t[-1] + 1
        inside = (t >= begin) & (t < end)
        phase[inside] = now + freqs[k] * (t[inside] - begin)
        vctrl[inside] = vctrls[k]
        now += freqs[k] * (min(end, t[-1]) - begin)
    return {"time": t, "ck": VDD * (0.5 + 0.5 * np.clip(4 * np.sin(2 * np.pi * phase), -1, 1)), "vctrl": vctrl}


def test_read_points_reads_each_point_and_checks_vctrl_against_the_bias(tmp_path):
    at = signoff_corner(tmp_path)
    points = [(28, 3), (27, 3), (27, 4)]
    freqs, vctrls = [3.02e9, 2.86e9, 3.10e9], [BIAS["vpre"][3], BIAS["vpre"][3], BIAS["vpre"][4]]
    table = ring_table(points, at, freqs, vctrls)
    found = loop.read_points(table, VDD, points, loop.start_time(at, points), at, BIAS["vpre"])
    assert [f for _, f in found] == pytest.approx(freqs, rel=2e-4)
    assert [v for v, _ in found] == pytest.approx(vctrls, abs=1e-9)
    # VCTRL 5 mV off the bias's tap voltage (inside ring.TAP_TOLERANCE, outside kvco's): not there
    off = ring_table(points, at, freqs, [vctrls[0], vctrls[1], vctrls[2] + 5e-3])
    loop.read_points(off, VDD, points, loop.start_time(at, points), at)                  # without the bias's
    with pytest.raises(ngrun.RunError, match="not the bias"):
        loop.read_points(off, VDD, points, loop.start_time(at, points), at, BIAS["vpre"])


def test_settling_run_steps_from_40_ps_down_and_from_10_ps_below_0_c():
    # div_ph's step guard lets the run start at 40 ps; a stalled run is repeated at half the limit. ff -40 C
    # stalled at 40 and 20 ps with the guard too (loop-11, loop-12): below 0 C the run starts at 10 ps
    for temp in (25.0, 125.0, 0.0):
        assert settle.steps(types.SimpleNamespace(temp=temp)) == pytest.approx([40e-12, 20e-12, 10e-12, 5e-12])
    assert settle.steps(types.SimpleNamespace(temp=-40.0)) == pytest.approx([10e-12, 5e-12])
    assert settle.steps(types.SimpleNamespace(temp=-0.5)) == pytest.approx([10e-12, 5e-12])


def test_div_ph_step_guard_comes_before_each_div_edge(tmp_path):
    # the guard GD is DIV's edge `early` sooner, at the ring's nominal rate, falling and rising; DIV keeps its own times
    taps = "v0=0.21 v1=0.25 v2=0.29 v3=0.33 v4=0.37 v5=0.41 v6=0.45 v7=0.49 f0=3e9 f1=3e9 f2=3e9 f3=3e9 f4=3e9 f5=3e9 f6=3e9 f7=3e9"
    body = "\n".join(["vdd vdd 0 0.7", "vc vctrl 0 0.33", "vr rstb 0 PWL(0 0 5n 0 5.03n 0.7)",
                      f"xv vdd 0 vctrl ph vco_ph {taps} fnom=3e9", "xd vdd 0 ph rstb div div_ph n=12 fnom=3e9 trst=5.015e-9 early=50e-12",
                      "cd div 0 1f", ".tran 1p 20n 0 2p uic"])
    got = ngspice_measures(tmp_path, body, [f"meas tran {w}{e}{k} when v({n})=0.35 {e}={k} td=5.5n"
                                             for w, n in (("d", "div"), ("g", "xd.gd")) for e in ("fall", "rise") for k in (1, 2)])
    for e in ("fall", "rise"):
        for k in (1, 2):
            assert got[f"d{e}{k}"] - got[f"g{e}{k}"] == pytest.approx(50e-12, abs=1e-12)
    assert got["dfall1"] == pytest.approx(5.015e-9 + 3 / 3e9, abs=2e-12)          # DIV's own edge: N/4 cycles after release
    assert got["drise1"] == pytest.approx(5.015e-9 + 3 / 3e9 + 2e-9, abs=2e-12)


SUPPLIES = "\n".join([".subckt top VDD VSS A Y", "xa VDD VSS A M inv", "xb VSS VDD M Y inv", "xc VDD VSS M Y inv",
                      "cl Y VSS 1f", ".ends top", "xother VDD VSS A Y inv"])


def test_metered_puts_each_instance_on_vdd_behind_its_own_meter():
    text, names = loop.metered(SUPPLIES, "top")
    assert names == ["xa", "xc"]                                    # xb's first pin is VSS; xother is outside
    lines = text.split("\n")
    assert lines[1:5] == ["vm_xa VDD VDD_xa 0", "xa VDD_xa VSS A M inv", "xb VSS VDD M Y inv", "vm_xc VDD VDD_xc 0"]
    assert lines[5] == "xc VDD_xc VSS M Y inv" and lines[-1] == "xother VDD VSS A Y inv"
    with pytest.raises(loop.BenchError, match="no .subckt vco"):
        loop.metered(SUPPLIES, "vco")
    with pytest.raises(loop.BenchError, match="no .ends"):
        loop.metered(SUPPLIES.replace(".ends top", ""), "top")
    with pytest.raises(loop.BenchError, match="no instance on VDD"):
        loop.metered(SUPPLIES.replace("xa VDD", "xa VSS").replace("xc VDD", "xc VSS"), "top")


def test_meters_name_the_top_and_the_vco_blocks():
    found = dict(loop.meters(GCNT))
    assert found["xbias"] == "i(v.xdut.vm_xbias)" and found["xvco"] == "i(v.xdut.vm_xvco)"
    assert found["xvco.xvco_v2i"] == "i(v.xdut.xvco.vm_xvco_v2i)"
    assert sum(name.startswith("xvco.xvco_stage") for name in found) == 4
    assert sum(name.startswith("xvco.xtapbuf") for name in found) == 8
    assert "xgcnt" not in found                                      # the idle counter is a load here, not a block


def test_block_powers_from_meters_and_the_rest():
    t = np.linspace(0, 10e-9, 101)
    table = {"idd": -np.full_like(t, 3e-3), "xa": np.full_like(t, 1e-3), "xb": np.where(t < 5e-9, 0.0, 2e-3),
             "xb.inner": np.full_like(t, 0.5e-3)}
    power, rest = loop.block_powers(t, table, 0.7, 0, 10e-9, ["xa", "xb", "xb.inner"])
    assert power["xa"] == pytest.approx(0.7e-3) and power["xb"] == pytest.approx(0.7e-3, rel=0.02)
    assert power["xb.inner"] == pytest.approx(0.35e-3)
    assert rest == pytest.approx(2.1e-3 - 1.4e-3, abs=0.02e-3)      # the inner meter is inside xb, not added again
    with pytest.raises(loop.BenchError, match="no meter for xc"):
        loop.block_powers(t, table, 0.7, 0, 10e-9, ["xa", "xc"])


def test_transistor_deck_holds_nbv_at_its_preset_while_the_ring_starts(tmp_path):
    slow = {"xcp.ng": 0.3, "xcp.pb": 0.41, "xcp.vrep": 0.352, "nbv": 0.291, "xbias.end": 0.7}
    text, _ = loop.transistor_deck(signoff_corner(tmp_path), GCNT, band=5, trim=11, tap=3, v_c1=0.35, v_c2=0.351,
                                   step=3e-12, slow_nodes=slow)
    assert "vnbvhold nbv_hold 0 DC 0.29100" in text and "snbvhold xdut.nbv nbv_hold nbv_gate 0 nbv_sw" in text
    assert f"PWL(0 1 {loop.NBV_HOLD:.4e} 1 {loop.NBV_HOLD + 50e-12:.4e} 0)" in text
    assert loop.NBV_HOLD < loop.RELEASE                                          # let go before the divider runs
    bare, _ = loop.transistor_deck(signoff_corner(tmp_path), GCNT, band=5, trim=11, tap=3, v_c1=0.35, v_c2=0.351, step=3e-12)
    assert "snbvhold" not in bare
