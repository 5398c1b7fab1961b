"""benches/osc.py: the band the search picks, the drift margin, the divider's clock phase, kvco_min, and
the drift run's schedule in benches/ring.py (supply steps, pins that follow them, the temperature check)."""

import math
import re

import numpy as np
import pytest

import measure
import ngrun
import osc
import ring

VDD = 0.7
# 32 rising band frequencies at the search tap, 1/f linear in the code: 1.3 to 4.1 GHz
F3 = 1 / np.linspace(1 / 1.3e9, 1 / 4.1e9, 32)


@pytest.mark.parametrize("target", [2.0e9, 2.25e9, 2.5e9, 2.75e9, 3.0e9, F3[17], F3[17] * (1 - 1e-9)])
def test_pick_band_is_the_fastest_band_not_above_target(target):
    fastest = max(b for b in range(32) if F3[b] <= target)
    assert osc.pick_band(F3, target) == fastest


def test_pick_band_ends_at_the_code_range():
    assert osc.pick_band(F3, 1.0e9) == 0          # every band too fast: the search ends on band 0
    assert osc.pick_band(F3, 9.0e9) == 31         # every band slow enough: band 31


def test_pick_band_follows_the_search_not_a_scan_on_bands_that_do_not_rise():
    # band 16 is (wrongly) faster than target while 17..31 are not: MSB first, the search tries 16,
    # refuses it, and never looks above; a scan for the fastest band not above target would say 31
    f = np.full(32, 1.0e9)
    f[16] = 3.5e9
    assert osc.pick_band(f, 3.0e9) == 15


@pytest.mark.parametrize("bad", [F3[:31], np.r_[F3[:5], np.nan, F3[6:]], "garbled"])
def test_pick_band_refuses_a_missing_or_garbled_table(bad):
    with pytest.raises(measure.MeasureError):
        osc.pick_band(bad, 2.5e9)


def test_drift_margin_known_answer():
    # N = 10 (2.5 GHz): V_lo 2.4 GHz, V_hi 2.7 GHz: margins ln(2.7/2.5) = 7.70 %, ln(2.5/2.4) = 4.08 %
    # N = 12 (3.0 GHz): V_lo 2.95 GHz, V_hi 3.06 GHz: ln(3.06/3) = 1.98 %, ln(3/2.95) = 1.68 %
    cases = [(10, 1.05, 2.4e9, 2.7e9), (12, 0.95, 2.95e9, 3.06e9)]
    margin, at = osc.drift_margin(cases)
    assert margin == pytest.approx(100 * math.log(3 / 2.95) - 100 / 64, rel=1e-12)
    assert at == cases[1]


def test_drift_margin_is_negative_when_the_band_cannot_reach_its_target():
    # the band drifted up: at V_lo it already runs 8 % above the 2.0 GHz target
    margin, _ = osc.drift_margin([(8, 0.95, 2.16e9, 2.5e9)])
    assert margin == pytest.approx(100 * math.log(2.0 / 2.16) - 100 / 64, rel=1e-12)
    assert margin < -9


@pytest.mark.parametrize("order", [1, -1])
def test_drift_margin_takes_the_worst_in_either_order(order):
    cases = [(9, 1.05, 2.10e9, 2.40e9),      # 2.25 GHz: 6.45 % and 6.90 % -> 6.45 %
             (9, 0.95, 2.20e9, 2.30e9),      # 2.2 % and 2.25 % -> 2.20 %
             (11, 1.05, 2.70e9, 2.90e9)]     # 2.75 GHz: 5.31 % and 1.83 % -> 1.83 %
    margin, at = osc.drift_margin(cases[::order])
    assert at == cases[2]
    assert margin == pytest.approx(100 * math.log(2.75 / 2.70) - 100 / 64, rel=1e-12)


@pytest.mark.parametrize("cases", [[], [(10, 1.05, 2.4e9)], [(10, 1.05, float("nan"), 2.7e9)],
                                   [(10, 1.05, 2.7e9, 2.4e9)], [(10, 1.05, 0.0, 2.4e9)]])
def test_drift_margin_refuses_missing_or_garbled_cases(cases):
    with pytest.raises(measure.MeasureError):
        osc.drift_margin(cases)


def test_kvco_min_known_answer():
    # every band: taps 0, 3, 7 at 0.21, 0.33, 0.49 V; 2.0, 2.3, 2.7 GHz: f at tap 4 = 2.3 + 0.4/4 = 2.4 GHz,
    # Kvco = 0.7 GHz / 0.28 V = 2.5 GHz/V: Kvco/f = 1.0417 /V; band 9 is flatter (2.0 to 2.56 GHz)
    table = {b: {0: (0.21, 2.0e9, 4.0e9), 3: (0.33, 2.3e9, 4.6e9), 7: (0.49, 2.7e9, 5.4e9)} for b in range(32)}
    table[9][7] = (0.49, 2.56e9, 5.12e9)
    assert osc.kvco_min(table) == pytest.approx(0.56e9 / 0.28 / (2.3e9 + 0.26e9 / 4), rel=1e-12)


