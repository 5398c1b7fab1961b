"""benches/pumpmeas.py and the reading parts of benches/pfdcp.py, on inputs whose answer is known."""

import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
from numpy.testing import assert_allclose
import pytest

import ngrun
import pfdcp
import pumpmeas
from measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
NAN = float("nan")
PS, FC = 1e-12, 1e-15


# zero_charge_offset: charge = slope * (offset - zero), slope 0.05 fC/ps, zero at +3 ps

def line(offsets, zero=3 * PS, slope=0.05 * FC / PS):
    return slope * (np.asarray(offsets) - zero)


def test_zero_between_two_offsets():
    offsets = np.array([-8, 8]) * PS
    assert_allclose(pumpmeas.zero_charge_offset(offsets, line(offsets)), 3 * PS, rtol=1e-9)


def test_zero_picks_the_bracketing_pair_of_four_unsorted():
    # a bent curve: only the pair around zero gives the answer; any other pair's line misses it
    offsets = np.array([24, -8, 8, -24]) * PS
    charge = line(offsets) + 0.004 * FC * (offsets / PS / 8) ** 2
    got = pumpmeas.zero_charge_offset(offsets, charge)
    q8, qm8 = charge[2], charge[1]
    assert_allclose(got, -8 * PS - qm8 * 16 * PS / (q8 - qm8), rtol=1e-9)
    assert 1 * PS < got < 3 * PS


def test_zero_at_negative_offset_keeps_its_sign():
    offsets = np.array([-8, 8]) * PS
    assert_allclose(pumpmeas.zero_charge_offset(offsets, line(offsets, zero=-5 * PS)), -5 * PS, rtol=1e-9)


def test_zero_exactly_on_an_offset():
    offsets = np.array([-8, 0, 8]) * PS
    assert pumpmeas.zero_charge_offset(offsets, line(offsets, zero=0.0)) == 0.0


def test_charge_falling_with_offset_is_a_swapped_pump():
    offsets = np.array([-8, 8]) * PS
    with pytest.raises(MeasureError, match="swapped"):
        pumpmeas.zero_charge_offset(offsets, -line(offsets))


@pytest.mark.parametrize("offsets, charge, says", [
    ([-8e-12, 8e-12], [0.1e-15, 0.3e-15], "no bracket"),              # zero beyond the offsets
    ([-8e-12, 8e-12], [-0.3e-15, -0.1e-15], "no bracket"),
    ([-24e-12, -8e-12, 8e-12, 24e-12], [-1e-15, 1e-15, -1e-15, 1e-15], "changes sign 3 times"),
    ([-8e-12, -8e-12], [-1e-15, 1e-15], "same"),
    ([-8e-12, 8e-12], [-1e-15, NAN], "not a number"),
    ([-8e-12], [-1e-15], "two or more"),
    ([-8e-12, 8e-12], [-1e-15], "two or more"),
])
def test_zero_charge_offset_refuses(offsets, charge, says):
    with pytest.raises(MeasureError, match=says):
        pumpmeas.zero_charge_offset(offsets, charge)


# worst over taps, both orders

@pytest.mark.parametrize("values, worst, index", [
    ([0.5, -2.0, 1.0], 2.0, 1),
    ([1.0, -2.0, 0.5][::-1], 2.0, 1),
    ([-0.3, 0.2, 1.7, -1.6], 1.7, 2),
    ([-1.6, 1.7, 0.2, -0.3], 1.7, 1),
])
def test_worst_magnitude_both_orders(values, worst, index):
    assert pumpmeas.worst_magnitude(values) == (worst, index)


@pytest.mark.parametrize("values", [[], [1.0, NAN], [[1.0, 2.0]]])
def test_worst_magnitude_refuses(values):
    with pytest.raises(MeasureError):
        pumpmeas.worst_magnitude(values)


# charges: a pulse train of known area on an uneven grid

def test_charges_of_a_pulse_train():
    rng = np.random.default_rng(3)
    t = np.sort(np.concatenate(([0.0, 20e-9], rng.uniform(0, 20e-9, 40000))))
    period = 4e-9
    # a 50 ps wide, 20 uA triangle (1 uA*ns = 1 fC... area 0.5 fC) at 1 ns into each period, on 1 nA
    phase = np.mod(t, period) - 1e-9
    current = 1e-9 + np.clip(20e-6 * (1 - np.abs(phase) / 25e-12), 0, None)
    bounds = np.arange(0, 5) * period + 0.2e-9
    q = pumpmeas.charges(t, current, bounds)
    assert_allclose(q, 0.5 * FC + 1e-9 * period, rtol=0.02)


def test_charges_refuse_a_window_outside_the_run():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="not inside"):
        pumpmeas.charges(t, np.ones(11), [0.5e-9, 1.5e-9])


# Fourier amplitude

def test_fourier_amplitude_of_a_ripple_on_a_drift():
    t = np.sort(np.random.default_rng(5).uniform(0, 30e-9, 20000))
    f = 250e6
    # 0.35 V, a 40 uV ripple at 250 MHz, 15 uV at 500 MHz, and a drift of 2 mV over the run
    v = 0.35 + 40e-6 * np.cos(2 * np.pi * f * t + 0.7) + 15e-6 * np.sin(2 * np.pi * 2 * f * t) + 2e-3 * t / 30e-9
    assert_allclose(pumpmeas.fourier_amplitude(t, v, f, 2e-9, 6), 40e-6, rtol=0.01)
    assert_allclose(pumpmeas.fourier_amplitude(t, v, f, 2e-9, 6, harmonic=2), 15e-6, rtol=0.01)
    assert pumpmeas.fourier_amplitude(t, v, f, 2e-9, 6, harmonic=3) < 0.5e-6


def test_fourier_amplitude_of_a_small_ripple_on_a_large_level_on_a_coarse_grid():
    # 5 uV at the fourth harmonic on 0.35 V, sampled at uneven 5..25 ps steps (as a simulator's)
    steps = np.random.default_rng(9).uniform(5e-12, 25e-12, 2000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    v = 0.35 + 5e-6 * np.cos(2 * np.pi * 1e9 * t)
    assert_allclose(pumpmeas.fourier_amplitude(t, v, 250e6, 1e-9, 4, harmonic=4), 5e-6, rtol=0.02)
    assert pumpmeas.fourier_amplitude(t, v, 250e6, 1e-9, 4, harmonic=1) < 0.1e-6


def test_fourier_amplitude_of_narrow_kicks():
    # a 1 mV, 20 ps rectangular kick each 4 ns: amplitude 2*1e-3*20e-12/4e-9 * sinc, about 10 uV
    # on the coarse, uneven grid of a simulator: 0.5 ps points over each kick, 25 ps between kicks
    t = np.unique(np.concatenate([k * 4e-9 + np.concatenate((np.arange(-5e-12, 25e-12, 0.5e-12), np.arange(25e-12, 3.99e-9, 25e-12)))
                                  for k in range(7)]))
    t = t[t >= 0]
    v = 1e-3 * ((np.mod(t + 1e-15, 4e-9) < 20e-12 + 1e-15))
    want = 2 * 1e-3 * 20e-12 / 4e-9 * np.sinc(250e6 * 20e-12)
    assert_allclose(pumpmeas.fourier_amplitude(t, v, 250e6, 1e-9, 5), want, rtol=0.03)


@pytest.mark.parametrize("start, cycles, says", [
    (0.0, 10, "not inside"),
    (0.0, 1.5, "whole number"),
    (0.0, 0, "whole number"),
    (-1e-9, 1, "not inside"),
])
def test_fourier_amplitude_refuses(start, cycles, says):
    t = np.linspace(0, 8e-9, 801)
    with pytest.raises(MeasureError, match=says):
        pumpmeas.fourier_amplitude(t, np.zeros_like(t), 250e6, start, cycles)


def test_fourier_amplitude_refuses_a_nan():
    t = np.linspace(0, 8e-9, 801)
    v = np.zeros_like(t)
    v[5] = NAN
    with pytest.raises(MeasureError, match="not a number"):
        pumpmeas.fourier_amplitude(t, v, 250e6, 0.0, 1)


# spur

def test_spur_known_answer():
    # 9 GHz/V at the output, 50 uV at 250 MHz: beta = 1.8e-3, sideband 0.9e-3 = -60.92 dBc
    assert_allclose(pumpmeas.spur_dbc(9e9, 50e-6, 250e6), 20 * np.log10(0.9e-3), rtol=1e-12)
    assert_allclose(pumpmeas.spur_dbc(9e9, 50e-6, 250e6), -60.915, atol=1e-3)
    # doubling the ripple raises the spur by 6.02 dB; doubling the offset frequency lowers it as much
    assert_allclose(pumpmeas.spur_dbc(9e9, 100e-6, 250e6) - pumpmeas.spur_dbc(9e9, 50e-6, 250e6), 6.0206, atol=1e-3)
    assert_allclose(pumpmeas.spur_dbc(9e9, 50e-6, 500e6) - pumpmeas.spur_dbc(9e9, 50e-6, 250e6), -6.0206, atol=1e-3)


@pytest.mark.parametrize("args, says", [
    ((9e9, 0.0, 250e6), "no ripple"),
    ((9e9, -1e-6, 250e6), "not negative"),
    ((-9e9, 1e-6, 250e6), "positive"),
    ((9e9, NAN, 250e6), "not a number"),
    ((9e9, 10e-3, 250e6), "narrow-band"),
])
def test_spur_refuses(args, says):
    with pytest.raises(MeasureError, match=says):
        pumpmeas.spur_dbc(*args)


# the bench's reading of a pump run: a synthetic table written as ngspice's wrdata would

def synthetic_pump_table(path, zero=2.0 * PS, slope=0.05 * FC / PS, vdd=0.7):
    """REF and DIV edges at the bench's nominal times (DIV shifted by its driver), and a pump current
    whose pulse in each cycle carries slope * (offset - zero)."""
    falls, per_cycle, _ = pfdcp.edges_for(pfdcp.OFFSETS)
    shift = 0.3 * PS
    stop = falls[-1] + pfdcp.T_REF - pfdcp.LEAD_IN + 0.05e-9
    t = np.arange(0, stop, 1e-12)
    t = np.union1d(t, np.concatenate((falls, falls + per_cycle + shift)))

    def clock(edges):
        v = np.full_like(t, vdd)
        for e in edges:
            v = np.where((t > e - 10e-12) & (t < e + 10e-12), vdd * (e + 10e-12 - t) / 20e-12, v)
            v = np.where((t >= e + 10e-12) & (t < e + 2e-9), 0.0, v)
        return v

    current = np.zeros_like(t)
    for f, d in zip(falls, per_cycle + shift):
        q = slope * (d - zero)
        # a 50 ps triangle of area q, 45 ps after REF falls
        current += q / 25e-12 * np.clip(1 - np.abs(t - f - 45e-12) / 25e-12, 0, None)
    rows = np.column_stack((t, clock(falls), clock(falls + per_cycle + shift), np.full_like(t, 0.35), current))
    path.write_text(" time v(ref) v(div) v(vctrl) i(vmeas)\n" + "\n".join(" ".join(f"{x:.12e}" for x in r) for r in rows) + "\n")
    return shift


def test_read_pump_finds_the_known_zero(tmp_path):
    shift = synthetic_pump_table(tmp_path / "p.txt")
    table = ngrun.read_table(tmp_path / "p.txt", pfdcp.PUMP_VECTORS)
    result = pfdcp.read_pump(table, 0.7, pfdcp.OFFSETS, 0.35)
    assert_allclose(result["offsets"], np.array(pfdcp.OFFSETS) + shift, atol=0.01 * PS)
    assert_allclose(pfdcp.zero_of(result), 2.0 * PS, atol=0.02 * PS)
    assert_allclose(result["shift"], shift, atol=0.01 * PS)


def test_read_pump_refuses_a_missing_edge(tmp_path):
    synthetic_pump_table(tmp_path / "p.txt")
    table = ngrun.read_table(tmp_path / "p.txt", pfdcp.PUMP_VECTORS)
    table["div"] = np.full_like(table["div"], 0.7)
    with pytest.raises(MeasureError, match="DIV falling edges"):
        pfdcp.read_pump(table, 0.7, pfdcp.OFFSETS, 0.35)


def test_read_pump_refuses_vctrl_off_its_preset(tmp_path):
    synthetic_pump_table(tmp_path / "p.txt")
    table = ngrun.read_table(tmp_path / "p.txt", pfdcp.PUMP_VECTORS)
    with pytest.raises(MeasureError, match="not at its preset"):
        pfdcp.read_pump(table, 0.7, pfdcp.OFFSETS, 0.45)


@pytest.mark.parametrize("name", ["table_garbled.txt", "table_empty.txt", "table_ragged.txt"])
def test_garbled_pump_table_fails(name, tmp_path):
    lines = (CASES / name).read_text().split("\n")
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    (tmp_path / name).write_text("\n".join(lines))
    with pytest.raises(ngrun.RunError):
        ngrun.read_table(tmp_path / name, pfdcp.PUMP_VECTORS)


def test_missing_pump_table_fails(tmp_path):
    with pytest.raises(ngrun.RunError, match="not written"):
        ngrun.read_table(tmp_path / "nothing.txt", pfdcp.PUMP_VECTORS)


# the trim law and the pump's printed currents

def test_trim_code_known_answer():
    # Iu = 1 uA, B = 10: Icp = 10..41 uA. Kvco = 12 * 23 mA*MHz/V / 13.2 uA: the law wants Icp = 13.2 uA,
    # so B + T = 13.2 -> T = 3
    assert pfdcp.LOOP_GAIN == 23e3
    currents = {"up0": 10e-6, "dn0": 10e-6, "up31": 41e-6, "dn31": 41e-6}
    code, iu, base, saturated = pfdcp.trim_code(currents, 12 * 23e3 / 13.2e-6)
    assert (code, saturated) == (3, False)
    assert_allclose((iu, base), (1e-6, 10.0), rtol=1e-9)
    assert pfdcp.trim_code(currents, 38.4e9)[::3] == (0, True)       # wants B + T = 7.19: clipped at 0
    assert pfdcp.trim_code(currents, 4.0e9)[::3] == (31, True)       # wants 69: clipped at 31


def test_trim_code_refuses_a_flat_pump():
    with pytest.raises(MeasureError, match="does not rise"):
        pfdcp.trim_code({"up0": 10e-6, "dn0": 10e-6, "up31": 10e-6, "dn31": 10e-6}, 4e9)


# the pump-current and leakage decks' printouts (tests/cases/pfdcp_icp*.log, pfdcp_leak*.log)

def case(name):
    lines = (CASES / name).read_text().split("\n")
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    return "\n".join(lines)


def test_read_currents_signs_and_values():
    found = pfdcp.read_currents(case("pfdcp_icp.log"))
    assert_allclose(found["up0"], 19.56659152472e-6, rtol=1e-12)
    assert_allclose(found["dn31"], 53.9719991148e-6, rtol=1e-12)        # DN's current is drawn: sign turned
    # the trim from these: Iu = (53.91 - 19.57) / 31 uA
    code, iu, base, _ = pfdcp.trim_code(found, 4 * 3.025e9)
    assert_allclose(iu, ((53.84442445026 + 53.9719991148) - (19.56659152472 + 19.5856959887)) / 2 / 31 * 1e-6, rtol=1e-9)
    assert code == 3        # 23 mA*MHz/V / (12.1 GHz/V / 12) / 1.108 uA = 20.59, less B = 17.67: 2.92


@pytest.mark.parametrize("name, says", [
    ("pfdcp_icp_missing.log", "0 currents printed for dn31"),
    ("pfdcp_icp_garbled.log", "up31 = 5.3844-05e is not a number"),
])
def test_read_currents_refuses(name, says):
    with pytest.raises(ngrun.RunError, match=says):
        pfdcp.read_currents(case(name))


def test_read_leakage_keeps_the_sign_into_out():
    leak = pfdcp.read_leakage(case("pfdcp_leak.log"), 9)
    assert leak.shape == (9,)
    assert_allclose(leak[0], 21.96043169533e-9, rtol=1e-12)     # into OUT: the source's own sign
    assert_allclose(leak[8], 20.69862148346e-9, rtol=1e-12)


def test_read_leakage_out_of_out_is_negative():
    text = "i(vq0) = -1.5e-09\ni(vq1) = 2.5e-09\n"
    assert_allclose(pfdcp.read_leakage(text, 2), [-1.5e-9, 2.5e-9], rtol=1e-12)


@pytest.mark.parametrize("name, count, says", [
    ("pfdcp_leak.log", 10, "0 currents printed for q9"),
    ("pfdcp_leak_missing.log", 9, "0 currents printed for q8"),
    ("pfdcp_leak_garbled.log", 9, "q3 = .* is not a number"),
    ("pfdcp_leak.log", 0, "no idle pump"),
])
def test_read_leakage_refuses(name, count, says):
    with pytest.raises(ngrun.RunError, match=says):
        pfdcp.read_leakage(case(name), count)


@pytest.mark.parametrize("leak, want, index", [
    ([10e-9, -30e-9, 20e-9], -30e-9, 1),      # the largest magnitude, its sign kept
    ([-10e-9, 30e-9, -20e-9], 30e-9, 1),
    ([20e-9, 5e-9, -21e-9], -21e-9, 2),
    ([-21e-9, 5e-9, 20e-9], -21e-9, 0),
])
def test_leak_figure_largest_magnitude_with_sign(leak, want, index):
    value, k = pfdcp.leak_figure(np.array(leak))
    assert (value, k) == (want, index)


@pytest.mark.parametrize("leak", [[], [1e-9, NAN]])
def test_leak_figure_refuses(leak):
    with pytest.raises(MeasureError):
        pfdcp.leak_figure(np.array(leak))


def test_leak_deck_holds_every_pump_off_at_the_code():
    corner = SimpleNamespace(name="tt", vdd=0.7, includes=lambda *levels: "* includes")
    deck = pfdcp.leak_deck(corner, 13, [0.21, 0.49])
    pumps = [line.split() for line in deck.splitlines() if line.startswith("xq")]
    # ports: vdd vss UP UPB DN DNB NB T0..T4 BOOST OUT; 13 = T0, T2, T3
    assert [p[3:15] for p in pumps] == [["zero", "one", "zero", "one", "nb", "one", "zero", "one", "one", "zero", "zero", f"oq{k}"]
                                        for k in range(2)]
    assert "vq0 oq0 0 DC 0.210000" in deck and "vq1 oq1 0 DC 0.490000" in deck
    assert "print i(vq0)" in deck and "print i(vq1)" in deck


def test_predicted_zero_sign():
    # 40 nA charging the filter needs DN for 40 nA * 4 ns / 20 uA = 8 ps each cycle: DIV leads by 8 ps
    assert_allclose(pfdcp.predicted_zero(40e-9, 20e-6), -8e-12, rtol=1e-12)
    assert_allclose(pfdcp.predicted_zero(-40e-9, 20e-6), 8e-12, rtol=1e-12)


def test_merge_grid_keeps_one_of_two_close_times_and_every_spaced_one():
    grid = [0.0, 0.1e-12, 8e-12, 8.1e-12, 16e-12, 19.9e-12, 24e-12]
    assert pfdcp.merge_grid(grid, 4e-12) == [0.0, 8e-12, 16e-12, 24e-12]
    spaced = list(np.arange(0, 80e-12, 8e-12))
    assert pfdcp.merge_grid(spaced, 4e-12) == spaced
    assert pfdcp.merge_grid([], 4e-12) == []


def test_event_grid_fine_over_the_pulses_coarse_elsewhere():
    ref, div = 1e-9, 1e-9 + 7.9e-12
    lines = pfdcp.event_grid([(ref, 240e-12, True), (div, 240e-12, True), (3e-9, 40e-12, False)], pfdcp.GRID_STEP)
    times = np.array([float(x) for x in lines[0].split("PWL(")[1].rstrip(")").split()[0::2]][1:])
    gaps = np.diff(times)
    assert np.all(gaps >= pfdcp.PULSE_GRID / 2 - 1e-18)             # interleaved grids merged
    pulse = (times > ref) & (times < ref + 150e-12)
    assert np.all(np.diff(times[pulse]) <= pfdcp.PULSE_GRID + 1e-18)  # 2 ps over the pulses
    late = times[(times > div + pfdcp.FINE_TO) & (times < 2e-9)]
    assert len(late) >= 8 and np.all(np.diff(late) >= pfdcp.GRID - 1e-18)  # 8 ps after them
    rise = times[times > 2.5e-9]
    assert len(rise) == 8 and rise[0] == pytest.approx(3e-9 - 20e-12) and np.allclose(np.diff(rise), pfdcp.GRID)
    assert pfdcp.event_grid([(ref, 240e-12, True)], pfdcp.FINE_STEP) == []


# step_past: the zero of the line through the two offsets nearest it, a margin further on

def test_step_past_below_the_offsets():
    # zero at -40 ps, charge above zero at -8 and +8 ps: the next offset is 7.9 ps below -40
    offsets = np.array([8, -8]) * PS
    got = pumpmeas.step_past(offsets, line(offsets, zero=-40 * PS), 7.9 * PS)
    assert_allclose(got, -47.9 * PS, rtol=1e-9)


def test_step_past_above_the_offsets():
    offsets = np.array([-8, 8]) * PS
    got = pumpmeas.step_past(offsets, line(offsets, zero=30 * PS), 7.9 * PS)
    assert_allclose(got, 37.9 * PS, rtol=1e-9)


def test_step_past_uses_the_two_offsets_nearest_the_zero():
    # a bent curve: the line through -24 and -8 ps (the two lowest) gives the answer, not +8's
    offsets = np.array([8, -24, -8]) * PS
    charge = line(offsets, zero=-60 * PS) + 0.01 * FC * (offsets / PS / 8) ** 2
    q24, q8 = charge[1], charge[2]
    want = -24 * PS - q24 * 16 * PS / (q8 - q24) - 5 * PS
    assert_allclose(pumpmeas.step_past(offsets, charge, 5 * PS), want, rtol=1e-9)


@pytest.mark.parametrize("offsets, charge, margin, says", [
    ([-8e-12, 8e-12], [-0.1e-15, 0.3e-15], 7.9e-12, "bracketed"),      # the zero is already between them
    ([-8e-12, 8e-12], [0.3e-15, 0.1e-15], 7.9e-12, "does not rise"),   # a swapped pump has no zero to step to
    ([-8e-12, -8e-12], [0.1e-15, 0.3e-15], 7.9e-12, "same"),
    ([-8e-12], [0.1e-15], 7.9e-12, "two or more"),
    ([-8e-12, 8e-12], [0.1e-15, NAN], 7.9e-12, "not a number"),
    ([-8e-12, 8e-12], [0.1e-15, 0.3e-15], 0.0, "not positive"),
])
def test_step_past_refuses(offsets, charge, margin, says):
    with pytest.raises(MeasureError, match=says):
        pumpmeas.step_past(offsets, charge, margin)


def test_far_sides_one_offset_a_side_the_farthest():
    # taps 0 and 2 below (-80.04 and -95.96 ps: both run at -96.0), tap 5 above; in both orders
    further = {0: -80.04e-12, 2: -95.96e-12, 5: 41.0e-12}
    want = {0: -96.0e-12, 2: -96.0e-12, 5: 41.0e-12}
    for order in (further, dict(reversed(list(further.items())))):
        got = pfdcp.far_sides(order)
        assert got.keys() == want.keys()
        assert_allclose([got[k] for k in want], list(want.values()), rtol=1e-9)
    assert pfdcp.far_sides({}) == {}


def test_far_sides_refuses_an_offset_past_reach():
    with pytest.raises(MeasureError, match="does not regulate"):
        pfdcp.far_sides({3: -1.2e-9})


class _NowPool:
    """A pool that runs each job as it is submitted."""

    class _Done:
        def __init__(self, value):
            self.value = value

        def result(self):
            return self.value

    def submit(self, fn, *args):
        return self._Done(fn(*args))


def _fake_pump(zeros, shift=4 * PS, calls=None):
    """run_pump's stand-in: each preset k's charge per cycle is 0.02 fC/ps * (offset - zeros[k]), the
    measured offsets `shift` after the nominal ones."""
    def run_pump(corner, folder, trim, presets, offsets, name):
        if calls is not None:
            calls.append((name, tuple(presets), tuple(offsets)))
        measured = np.asarray(offsets) + shift
        return [{"preset": v, "vctrl": v, "offsets": measured, "shift": shift,
                 "charges": 0.02 * FC / PS * (measured - zeros[int(v)])} for v in presets]
    return run_pump


def test_static_phase_follows_a_zero_far_past_wide(monkeypatch):
    # all predicted at -52 ps (OFFSETS -59.9 and -44.1 nominal, WIDE -75.7): taps 0..3 at -83 ps, past
    # WIDE, run next at their line's zero 7.9 ps on (-90.9 measured, -94.9 nominal); taps 4..7 at -60 ps,
    # within WIDE, at WIDE's offset as before
    zeros = [-83 * PS] * 4 + [-60 * PS] * 4
    calls = []
    monkeypatch.setattr(pfdcp, "run_pump", _fake_pump(zeros, calls=calls))
    results = pfdcp.static_phase(None, None, 0, list(range(8)), np.full(8, -52 * PS), _NowPool())
    assert_allclose([r["zero"] for r in results], zeros, rtol=1e-9)
    assert [(name, presets) for name, presets, _ in calls[2:]] == [("spe_w0", (0, 1, 2, 3)), ("spe_w1", (4, 5, 6, 7))]
    assert_allclose([calls[2][2][0], calls[3][2][0]], [-94.9 * PS, -75.7 * PS], rtol=1e-9)


def test_static_phase_steps_again_where_the_line_falls_short(monkeypatch):
    # the charge's slope falls to a third below -60 ps, so the line through the first two offsets
    # points to -80 ps while the zero is at -120 ps: a second step, then bracketed
    s1, x0, zero = 0.02 * FC / PS, -60 * PS, -120 * PS
    q0 = s1 / 3 * (x0 - zero)
    calls = []

    def run_pump(corner, folder, trim, presets, offsets, name):
        calls.append((name, tuple(presets), tuple(offsets)))
        x = np.asarray(offsets, dtype=float)
        q = np.where(x > x0, q0 + s1 * (x - x0), s1 / 3 * (x - zero))
        return [{"preset": v, "vctrl": v, "offsets": x, "shift": 0.0, "charges": q} for v in presets]

    monkeypatch.setattr(pfdcp, "run_pump", run_pump)
    results = pfdcp.static_phase(None, None, 0, list(range(8)), np.full(8, -52 * PS), _NowPool())
    assert_allclose([r["zero"] for r in results], [zero] * 8, rtol=1e-9)
    assert [name for name, *_ in calls] == ["spe_a", "spe_b", "spe_w0", "spe_f1_0"]
    assert calls[2][2][0] == pytest.approx(-87.9 * PS, rel=1e-9) and calls[3][2][0] < zero


def test_static_phase_near_zero_runs_as_before(monkeypatch):
    # every zero inside OFFSETS: two runs, no further one
    zeros = [-3 * PS] * 8
    calls = []
    monkeypatch.setattr(pfdcp, "run_pump", _fake_pump(zeros, shift=0.3 * PS, calls=calls))
    results = pfdcp.static_phase(None, None, 0, list(range(8)), np.zeros(8), _NowPool())
    assert_allclose([r["zero"] for r in results], zeros, rtol=1e-9)
    assert [name for name, *_ in calls] == ["spe_a", "spe_b"]


def test_static_phase_gives_up_past_reach(monkeypatch):
    zeros = [-3 * PS] * 7 + [-2.0e-9]
    monkeypatch.setattr(pfdcp, "run_pump", _fake_pump(zeros))
    with pytest.raises(MeasureError, match="does not regulate"):
        pfdcp.static_phase(None, None, 0, list(range(8)), np.zeros(8), _NowPool())


def test_ring_runs_take_the_cold_steps_below_0_c():
    import types
    assert pfdcp.ring_steps(types.SimpleNamespace(temp=-40.0)) == pfdcp.RING_STEPS_COLD == [2e-12, 1.5e-12, 1e-12]
    assert pfdcp.ring_steps(types.SimpleNamespace(temp=125.0)) == pfdcp.RING_STEPS == [5e-12, 3.3e-12, 2e-12]


# the ramped start where a deck's operating point fails (pfdcp-07)

WRNODEV = """* Intermediate Transient Solution
* Circuit: * spe_a: pump bench
* Recorded at simulation time: 0
.ic v(vdd) = 0.665
.ic v(xbias.nvd) = 0.331422
.ic v(vctrl) = 2.34227e-01
.ic v(divin) = -3.13087e-10
"""


def test_nodeset_lines_known_answer():
    assert pfdcp.nodeset_lines(WRNODEV) == [".nodeset v(vdd)=0.665", ".nodeset v(xbias.nvd)=0.331422",
                                            ".nodeset v(vctrl)=0.234227", ".nodeset v(divin)=-3.13087e-10"]


@pytest.mark.parametrize("text, says", [
    ("", "no node"),
    ("* only a comment\n", "no node"),
    (WRNODEV + ".ic v(x) = nan\n", "unreadable"),
    (WRNODEV + ".ic v(x) = 0.3V\n", "unreadable"),
    (WRNODEV + ".ic i(vdd) = 0.3\n", "unreadable"),
    (WRNODEV + "v(x) = 0.3\n", "unreadable"),
    (WRNODEV.replace(" = 0.665", " ="), "unreadable"),
])
def test_nodeset_lines_refuses(text, says):
    with pytest.raises(ngrun.RunError, match=says):
        pfdcp.nodeset_lines(text)


def fake_run(failures):
    """ngrun.run standing in for ngspice: raises the next of `failures` (None: runs) and records the steps."""
    calls = []

    def run(text, folder, name):
        calls.append((name, text))
        error = failures[len(calls) - 1] if len(calls) <= len(failures) else None
        if error:
            raise ngrun.RunError(f"{name} (log x): {error}")
        return "Initial Transient Solution\nNo. of Data Rows : 12\n"
    return run, calls


def test_run_deck_does_not_take_a_failed_operating_point_for_a_stall(monkeypatch):
    run, calls = fake_run(["Error: Transient op failed, timestep too small"])
    monkeypatch.setattr(ngrun, "run", run)
    with pytest.raises(pfdcp.OpFailed):
        pfdcp.run_deck(lambda step: f"deck at {step}", [25e-12, 2.5e-12], "f", "spe_a")
    assert len(calls) == 1


def test_run_deck_reruns_a_stall_at_the_finer_step(monkeypatch):
    run, calls = fake_run(["doAnalyses: TRAN: Timestep too small; trouble with node vctrl"])
    monkeypatch.setattr(ngrun, "run", run)
    _, step = pfdcp.run_deck(lambda step: f"deck at {step}", [25e-12, 2.5e-12], "f", "spe_a")
    assert step == 2.5e-12 and [text for _, text in calls] == ["deck at 2.5e-11", "deck at 2.5e-12"]


def test_run_deck_passes_other_failures_on(monkeypatch):
    run, calls = fake_run(["Error: unknown subckt cp"])
    monkeypatch.setattr(ngrun, "run", run)
    with pytest.raises(ngrun.RunError, match="unknown subckt") as caught:
        pfdcp.run_deck(lambda step: "deck", [25e-12, 2.5e-12], "f", "spe_a")
    assert not isinstance(caught.value, pfdcp.OpFailed) and len(calls) == 1


def test_run_transients_falls_back_to_the_ramped_start(monkeypatch):
    # both orders of the operating point fail (source stepping, then gmin stepping first): each transient
    # runs alone, from its own nodeset
    op_failed = "Error: Transient op failed, timestep too small"
    run, calls = fake_run([op_failed, op_failed])
    monkeypatch.setattr(ngrun, "run", run)
    monkeypatch.setattr(pfdcp, "ramp_guess", lambda circuit, folder, name: [f".nodeset v(vctrl)={circuit[0]}"])
    decks = []

    def make(step, k, nodeset):
        decks.append((k, tuple(nodeset)))
        return "\n.control\nrun\n.endc\n"
    pfdcp.run_transients(make, lambda k: [f"0.{k}"], 3, "f", "spe_a")
    assert [name for name, _ in calls] == ["spe_a", "spe_a", "spe_a_0_from_ramp", "spe_a_1_from_ramp",
                                           "spe_a_2_from_ramp"]
    assert decks[2:] == [(0, (".nodeset v(vctrl)=0.0",)), (1, (".nodeset v(vctrl)=0.1",)),
                         (2, (".nodeset v(vctrl)=0.2",))]


def test_run_transients_fails_where_the_ramped_start_fails_too(monkeypatch):
    op_failed = "Error: Transient op failed, timestep too small"
    run, _ = fake_run([op_failed, op_failed, op_failed])
    monkeypatch.setattr(ngrun, "run", run)
    monkeypatch.setattr(pfdcp, "ramp_guess", lambda circuit, folder, name: [".nodeset v(a)=0.1"])
    with pytest.raises(ngrun.RunError, match="from the ramped start's nodeset too") as caught:
        pfdcp.run_transients(lambda step, k, nodeset: "\n.control\nrun\n.endc\n", lambda k: [], 2, "f", "spe_a")
    assert not isinstance(caught.value, pfdcp.OpFailed)


def test_run_transients_counts_the_transients_that_ran(monkeypatch):
    monkeypatch.setattr(ngrun, "run", lambda text, folder, name: "Initial Transient Solution\nNo. of Data Rows : 9\n")
    with pytest.raises(ngrun.RunError, match="1 of 4 transients"):
        pfdcp.run_transients(lambda step, k, nodeset: "\n.control\nrun\n.endc\n", lambda k: [], 4, "f", "spe_a")


def test_ramp_guess_in_ngspice(tmp_path):
    # a divider (0.525 V) and a diode-connected level-1 device through 100 k ((0.7 - V)/100k =
    # 50u*(V - 0.3)^2: 0.5 V): the ramped start's nodeset, and Newton from it, give both
    assert shutil.which("ngspice"), "ngspice is not installed: the deck cannot be run"
    circuit = ["vdd vdd 0 DC 0.7", "r1 vdd a 1k", "r2 a 0 3k", "r3 vdd d 100k", "m1 d d 0 0 nch w=1u l=1u",
               ".model nch nmos level=1 vto=0.3 kp=100u"]
    lines = pfdcp.ramp_guess(circuit, tmp_path, "guess")
    found = dict(re.fullmatch(r"\.nodeset v\((\w+)\)=(\S+)", line).groups() for line in lines)
    assert float(found["a"]) == pytest.approx(0.525, abs=2e-3)
    assert float(found["d"]) == pytest.approx(0.5, abs=2e-3)
    deck = "\n".join(["* from the nodeset", *circuit, *lines, ".control", "op", "print v(a) v(d)", ".endc", ".end"])
    (tmp_path / "polish.sp").write_text(deck + "\n")
    out = subprocess.run(["ngspice", "-b", "polish.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    assert float(re.search(r"v\(a\) = (\S+)", out).group(1)) == pytest.approx(0.525, rel=1e-6)
    assert float(re.search(r"v\(d\) = (\S+)", out).group(1)) == pytest.approx(0.5, rel=1e-5)


def test_ramp_guess_tries_the_next_ramp_and_then_fails(monkeypatch, tmp_path):
    tried = []

    def analysis(text, folder, name, values=(), files=(), fast=True):
        tried.append(re.search(r"optran 0 0 0 (\S+)", text).group(1))
        if len(tried) == 2 and "good" in name:
            (Path(folder) / files[0]).write_text(WRNODEV)
            return {}, ""
        raise ngrun.RunError(f"{name}: Error: Transient op failed, timestep too small")
    monkeypatch.setattr(pfdcp.spicerun, "run_analysis", analysis)
    assert pfdcp.ramp_guess(["r1 a 0 1k"], tmp_path, "good")[0] == ".nodeset v(vdd)=0.665"
    assert tried == ["5e-11", "1e-11"]
    tried.clear()
    with pytest.raises(ngrun.RunError, match="no operating point from a ramped start either"):
        pfdcp.ramp_guess(["r1 a 0 1k"], tmp_path, "bad")
    assert len(tried) == len(pfdcp.RAMP_STARTS)