def test_phase_of_the_divider_clock_is_continuous():
    text = osc.phase_pwl([(1e-9, 1e9), (11e-9, 4e9)], 21e-9)
    values = [float(x) for x in text.split()]
    t, phase = np.array(values[0::2]), np.array(values[1::2])
    assert list(t) == pytest.approx([0, 1e-9, 11e-9, 21e-9], abs=1e-18)
    assert list(phase) == pytest.approx([0, 0, 10, 50], abs=1e-9)


def test_divider_plan_keeps_each_ratio_long_enough():
    ratios, resets, gates, reads, stop = osc.divider_plan(2e9, count=True)
    assert [n for _, _, n in ratios] == osc.RATIOS
    for (start, end, n) in ratios:
        # RSTB low 1 ns; the first edge on the 10th cycle after release at the latest, a whole period
        # after it, and a cycle to spare
        assert (end - start - 1e-9) * 2e9 == pytest.approx(11 + n)
    assert len(gates) == 2 and all(b > a for a, b in gates) and all(r > b for (a, b), r in zip(gates, reads))
    assert gates[0][1] - gates[0][0] != pytest.approx(gates[1][1] - gates[1][0])
    assert stop > reads[-1]


def test_supply_wave_steps_to_each_scale():
    wave = ring.supply_wave(VDD, [(0.0, 1.05), (40e-9, 0.95)])
    expr = wave.split("V=", 1)[1].replace("time", "t")
    at = lambda t: eval(expr, {"tanh": math.tanh, "t": t})
    assert at(20e-9) == pytest.approx(VDD * 1.05, rel=1e-6)
    assert at(60e-9) == pytest.approx(VDD * 0.95, rel=1e-6)
    assert at(0.0) < 0.01


def pwl_points(wave):
    values = [float(x) for x in wave[4:-1].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_pin_follows_the_supply_step_while_high():
    supply = [(0.0, 1.05), (40e-9, 0.95)]
    t, v = pwl_points(ring.pin_wave(VDD, [(0.0, 1), (50e-9, 0)], 0, supply))
    level = lambda when: np.interp(when, t, v)
    assert level(1.0e-9) == 0                                    # low until EN_AT
    assert level(20e-9) == pytest.approx(VDD * 1.05)
    assert level(45e-9) == pytest.approx(VDD * 0.95)
    assert level(55e-9) == 0
    assert np.all(np.diff(t) >= 0)


def test_windows_add_the_supply_settling_where_the_supply_steps():
    points = [(5, 0), (5, 7), (5, 7)]
    plain, _ = ring.windows(points, first=10e-9)
    stepped, _ = ring.windows(points, first=10e-9, scales=[1.05, 1.05, 0.95])
    assert stepped[1] == pytest.approx(plain[1], abs=1e-18)
    assert stepped[2][0] - plain[2][0] == pytest.approx(ring.SUPPLY_SETTLE, abs=1e-18)


def test_first_dwell_waits_longer_when_cold():
    assert ring.first_dwell(-40, 0) - ring.first_dwell(125, 0) == pytest.approx(ring.START_COLD - ring.START_WARM)
    assert ring.first_dwell(25, 0) == pytest.approx(ring.START_WARM + ring.measuring(0))



def tt_corner(tmp_path, temp):
    """A tt corner at `temp` whose header and netlist are empty files in tmp_path."""
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("*\n")
    return ngrun.Corner({"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                         "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": str(temp), "SIGNOFF_CORNER": "tt",
                         "SIGNOFF_KR": "1", "SIGNOFF_KC": "1", "SIGNOFF_CW": "0.15e-15", "SIGNOFF_CSPINE": "50e-15"})

def test_the_deck_overrides_the_corners_temperature(tmp_path):
    corner = tt_corner(tmp_path, 125)
    text, _ = ring.deck(corner, [(3, 0), (3, 7)], divider=False, first=10e-9, scales=[1.05, 0.95], temp=-40)
    lines = text.split("\n")
    header = next(i for i, line in enumerate(lines) if "header.spice" in line)
    assert lines.index(".temp -40") > header               # after the corner's own .temp, so it wins
    assert "(1.05+(-0.1)*" in next(line for line in lines if line.startswith("bvdd "))


@pytest.mark.parametrize("log, ok", [("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n", True),
                                     ("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n", False),
                                     ("no temperature stated\n", False)])
def test_check_temp(log, ok):
    if ok:
        ring.check_temp(log, 125, "drift")
    else:
        with pytest.raises(ngrun.RunError, match="drift"):
            ring.check_temp(log, 125, "drift")


def test_band_points_cover_every_band_at_one_tap_up_then_down():
    assert osc.band_points(0, 0) == [(b, 0) for b in range(32)]
    assert osc.band_points(3, 1) == [(b, 3) for b in range(31, -1, -1)]


def test_drift_is_not_measured_at_an_inner_temperature(capsys):
    class Inner:
        temp = 25.0
    assert osc.drift(Inner(), None, None) is None
    said = capsys.readouterr().out
    assert said.startswith("# drift_margin_pct: not measured at 25 C")
    assert not re.search(r"(?m)^\w+ = ", said)          # a comment, and no figure


def test_a_falling_tap_is_given_longer_to_settle():
    up, _ = ring.windows([(5, 0), (5, 7)], first=10e-9)
    down, _ = ring.windows([(5, 7), (5, 0)], first=10e-9)
    assert down[1][0] - up[1][0] == pytest.approx(ring.TAP_SETTLE_DOWN - ring.TAP_SETTLE, abs=1e-18)


def test_divider_decks_carry_the_counter_only_where_it_is_read(tmp_path):
    corner = tt_corner(tmp_path, 25)
    slow, slow_vectors = osc.divider_deck(corner, 1e9, osc.divider_plan(1e9, False), False, "div_slow", 3e-12)
    fast, fast_vectors = osc.divider_deck(corner, 5e9, osc.divider_plan(5e9, True), True, "div_fast", 3e-12)
    for text in (slow, fast):
        assert "xtb vdd 0 ring ck tapbuf" in text and "xdiv vdd 0 ck p0 p1 p2 rstb div div" in text
        assert "rring ring_s ring 1k" in text                  # the source drives through an impedance
        assert "xvco" not in text and "xbias" not in text      # the divider on its own
    assert "gcnt" not in slow.replace("cgcnt ck 0", "") and "cgcnt ck 0 {0.25f*kc}" in slow
    assert "xgcnt vdd 0 ck rstb gate c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 gcnt" in fast
    assert slow_vectors == ["ck", "div"] and fast_vectors[:3] == ["ck", "div", "gate"]


@pytest.mark.parametrize("first, again", [(1.000e9, 1.0004e9), (1.0004e9, 1.000e9)])
def test_check_start_passes_within_its_tolerance_in_either_order(first, again):
    osc.check_start(first, again, (0, 0))


@pytest.mark.parametrize("first, again", [(0.990e9, 1.000e9), (1.000e9, 0.990e9), (1.000e9, 1.0006e9)])
def test_check_start_fails_a_start_cut_short_in_either_order(first, again):
    with pytest.raises(ngrun.RunError, match="band 0, tap 0 .* had not settled"):
        osc.check_start(first, again, (0, 0))


@pytest.mark.parametrize("first, again", [(float("nan"), 1e9), (1e9, 0.0), (-1e9, 1e9)])
def test_check_start_refuses_a_missing_frequency(first, again):
    with pytest.raises(measure.MeasureError):
        osc.check_start(first, again, (0, 0))


def test_the_counter_runs_without_the_divider(tmp_path):
    corner = tt_corner(tmp_path, 25)
    plan = osc.divider_plan(5e9, True, divide=False)
    ratios, resets, gates, reads, stop = plan
    assert ratios == [] and len(gates) == 2 and len(resets) == 2
    assert stop - (2.5e-9 * 2 + sum(osc.COUNT_WINDOWS)) == pytest.approx(gates[0][0] - 1.5e-9, rel=1e-12)
    together = osc.divider_plan(5e9, True)
    assert 2e-9 <= resets[0] < 2e-9 + 1 / 5e9                # within a CK cycle of 2 ns
    assert (together[1][-2] - resets[0]) * 5e9 == pytest.approx(round((together[1][-2] - resets[0]) * 5e9), abs=1e-6)  # at the same CK phase
    text, vectors = osc.divider_deck(corner, 5e9, plan, True, "gcnt_fast", 3e-12)
    assert "xgcnt vdd 0 ck rstb gate" in text and "xdiv" not in text and f"cdivck ck 0 {osc.DIV_CK_LOAD}" in text
    assert "vp0" not in text                               # no ratio pins without the divider
    assert vectors == ["ck", "gate"] + [f"c{k}" for k in range(10)]


def test_the_band_deck_holds_the_bias_by_its_operating_point(tmp_path):
    corner = tt_corner(tmp_path, 125)
    sources = {1.0: {"vpre": np.array([0.2101, 0.2513, 0.2920, 0.3324, 0.3726, 0.4127, 0.4529, 0.4931]), "nbv": 0.2566}}
    points = [(0, 0), (1, 0), (1, 3), (0, 0)]
    text, stop = ring.deck(corner, points, divider=False, first=10e-9, sources=sources)
    assert "xbias" not in text and "ven" not in text and "vsel0" not in text and "vgate" not in text
    assert "xvco vdd 0 vctrl nbv b0 b1 b2 b3 b4 ip in qp qn ck vco" in text and "xout vdd 0 dbl clkout outbuf" in text
    assert f"rnbv nbv_s nbv {ring.NBV_R}" in text and f"cnbv nbv 0 {ring.NBV_C}" in text and "V=0.256600*" in text
    assert f"rvc vc_s vctrl {ring.VCTRL_R}" in text and f"cvc vctrl 0 {ring.VCTRL_C}" in text
    # VCTRL steps to tap 3's VPRE where the third point begins, and back to tap 0's where the fourth does
    expr = next(line for line in text.split("\n") if line.startswith("bvc ")).split("V=", 1)[1].replace("time", "t")
    at = lambda t: eval(expr, {"tanh": math.tanh, "t": t})
    begins = ring.changes(points, first=10e-9, corner=corner, bias=False)
    assert at(begins[2] - 0.1e-9) == pytest.approx(0.2101, abs=1e-6)
    assert at(begins[3] - 0.1e-9) == pytest.approx(0.3324, abs=1e-6)
    assert at(stop) == pytest.approx(0.2101, abs=1e-6)
    assert stop == pytest.approx(ring.windows(points, first=10e-9, corner=corner, bias=False)[1], abs=1e-18)
    with pytest.raises(ValueError):
        ring.deck(corner, points, divider=True, first=10e-9, sources=sources)
    with pytest.raises(ValueError, match="no operating point of the bias at the supply scale"):
        ring.deck(corner, points[:2], divider=False, first=10e-9, scales=[1.05, 0.95], sources=sources)


# the drift run without the bias cell: the bias's operating point at each supply (ring.bias_taps)
OP_UP = {"vpre": np.array([0.2201, 0.2625, 0.3048, 0.3470, 0.3890, 0.4311, 0.4731, 0.5153]), "nbv": 0.3089}
OP_DOWN = {"vpre": np.array([0.1992, 0.2375, 0.2757, 0.3138, 0.3519, 0.3899, 0.4280, 0.4661]), "nbv": 0.3082}


def test_the_drift_deck_steps_vctrl_and_nbv_with_the_supply(tmp_path):
    corner = tt_corner(tmp_path, 125)
    points, scales = [(18, 0), (18, 7), (18, 7), (18, 0)], [1.05, 1.05, 0.95, 0.95]
    text, stop = ring.deck(corner, points, divider=False, first=10e-9, scales=scales, temp=-40,
                           sources={1.05: OP_UP, 0.95: OP_DOWN})
    assert "xbias" not in text and "ven" not in text
    begins = ring.changes(points, first=10e-9, scales=scales, corner=corner, bias=False)
    line = lambda name: next(l for l in text.split("\n") if l.startswith(name + " "))
    value = lambda name, t: eval(line(name).split("V=", 1)[1].replace("time", "t"), {"tanh": math.tanh, "t": t})
    # the bench supply, VCTRL and NBV: at the operating point of the supply up, then of the supply down
    assert value("bvdd", begins[1] + 0.5e-9) == pytest.approx(0.7 * 1.05, rel=1e-6)
    assert value("bvdd", begins[2] + 1.5e-9) == pytest.approx(0.7 * 0.95, rel=1e-6)
    assert value("bvc", begins[1] - 0.1e-9) == pytest.approx(OP_UP["vpre"][0], abs=1e-6)
    assert value("bvc", begins[2] - 0.5e-9) == pytest.approx(OP_UP["vpre"][7], abs=1e-6)
    assert value("bvc", begins[3] - 0.1e-9) == pytest.approx(OP_DOWN["vpre"][7], abs=1e-6)
    assert value("bvc", stop) == pytest.approx(OP_DOWN["vpre"][0], abs=1e-6)
    assert value("bnbv", begins[2] - 0.5e-9) == pytest.approx(OP_UP["nbv"], abs=1e-6)
    assert value("bnbv", stop) == pytest.approx(OP_DOWN["nbv"], abs=1e-6)
    # VCTRL and NBV step with the supply, centred where the supply's step is
    centre = begins[2] + ring.SUPPLY_DELAY
    assert value("bvdd", centre) == pytest.approx(0.7, rel=1e-6)
    assert value("bvc", centre) == pytest.approx((OP_UP["vpre"][7] + OP_DOWN["vpre"][7]) / 2, abs=1e-6)
    assert value("bnbv", centre) == pytest.approx((OP_UP["nbv"] + OP_DOWN["nbv"]) / 2, abs=1e-6)
    # the supply step is given SUPPLY_SETTLE_SOURCES, not the bias's SUPPLY_SETTLE
    assert begins[3] - begins[2] == pytest.approx(ring.SETTLE + ring.SUPPLY_SETTLE_SOURCES + ring.measuring(18, corner, 7, 0.95), abs=1e-18)
    assert ring.SUPPLY_SETTLE_SOURCES < ring.SUPPLY_SETTLE


def test_drift_runs_without_the_bias_cell_at_the_other_end(monkeypatch, capsys):
    class Corner:
        temp, name = 125.0, "tt"
    seen = {}
    def run(corner, folder, points, name, divider, scales, temp, bias, start, lock):
        seen.update(points=points, scales=scales, temp=temp, bias=bias, divider=divider, start=start, lock=lock)
        return [(0.3, 2.0e9 if k == 0 else 3.5e9, 0.0) for _, k in points]
    monkeypatch.setattr(ring, "run", run)
    table = {b: {ring.TAP: (0.0, F3[b], 0.0)} for b in range(32)}
    margin = osc.drift(Corner(), None, table)
    assert seen["bias"] is False and seen["divider"] is False and seen["temp"] == -40 and seen["start"] == osc.DRIFT_START
    assert seen["lock"] is True                            # NBV as in lock: PRE low, the bypass open
    assert sorted(set(seen["scales"])) == [0.95, 1.05]
    assert margin == pytest.approx(100 * min(math.log(3.5 / 3.0), math.log(2.0 / 2.0)) - 100 / 64, rel=1e-9)


def test_bias_taps_sweeps_the_supply_to_its_scale(tmp_path, monkeypatch):
    seen = {}
    def run_analysis(text, folder, name, values=(), files=(), fast=True):
        seen.setdefault("text", text)                      # the eight taps' deck, before any fallback
        seen.setdefault("name", name)
        raise ngrun.RunError("stop here")
    monkeypatch.setattr(ring.spicerun, "run_analysis", run_analysis)
    with pytest.raises(ngrun.RunError):
        ring.bias_taps(tt_corner(tmp_path, 125), tmp_path, temp=-40, scale=0.95, name="drift_bias_taps_x0.95")
    text = seen["text"]
    assert seen["name"] == "drift_bias_taps_x0.95" and ".temp -40" in text
    # from the corner's own operating point down to 0.665 V, the select pins following the supply
    assert "vdd vdd 0 DC 0.7\n" in text and "dc vdd 0.7 0.665 -0.007\n" in text
    assert "es0_5 sel0_5 0 vdd 0 1" in text and "vs1_5 sel1_5 0 DC 0" in text and "es2_5 sel2_5 0 vdd 0 1" in text
    for bad in (0.0, 2.0, float("nan"), "0.95", None):
        with pytest.raises(ValueError):
            ring.bias_taps(tt_corner(tmp_path, 125), tmp_path, scale=bad)


@pytest.mark.parametrize("ended, ok", [(0.665, True), (0.6717, False), (0.7, False)])
def test_bias_taps_reads_the_end_of_the_sweep_and_nowhere_else(tmp_path, monkeypatch, ended, ok):
    vpre = [0.1992, 0.2375, 0.2757, 0.3138, 0.3519, 0.3899, 0.4280, 0.4661]
    def run_analysis(text, folder, name, values=(), files=(), fast=True):
        found = {"supply": [ended]} | {f"vpre{k}": [v] for k, v in enumerate(vpre)} | {f"nbv{k}": [0.3082] for k in range(8)}
        assert sorted(values) == sorted(found)
        return found, "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
    monkeypatch.setattr(ring.spicerun, "run_analysis", run_analysis)
    if ok:
        found = ring.bias_taps(tt_corner(tmp_path, 125), tmp_path, temp=-40, scale=0.95)
        assert list(found["vpre"]) == vpre and found["nbv"] == pytest.approx(0.3082)
    else:
        with pytest.raises(measure.MeasureError, match="the sweep ended at"):
            ring.bias_taps(tt_corner(tmp_path, 125), tmp_path, temp=-40, scale=0.95)


def fake_op(monkeypatch, vpre, nbv):
    def run_analysis(text, folder, name, values=(), files=(), fast=True):
        found = {f"v(vpre{k})": [v] for k, v in enumerate(vpre)} | {f"v(nbv{k})": [v] for k, v in enumerate(nbv)}
        if missing := [name for name in values if name not in found]:
            raise ngrun.RunError(f"'{missing[0]}' was never printed")
        return found, "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"
    monkeypatch.setattr(ring.spicerun, "run_analysis", run_analysis)


VPRE_TT125 = [0.21008, 0.25126, 0.29196, 0.33235, 0.37256, 0.41271, 0.45287, 0.49312]


def test_bias_taps_reads_every_tap(tmp_path, monkeypatch):
    corner = tt_corner(tmp_path, 125)
    fake_op(monkeypatch, VPRE_TT125, [0.25660] * 7 + [0.256601])
    found = ring.bias_taps(corner, tmp_path)
    assert list(found["vpre"]) == VPRE_TT125 and found["nbv"] == pytest.approx(0.25660, abs=1e-9)


@pytest.mark.parametrize("vpre, nbv, why", [
    (VPRE_TT125[:3] + [VPRE_TT125[4], VPRE_TT125[3]] + VPRE_TT125[5:], [0.2566] * 8, "does not rise"),   # taps 3 and 4 swapped
    ([v + 0.08 for v in VPRE_TT125], [0.2566] * 8, "not at the taps"),                                   # the ladder off
    (VPRE_TT125, [0.2566] * 7 + [0.2576], "NBV is not one level"),
    (VPRE_TT125, [0.2566] * 7 + [float("nan")], "NBV is not one level"),
    (VPRE_TT125[:7], [0.2566] * 8, "never printed"),                                                   # a tap missing
])
def test_bias_taps_refuses_a_wrong_or_missing_point(tmp_path, monkeypatch, vpre, nbv, why):
    corner = tt_corner(tmp_path, 125)
    fake_op(monkeypatch, vpre, nbv)
    with pytest.raises((measure.MeasureError, ngrun.RunError), match=why):
        ring.bias_taps(corner, tmp_path)


def test_bias_taps_deck_loads_each_cell_with_the_ring_s_v2i(tmp_path, monkeypatch):
    seen = {}
    def run_analysis(text, folder, name, values=(), files=(), fast=True):
        seen.setdefault("text", text)
        seen.setdefault("fast", fast)
        raise ngrun.RunError("stop here")
    monkeypatch.setattr(ring.spicerun, "run_analysis", run_analysis)
    with pytest.raises(ngrun.RunError):
        ring.bias_taps(tt_corner(tmp_path, 125), tmp_path, temp=-40)
    text = seen["text"]
    assert seen["fast"] is False                           # gmin stepping first: source stepping alone took 155 s cold
    assert text.count(" bias\n") == 8 and text.count(" vco_v2i\n") == 8 and " lpf\n" not in text   # no lpf in osc's cells
    assert "xv2i3 vdd 0 vpre3 nbv3 vn3 vp3 vco_v2i" in text
    assert "vs0_5 sel0_5 0 DC 0.7" in text and "vs1_5 sel1_5 0 DC 0" in text and "vs2_5 sel2_5 0 DC 0.7" in text
    assert ".temp -40" in text


def test_bias_taps_falls_back_to_a_deck_a_tap_when_the_eight_fail(tmp_path, monkeypatch):
    names = []
    def run_analysis(text, folder, name, values=(), files=(), fast=True):
        names.append(name)
        if name == "bias_taps":
            raise ngrun.RunError("bias_taps: Error: Transient op failed, timestep too small")
        tap = int(name.rsplit("tap", 1)[1])
        assert text.count(" bias\n") == 1 and f"xv2i{tap} vdd 0 vpre{tap} nbv{tap} vn{tap} vp{tap} vco_v2i" in text
        assert sorted(values) == sorted([f"v(vpre{tap})", f"v(nbv{tap})"])
        return {f"v(vpre{tap})": [VPRE_TT125[tap]], f"v(nbv{tap})": [0.2566]}, "Doing analysis at TEMP = 125.000000\n"
    monkeypatch.setattr(ring.spicerun, "run_analysis", run_analysis)
    found = ring.bias_taps(tt_corner(tmp_path, 125), tmp_path)
    assert names == ["bias_taps"] + [f"bias_taps_tap{k}" for k in range(8)]
    assert list(found["vpre"]) == VPRE_TT125 and found["nbv"] == pytest.approx(0.2566)
    def failing(text, folder, name, values=(), files=(), fast=True):
        raise ngrun.RunError(f"{name}: failed")
    monkeypatch.setattr(ring.spicerun, "run_analysis", failing)
    with pytest.raises(ngrun.RunError, match="bias_taps_tap0"):                  # a tap that fails on its own fails
        ring.bias_taps(tt_corner(tmp_path, 125), tmp_path)


@pytest.mark.parametrize("temp, steps", [(-40, [2.5e-12, 2e-12, 1e-12]), (125, [3e-12, 2e-12])])
def test_a_run_without_the_bias_steps_at_2p5_ps_when_cold_and_falls_back_finer(tmp_path, monkeypatch, temp, steps):
    seen = {}
    monkeypatch.setattr(ring, "bias_taps", lambda corner, folder, temp, scale, name, lock=False: {"vpre": np.array(VPRE_TT125), "nbv": 0.2566})
    def run_stepped(make_deck, tried, folder, name):
        seen.update(steps=list(tried), first=make_deck(tried[0]))
        raise ngrun.RunError("stop here")
    monkeypatch.setattr(ring.ngrun, "run_stepped", run_stepped)
    with pytest.raises(ngrun.RunError, match="stop here"):
        ring.run(tt_corner(tmp_path, temp), tmp_path, [(0, 0), (1, 0)], name="bands", divider=False, bias=False)
    assert seen["steps"] == steps and f" 0 {steps[0]:.3g}\n" in seen["first"]


# ---- NBV in lock: the bias's operating point with PRE low (drift run) -----------------------------------

NBV_LOCK = [0.25937 + 1e-5 * k for k in range(8)]          # tt 125 C: NBV 2.8 mV above calibration's (bias-15)
LEAK = [-34.4e-12 + 0.2e-12 * k for k in range(8)]          # the gates' current flows out of them when hot


def fake_lock(monkeypatch, nbv_lock=NBV_LOCK, leak=LEAK, swept=False):
    """run_analysis for bias_taps with lock: the calibration deck (PRE high) and the lock deck (PRE low)."""
    seen = {}
    def run_analysis(text, folder, name, values=(), files=(), fast=True):
        seen[name] = text
        lock = name.endswith("_lock")
        if swept:
            found = {"supply": [0.665]} | ({f"nbv{k}": [v] for k, v in enumerate(nbv_lock)} | {f"ileak{k}": [v] for k, v in enumerate(leak)}
                                           if lock else {f"vpre{k}": [v] for k, v in enumerate(VPRE_TT125)} | {f"nbv{k}": [0.2566] for k in range(8)})
        else:
            found = ({f"v(nbv{k})": [v] for k, v in enumerate(nbv_lock)} | {f"i(vleak{k})": [v] for k, v in enumerate(leak)}
                     if lock else {f"v(vpre{k})": [v] for k, v in enumerate(VPRE_TT125)} | {f"v(nbv{k})": [0.2566] for k in range(8)})
        if missing := [n for n in values if n not in found]:
            raise ngrun.RunError(f"'{missing[0]}' was never printed")
        assert sorted(values) == sorted(found)
        return found, "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"
    monkeypatch.setattr(ring.spicerun, "run_analysis", run_analysis)
    return seen


def test_bias_taps_in_lock_reads_nbv_with_pre_low(tmp_path, monkeypatch):
    seen = fake_lock(monkeypatch)
    found = ring.bias_taps(tt_corner(tmp_path, 125), tmp_path, lock=True)
    assert found["nbv"] == pytest.approx(0.2566)                  # calibration's, for the band run
    assert list(found["nbv_lock"]) == NBV_LOCK and list(found["leak"]) == LEAK
    assert list(seen) == ["bias_taps", "bias_taps_lock"]
    lock = seen["bias_taps_lock"]
    # PRE low (the cell's fourth pin at 0), VCTRL from a source at the calibration deck's VPRE of that tap,
    # the current into vco_v2i's NBV pin sensed
    assert "xbias3 vdd 0 vdd 0 sel0_3 sel1_3 sel2_3 nb3 nbv3 vpre3 bias" in lock
    assert f"vvc3 vc3 0 DC {VPRE_TT125[3]:.6f}" in lock and "xv2i3 vdd 0 vc3 nbvg3 vn3 vp3 vco_v2i" in lock
    assert "vleak3 nbv3 nbvg3 0" in lock
    assert "xbias3 vdd 0 vdd vdd sel0_3" in seen["bias_taps"] and "vleak" not in seen["bias_taps"]
    plain = ring.bias_taps(tt_corner(tmp_path, 125), tmp_path)
    assert "nbv_lock" not in plain


@pytest.mark.parametrize("nbv_lock, leak, why", [
    ([0.2566] * 7 + [float("nan")], LEAK, "NBV in lock"),
    (NBV_LOCK, LEAK[:7] + [float("nan")], "NBV in lock"),
    ([0.2566] * 7 + [0.2566 + 0.021], LEAK, "within 20 mV"),           # over 20 mV from calibration's: garbled
    ([0.2566] * 7 + [0.2566 - 0.021], LEAK, "within 20 mV"),
    (NBV_LOCK[:7], LEAK, "never printed"),                            # a tap missing
])
def test_bias_taps_in_lock_refuses(tmp_path, monkeypatch, nbv_lock, leak, why):
    fake_lock(monkeypatch, nbv_lock, leak)
    with pytest.raises((measure.MeasureError, ngrun.RunError), match=why):
        ring.bias_taps(tt_corner(tmp_path, 125), tmp_path, lock=True)


def test_bias_taps_in_lock_at_a_scaled_supply_reads_the_end_of_the_sweep(tmp_path, monkeypatch):
    seen = fake_lock(monkeypatch, swept=True)
    found = ring.bias_taps(tt_corner(tmp_path, 125), tmp_path, temp=125, scale=0.95, name="drift_bias_taps_x0.95", lock=True)
    assert list(found["nbv_lock"]) == NBV_LOCK and list(found["leak"]) == LEAK
    lock = seen["drift_bias_taps_x0.95_lock"]
    assert "dc vdd 0.7 0.665 -0.007\n" in lock and "let ileak3 = i(vleak3)[last]" in lock and "let nbv3 = v(nbv3)[last]" in lock


def test_the_drift_deck_holds_each_taps_nbv_in_lock(tmp_path):
    corner = tt_corner(tmp_path, 125)
    lock = dict(OP_UP, nbv_lock=OP_UP["nbv"] + np.linspace(1e-3, 2e-3, 8))
    points, scales = [(18, 0), (18, 7), (18, 0)], [1.05] * 3
    text, stop = ring.deck(corner, points, divider=False, first=10e-9, scales=scales, temp=-40, sources={1.05: lock})
    begins = ring.changes(points, first=10e-9, scales=scales, corner=corner, bias=False)
    line = next(l for l in text.split("\n") if l.startswith("bnbv "))
    value = lambda t: eval(line.split("V=", 1)[1].replace("time", "t"), {"tanh": math.tanh, "t": t})
    assert value(begins[1] - 0.1e-9) == pytest.approx(OP_UP["nbv"] + 1e-3, abs=1e-6)
    assert value(begins[2] - 0.1e-9) == pytest.approx(OP_UP["nbv"] + 2e-3, abs=1e-6)
    assert value(stop) == pytest.approx(OP_UP["nbv"] + 1e-3, abs=1e-6)


def lock_fallback(monkeypatch, temp_line):
    """run_analysis where the eight taps' lock deck and tap 1's own fail to converge; tap 1's fallback answers."""
    seen = {}
    def run_analysis(text, folder, name, values=(), files=(), fast=True):
        seen[name] = text
        if name.endswith("_lock") or name.endswith("_lock_tap1"):
            raise ngrun.RunError(f"{name} (log x): Error: Transient op failed, timestep too small")
        tap = int(re.search(r"tap(\d)", name).group(1)) if "_tap" in name else None
        if "_lock" not in name:
            found = {"supply": [0.665]} | {f"vpre{k}": [v] for k, v in enumerate(VPRE_TT125)} | {f"nbv{k}": [0.2566] for k in range(8)}
        elif name.endswith("_from_ramp"):
            found = {f"v(nbv{tap})": [NBV_LOCK[tap]], f"i(vleak{tap})": [LEAK[tap]]}
        elif name.endswith("_by_temp"):
            found = {"points": [14], f"last_nbv{tap}": [NBV_LOCK[tap]], f"last_vleak{tap}": [LEAK[tap]]}
        else:
            found = {"supply": [0.665], f"nbv{tap}": [NBV_LOCK[tap]], f"ileak{tap}": [LEAK[tap]]}
        return {n: found[n] for n in values}, temp_line
    monkeypatch.setattr(ring.spicerun, "run_analysis", run_analysis)
    return seen


def test_bias_taps_in_lock_takes_a_failed_tap_cold_by_a_sweep_of_the_temperature(tmp_path, monkeypatch):
    # the eight taps' deck and tap 1's own fail to converge (PRE low, -40 C, the supply 5 % down): tap 1 is
    # then solved at the scaled supply directly, by a DC sweep of the temperature from 25 C
    seen = lock_fallback(monkeypatch, "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n")
    found = ring.bias_taps(tt_corner(tmp_path, 125), tmp_path, temp=-40, scale=0.95, name="drift_x0.95", lock=True)
    assert list(found["nbv_lock"]) == NBV_LOCK and list(found["leak"]) == LEAK
    swept = seen["drift_x0.95_lock_tap1_by_temp"]
    assert "vdd vdd 0 DC 0.665\n" in swept and "dc vdd" not in swept and "dc temp 25 -40 -5\n" in swept
    assert "let last_nbv1 = v(nbv1)[last]" in swept and "let last_vleak1 = i(vleak1)[last]" in swept
    assert "xbias1 vdd 0 vdd 0 sel0_1" in swept


def test_bias_taps_refuses_a_sweep_of_the_temperature_that_stops_short(tmp_path, monkeypatch):
    lock_fallback(monkeypatch, "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n")
    monkeypatch.setattr(ring, "continuation_points", lambda temp: 15)
    with pytest.raises(measure.MeasureError, match="stopped short"):
        ring.bias_taps(tt_corner(tmp_path, 125), tmp_path, temp=-40, scale=0.95, name="drift_x0.95", lock=True)


def test_continuation_points_counts_both_ends():
    assert ring.continuation_points(-40) == 14 and ring.continuation_points(125) == 21 and ring.continuation_points(25) == 1


def test_bias_taps_in_lock_takes_a_failed_tap_at_its_own_temperature_from_a_ramped_start(tmp_path, monkeypatch):
    seen = lock_fallback(monkeypatch, "Doing analysis at TEMP = 125.000000\n")
    ramps = []
    monkeypatch.setattr(ring.spicerun, "ramp_guess", lambda circuit, folder, name: ramps.append((name, circuit)) or [".nodeset v(nbv1)=0.259"])
    found = ring.bias_taps(tt_corner(tmp_path, 125), tmp_path, scale=0.95, name="drift_x0.95", lock=True)
    assert list(found["nbv_lock"]) == NBV_LOCK and [name for name, _ in ramps] == ["drift_x0.95_lock_tap1_ramp"]
    direct = seen["drift_x0.95_lock_tap1_from_ramp"]
    assert "vdd vdd 0 DC 0.665\n" in direct and "dc vdd" not in direct and ".nodeset v(nbv1)=0.259\n" in direct
    assert "\nop\n" in direct and "xbias1 vdd 0 vdd 0 sel0_1" in direct
    assert not any(line.startswith((".control", "op", "dc ")) for line in ramps[0][1])   # the ramp gets the circuit alone


def test_bias_taps_fails_where_the_ramped_start_fails_too_and_not_on_a_garbled_print(tmp_path, monkeypatch):
    def run_analysis(text, folder, name, values=(), files=(), fast=True):
        if "_lock" in name:
            raise ngrun.RunError(f"{name}: Error: Transient op failed, timestep too small")
        found = {f"v(vpre{k})": [v] for k, v in enumerate(VPRE_TT125)} | {f"v(nbv{k})": [0.2566] for k in range(8)}
        return {n: found[n] for n in values}, "Doing analysis at TEMP = 125.000000\n"
    monkeypatch.setattr(ring.spicerun, "run_analysis", run_analysis)
    def no_ramp(circuit, folder, name):
        raise ngrun.RunError(f"{name}: no operating point from a ramped start either")
    monkeypatch.setattr(ring.spicerun, "ramp_guess", no_ramp)
    with pytest.raises(ngrun.RunError, match="ramped start either"):
        ring.bias_taps(tt_corner(tmp_path, 125), tmp_path, lock=True)
    called = []
    monkeypatch.setattr(ring.spicerun, "ramp_guess", lambda *a: called.append(a) or [])
    fake_lock(monkeypatch, NBV_LOCK[:7], LEAK)                   # a tap missing from the print: no ramped start
    with pytest.raises(ngrun.RunError, match="never printed"):
        ring.bias_taps(tt_corner(tmp_path, 125), tmp_path, lock=True)
    assert called == []
