"""benches/oscmm.py: the alternate-period reading, the worst over seeds, a missing or garbled run, and
the per-instance mismatch writer."""

import math
from pathlib import Path

import numpy as np
import pytest

import measure
import ngrun
import oscmm

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7
T = 500e-12          # ring period (2.0 GHz)


# ---- the alternate-period reading -----------------------------------------------------------------

def doubled_edges(first, count, even, odd):
    """Like edges whose periods alternate even, odd, even, ... from `first`."""
    edges = [first]
    for k in range(count - 1):
        edges.append(edges[-1] + (even if k % 2 == 0 else odd))
    return np.array(edges)


def test_alternate_error_known_answer():
    # periods 252 and 248 ps from the first edge after IP rises: +4 ps (not 2, not 8, not -4)
    rising = np.arange(10) * T + 1e-9
    edges = doubled_edges(1e-9 + 36e-12, 20, 252e-12, 248e-12)
    assert oscmm.alternate_error(edges, rising, rising + T / 2, 1e-9, 3) == pytest.approx(4e-12, abs=1e-18)


def test_alternate_error_counts_even_from_the_rising_anchor():
    # the 252-ps period begins at the first edge after IP rises, whatever came before
    rising = np.arange(10) * T + 1e-9
    edges = doubled_edges(1e-9 + 36e-12 - 248e-12, 22, 248e-12, 252e-12)
    assert oscmm.alternate_error(edges, rising, rising + T / 2, 1e-9, 3) == pytest.approx(4e-12, abs=1e-18)
    # anchors 100 ps later: the first edge after IP rises begins a 248-ps period; a reading that swapped
    # even and odd would read -4 ps here
    assert oscmm.alternate_error(edges, rising + 100e-12, rising + 100e-12 + T / 2, 1e-9, 3) == \
        pytest.approx(-4e-12, abs=1e-18)


def test_alternate_error_read_from_a_falling_anchor_keeps_the_sign():
    # START falls after IP's rising edge and before its falling one: the read starts at IP falling, whose
    # first like edge begins the odd (248-ps) period, and the sign is turned: still +4 ps
    rising = np.arange(10) * T + 1e-9
    edges = doubled_edges(1e-9 + 36e-12, 24, 252e-12, 248e-12)
    assert oscmm.alternate_error(edges, rising, rising + T / 2, 1.1e-9, 3) == pytest.approx(4e-12, abs=1e-18)
    # and from IP rising again after the next rising edge
    assert oscmm.alternate_error(edges, rising, rising + T / 2, 1.3e-9, 3) == pytest.approx(4e-12, abs=1e-18)


def test_alternate_error_reads_only_the_asked_cycles():
    # a start-up transient before `start` and a different pair after the read cycles are not read
    rising = np.arange(12) * T
    edges = doubled_edges(36e-12, 24, 252e-12, 248e-12)
    edges[:3] -= np.array([30e-12, 20e-12, 10e-12])     # the start, before 1 ns
    edges[16:] += 50e-12                                 # after 3 cycles from the anchor at 1 ns
    assert oscmm.alternate_error(edges, rising, rising + T / 2, 1e-9, 3) == pytest.approx(4e-12, abs=1e-18)


@pytest.mark.parametrize("edges, rising, falling", [
    (np.array([]), np.arange(5) * T, np.arange(5) * T + T / 2),                                  # no output edges
    (doubled_edges(36e-12, 6, 252e-12, 248e-12), np.arange(5) * T, np.arange(5) * T + T / 2),    # too few
    (doubled_edges(36e-12, 20, 252e-12, 248e-12), np.array([]), np.arange(5) * T + T / 2),       # the ring stopped
    (doubled_edges(36e-12, 20, 252e-12, 248e-12), np.arange(5) * T, np.array([])),
    (np.array([1e-9, np.nan, 2e-9]), np.arange(5) * T, np.arange(5) * T + T / 2),                # garbled
    (doubled_edges(36e-12, 20, 252e-12, 248e-12)[::-1], np.arange(5) * T, np.arange(5) * T + T / 2),  # backwards
])
def test_alternate_error_refuses_missing_or_garbled_edges(edges, rising, falling):
    with pytest.raises(measure.MeasureError):
        oscmm.alternate_error(edges, rising, falling, 0.0, 3)


def test_seed_error_is_the_larger_magnitude():
    assert oscmm.seed_error(-3e-12, 1e-12) == pytest.approx(3e-12)
    assert oscmm.seed_error(1e-12, -3e-12) == pytest.approx(3e-12)
    with pytest.raises(measure.MeasureError):
        oscmm.seed_error(float("nan"), 1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_seed_in_either_order(order):
    errors = [0.5e-12, 2.7e-12, 1.1e-12, 2.6e-12][::order]
    worst, at = oscmm.worst_seed(errors)
    assert worst == pytest.approx(2.7e-12)
    assert errors[at] == pytest.approx(2.7e-12)


@pytest.mark.parametrize("bad", [[], [1e-12, float("nan")], [1e-12, -1e-12], [[1e-12, 2e-12]]])
def test_worst_seed_refuses_missing_or_garbled_errors(bad):
    with pytest.raises(measure.MeasureError):
        oscmm.worst_seed(bad)


def test_summary_known_answer():
    worst, mean, sigma, count = oscmm.summary([1e-12, 2e-12, 3e-12, 6e-12])
    assert (worst, count) == (pytest.approx(6e-12), 4)
    assert mean == pytest.approx(3e-12)
    assert sigma == pytest.approx(math.sqrt((4 + 1 + 0 + 9) / 3) * 1e-12)


# ---- a seed's run read from its table ------------------------------------------------------------------

def square(times, rising_first, t):
    """A rail-to-rail wave with 10 ps linear edges centred at `times`, alternately rising and falling."""
    v = np.zeros_like(t) if rising_first else np.full_like(t, VDD)
    level = 0.0 if rising_first else VDD
    for k, when in enumerate(times):
        rising = (k % 2 == 0) == rising_first
        ramp = np.clip((t - when) / 10e-12 + 0.5, 0, 1)
        v = np.where(t >= when - 5e-12, (ramp if rising else 1 - ramp) * VDD, v)
        level = VDD if rising else 0.0
    return v


def seed_table(path, period=T, rise_err=2e-12, fall_err=-1e-12, stop_out=None):
    """A seed's table: CK and IP at the ring's period, the output with its rising edges alternating by
    rise_err and its falling edges by fall_err (mean(even) - mean(odd), even from the first like edge
    after IP rises), VCTRL at 0.33 V."""
    t = np.arange(0, 5e-9, 1e-12)
    ip = square(np.arange(0.2e-9, 5e-9, period / 2), True, t)
    ck = square(np.arange(0.2e-9 + 0.13 * period, 5e-9, period / 2), True, t)
    # output: falls 0.073 cycles after IP rises (the I edge), rises 0.324 cycles after (the Q edge), and
    # so on a quarter cycle apart; the I-caused fall and the Q-caused rise of each ring cycle are moved
    out_times = []
    for k, a in enumerate(np.arange(0.2e-9, 5e-9, period)):
        # an edge earlier by err/2 lengthens the period it begins by err/2 and shortens the one before
        fall1, rise1 = a + 0.073 * period - fall_err / 2, a + 0.324 * period - rise_err / 2
        fall2, rise2 = a + 0.573 * period, a + 0.824 * period
        out_times += [fall1, rise1, fall2, rise2]
    out_times = [x for x in out_times if stop_out is None or x < stop_out]
    out = square(np.array(out_times), False, t)
    rows = np.column_stack([t, np.full_like(t, 0.33), ck, ip, out])
    header = " time v(vctrl) v(ck) v(ip) v(clkout)"
    path.write_text(header + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")
    return ngrun.read_table(path, oscmm.VECTORS)


def test_read_seed_known_answer(tmp_path):
    table = seed_table(tmp_path / "seed.txt")
    f, rise, fall, vctrl = oscmm.read_seed(table, VDD, 2.0e-9, 3, 2.0e9)
    assert f == pytest.approx(2.0e9, rel=1e-6)
    assert rise == pytest.approx(2e-12, abs=2e-15)
    assert fall == pytest.approx(-1e-12, abs=2e-15)
    assert vctrl == pytest.approx(0.33)


def test_read_seed_gives_no_error_for_a_ring_off_its_target(tmp_path):
    table = seed_table(tmp_path / "seed.txt")
    f, rise, fall, _ = oscmm.read_seed(table, VDD, 2.0e-9, 3, 2.1e9)
    assert f == pytest.approx(2.0e9, rel=1e-6) and rise is None and fall is None


def test_read_seed_fails_when_the_doubler_stops(tmp_path):
    table = seed_table(tmp_path / "seed.txt", stop_out=3.0e-9)
    with pytest.raises((ngrun.RunError, measure.MeasureError)):
        oscmm.read_seed(table, VDD, 2.0e-9, 3, 2.0e9)


def test_read_seed_fails_when_the_ring_stops(tmp_path):
    table = seed_table(tmp_path / "seed.txt")
    table["ck"] = np.zeros_like(table["ck"])
    with pytest.raises(ngrun.RunError, match="stopped"):
        oscmm.read_seed(table, VDD, 2.0e-9, 3, 2.0e9)


def test_read_seed_fails_on_a_short_run(tmp_path):
    table = seed_table(tmp_path / "seed.txt")
    keep = table["time"] < 3.2e-9
    short = {name: values[keep] for name, values in table.items()}
    with pytest.raises((ngrun.RunError, measure.MeasureError)):
        oscmm.read_seed(short, VDD, 2.0e-9, 3, 2.0e9)


@pytest.mark.parametrize("name", ["table_garbled.txt", "table_empty.txt", "table_ragged.txt", "table_good.txt"])
def test_garbled_or_foreign_seed_table_fails(name, tmp_path):
    lines = (CASES / name).read_text().split("\n")
    while lines and lines[0].startswith("#"):
        lines.pop(0)
    (tmp_path / name).write_text("\n".join(lines))
    with pytest.raises(ngrun.RunError):
        ngrun.read_table(tmp_path / name, oscmm.VECTORS)


def test_missing_seed_table_fails(tmp_path):
    with pytest.raises(ngrun.RunError, match="not written"):
        ngrun.read_table(tmp_path / "seed1.txt", oscmm.VECTORS)


@pytest.mark.parametrize("name", ["log_timestep.log", "log_aborted.log", "log_no_tran.log", "log_error.log"])
def test_aborted_seed_log_fails(name):
    with pytest.raises(ngrun.RunError):
        ngrun.check_log((CASES / name).read_text(), name)


# ---- the per-instance mismatch writer ------------------------------------------------------------------

CELLS = """** two leaves as the cells' netlist holds them
.subckt inv VDD VSS A Y
*.PININFO VDD:I VSS:I A:I Y:O
N1 Y A VSS VSS nmos_lvt l=20n nfin=1
N2 Y A VDD VDD pmos_lvt l=20n nfin=16
CW1 Y VSS {cw} m=1
.ends
"""


def copy(seed, text=CELLS):
    header, body = oscmm.subckts(text)["inv"]
    return oscmm.mismatched_copy("inv", header, body, "inv_x", np.random.default_rng(seed), "xi")


def test_every_device_gets_a_delvtrand_and_the_rest_is_kept():
    text, record = copy(3)
    lines = text.splitlines()
    assert lines[0].split()[:2] == [".subckt", "inv_x"] and lines[-1] == ".ends inv_x"
    assert [d for _, d, _, _ in record] == ["N1", "N2"]
    assert [n for _, _, n, _ in record] == [1, 16]
    devices = [line for line in lines if line.startswith("N")]
    assert all(" delvtrand=" in line for line in devices)
    assert "CW1 Y VSS {cw} m=1" in lines and not any("delvtrand" in line for line in lines if line.startswith("C"))


def test_sigma_scales_as_one_over_root_nfin():
    # 2000 one-fin and 2000 sixteen-fin devices: 15 mV and 15/4 mV to 6 % (the estimate's spread is 1.6 %)
    devices = [f"N{k} Y A VSS VSS nmos_lvt l=20n nfin=1" for k in range(2000)]
    devices += [f"N{k} Y A VDD VDD pmos_lvt l=20n nfin=16" for k in range(2000, 4000)]
    _, record = oscmm.mismatched_copy("inv", ".subckt inv VDD VSS A Y", devices, "inv_x", np.random.default_rng(11), "xi")
    one = np.array([v for _, _, n, v in record if n == 1])
    sixteen = np.array([v for _, _, n, v in record if n == 16])
    assert len(one) == 2000 and len(sixteen) == 2000
    assert np.std(one) == pytest.approx(15e-3, rel=0.06)
    assert np.std(sixteen) == pytest.approx(15e-3 / 4, rel=0.06)
    assert abs(np.mean(one)) < 3 * 15e-3 / math.sqrt(len(one))


def test_the_same_seed_gives_the_same_values_and_another_seed_others():
    a, b, c = copy(5), copy(5), copy(6)
    assert a == b
    assert [v for *_, v in a[1]] != [v for *_, v in c[1]]


def test_m_multiplies_the_fins():
    text, record = copy(2, CELLS.replace("nfin=16", "nfin=4 m=4"))
    assert record[1][2] == 16


@pytest.mark.parametrize("bad", [CELLS.replace("nfin=16", "nfin=x"), CELLS.replace(" nfin=1\n", "\n"),
                                 CELLS.replace("nfin=16", "nfin=16 delvtrand=0.01"),
                                 CELLS.replace("nfin=16", "nfin=0")])
def test_a_device_that_cannot_be_given_an_offset_fails(bad):
    with pytest.raises(oscmm.MismatchError):
        copy(1, bad)


@pytest.mark.parametrize("bad", [CELLS.replace(".ends", ""), CELLS.replace(".subckt inv", ".ends\n.subckt inv"),
                                 CELLS + ".subckt inner A\n.subckt x B\n.ends\n"])
def test_a_garbled_netlist_fails(bad):
    with pytest.raises(oscmm.MismatchError):
        oscmm.subckts(bad)


@pytest.fixture(scope="module")
def built_cells():
    text = "\n".join((ROOT / "build" / "cells" / f"{cell}.spice").read_text() for cell in oscmm.MISMATCHED)
    return text, (ROOT / "spice" / "vco.spice").read_text()


def test_each_instance_of_the_ring_gets_its_own_draws(built_cells):
    cells, vco = built_cells
    text, record = oscmm.mismatched_ring(cells, vco, 7)
    where = {}
    for inst, device, n, value in record:
        where.setdefault(inst, []).append(value)
    stages = [f"xvco.xvco_stage{k}" for k in range(1, 5)]
    assert all(s in where for s in stages) and "xdbl" in where and "xout" in where and "xvco.xvco_v2i" in where
    assert len({tuple(where[s]) for s in stages}) == 4          # four vco_stage instances, four draws
    assert len({tuple(v) for k, v in where.items() if "tapbuf" in k}) == 8
    values = [v for *_, v in record]
    assert len(set(values)) == len(values) and all(v != 0 for v in values)
    # every instance line of the vco copy names its own copy, and every copy is defined once
    for k in range(1, 5):
        assert f"vco_stage_mm7_xvco_stage{k}" in text
        assert text.count(f".subckt vco_stage_mm7_xvco_stage{k} ") == 1
    assert ".subckt vco_mm7 " in text and ".subckt dbl_mm7 " in text and ".subckt outbuf_mm7 " in text
    # as many devices as the leaves hold, instance by instance
    leaves = oscmm.subckts(cells)
    count = lambda cell: sum(oscmm.is_device(line) for line in leaves[cell][1])
    assert len(record) == 4 * count("vco_stage") + count("vco_v2i") + 8 * count("tapbuf") + count("dbl") + count("outbuf")


def test_seed_zero_is_the_nominal_ring(built_cells):
    cells, vco = built_cells
    text, record = oscmm.mismatched_ring(cells, vco, 0)
    assert all(v == 0.0 for *_, v in record)
    assert all(" delvtrand=0" in line for line in text.splitlines() if line.startswith("N"))


def test_the_ring_copy_refuses_a_missing_leaf(built_cells):
    cells, vco = built_cells
    with pytest.raises(oscmm.MismatchError):
        oscmm.mismatched_ring(cells.replace(".subckt dbl ", ".subckt dbl_other "), vco, 1)
    with pytest.raises(oscmm.MismatchError):
        oscmm.mismatched_ring(cells, vco.replace(" tapbuf\n", " inverter\n", 1), 1)


def test_the_seed_deck_names_the_copies_and_reads_what_it_writes(built_cells, tmp_path):
    cells, vco = built_cells

    class Corner:
        name, vdd, temp = "tt", 0.7, 25.0

        @staticmethod
        def includes(*levels):
            return '.include "header.spice"\n.include "cells.spice"'

    deck = oscmm.seed_deck(Corner, cells, vco, 3, 19, 0.33146, 0.26, 2.0e9, "seed3", 3e-12)
    assert "xvco vdd 0 vctrl nbv b0 b1 b2 b3 b4 ip in qp qn ck vco_mm3" in deck
    assert "xdbl vdd 0 ip in qp qn dbl dbl_mm3" in deck and "xout vdd 0 dbl clkout outbuf_mm3" in deck
    assert "bvc vc_s 0 V=0.331460*" in deck
    assert "wrdata seed3.txt v(vctrl) v(ck) v(ip) v(clkout)" in deck
    # band 19 = 10011: bits 0, 1, 4 high after the supply, bits 2, 3 low
    for bit, high in enumerate([1, 1, 0, 0, 1]):
        line = next(x for x in deck.splitlines() if x.startswith(f"bb{bit} "))
        assert ("+0.700000" in line) == bool(high)
    stop = float(next(x for x in deck.splitlines() if x.startswith(".tran")).split()[2])
    assert stop == pytest.approx(oscmm.stop_time(2.0e9))
    # the read's span (the anchor within half a cycle of START, the first like edge 0.33 cycles after it,
    # CYCLES cycles) fits before the end at the slowest ring that is read
    slowest = 2.0e9 * (1 - oscmm.FREQ_TOLERANCE)
    assert oscmm.START + (0.5 + 0.33 + oscmm.CYCLES) / slowest < stop


# ---- calibration of each seed ---------------------------------------------------------------------------

def test_delay_sum_known_answer():
    # two stages at two sweep points: N currents 1 and 2 uA, P currents 2 and 4 uA (signs as sensed)
    n = [[1e-6, 2e-6], [1e-6, 2e-6]]
    p = [[-2e-6, -4e-6], [-2e-6, -4e-6]]
    assert list(oscmm.delay_sum(n, p)) == pytest.approx([2 * (1e6 + 0.5e6), 2 * (0.5e6 + 0.25e6)])


@pytest.mark.parametrize("n, p", [([[1e-6, 0.0]], [[1e-6, 1e-6]]), ([[1e-6, 2e-6]], [[1e-6]]),
                                  ([[1e-6, float("nan")]], [[1e-6, 1e-6]]), ([], [])])
def test_delay_sum_refuses_a_missing_current(n, p):
    with pytest.raises(measure.MeasureError):
        oscmm.delay_sum(n, p)


SWEEP = np.linspace(0.2, 0.5, 151)


def test_match_vctrl_known_answer():
    # delay measure 1/V: a seed 10 % slower (1.1/V) matches the nominal's at 0.3 V at 0.33 V, a faster
    # one (0.9/V) at 0.27 V; one that would need 0.6 V starts at the sweep's end
    measures = {0: 1 / SWEEP, 1: 1.1 / SWEEP, 2: 0.9 / SWEEP, 3: 2.0 / SWEEP}
    found = oscmm.match_vctrl(SWEEP, measures, 0.3)
    assert found[0] == pytest.approx(0.3, abs=1e-4)
    assert found[1] == pytest.approx(0.33, abs=2e-4)
    assert found[2] == pytest.approx(0.27, abs=2e-4)
    assert found[3] == pytest.approx(0.5)


@pytest.mark.parametrize("measures, vctrl0", [({1: 1 / SWEEP}, 0.3),                       # no nominal
                                              ({0: SWEEP}, 0.3),                           # rising measure
                                              ({0: 1 / SWEEP, 1: (1 / SWEEP)[:-1]}, 0.3),  # short
                                              ({0: 1 / SWEEP}, 0.6)])                      # outside the sweep
def test_match_vctrl_refuses_a_garbled_sweep(measures, vctrl0):
    with pytest.raises(measure.MeasureError):
        oscmm.match_vctrl(SWEEP, measures, vctrl0)


TAPS = [0.21 + 0.04 * k for k in range(8)]
FREQS = [1.75e9 + 0.15e9 * k for k in range(8)]          # 1.75..2.80 GHz, 3.75 GHz/V
FITTED = np.array([2.0e9 * 1.03 ** (b - 19) for b in range(32)])   # each band 3 % above the one below


def test_tuning_reads_its_curve_and_carries_it_to_another_band():
    tuning = oscmm.Tuning(19, TAPS, FREQS, FITTED)
    assert tuning.frequency(19, 0.33) == pytest.approx(2.2e9)
    assert tuning.frequency(18, 0.33) == pytest.approx(2.2e9 / 1.03)
    assert tuning.solve(19, 2.2e9) == (pytest.approx(0.33), 0)
    assert tuning.solve(19, 1.5e9) == (pytest.approx(0.21), -1)
    assert tuning.solve(19, 3.0e9) == (pytest.approx(0.49), 1)


def test_tuning_refuses_a_curve_that_does_not_rise():
    with pytest.raises(measure.MeasureError):
        oscmm.Tuning(19, TAPS, FREQS[::-1], FITTED)
    with pytest.raises(measure.MeasureError):
        oscmm.Tuning(19, TAPS[:1], FREQS[:1], FITTED)
    with pytest.raises(measure.MeasureError):
        oscmm.Tuning(19, TAPS, FREQS[:7], FITTED)


def test_correction_moves_vctrl_along_the_scaled_curve():
    tuning = oscmm.Tuning(19, TAPS, FREQS, FITTED)
    # at 0.33 V the nominal runs 2.2 GHz and the seed 2.42 GHz (ratio 1.1): the target 2.0 GHz needs the
    # nominal at 2.0/1.1 = 1.818 GHz, 0.21 + 0.04 * (0.0682/0.15) = 0.2282 V; the other way for a slow seed
    band, vctrl = oscmm.correction(tuning, 19, 0.33, 2.42e9, 2.0e9)
    assert band == 19 and vctrl == pytest.approx(0.21 + 0.04 * (2.0e9 / 1.1 - 1.75e9) / 0.15e9, rel=1e-9)
    band, vctrl = oscmm.correction(tuning, 19, 0.33, 1.98e9, 2.0e9)
    assert band == 19 and vctrl == pytest.approx(0.21 + 0.04 * (2.0e9 / 0.9 - 1.75e9) / 0.15e9, rel=1e-9)


def test_correction_steps_the_band_past_the_taps():
    tuning = oscmm.Tuning(19, TAPS, FREQS, FITTED)
    # a seed 20 % fast at tap 0 (2.1 GHz): the nominal would need 1.667 GHz, below band 19's tap 0:
    # band 18 (its curve 1/1.03 of band 19's), at 1.667*1.03 = 1.717 GHz on band 19's curve: still
    # below tap 0, so band 18's tap 0
    band, vctrl = oscmm.correction(tuning, 19, 0.21, 2.1e9, 2.0e9)
    assert band == 18 and vctrl == pytest.approx(0.21)
    # a seed 25 % slow at tap 7: band 20
    band, vctrl = oscmm.correction(tuning, 19, 0.49, 2.1e9, 2.6e9)
    assert band == 20


def test_correction_refuses_a_missing_frequency():
    tuning = oscmm.Tuning(19, TAPS, FREQS, FITTED)
    with pytest.raises(measure.MeasureError):
        oscmm.correction(tuning, 19, 0.33, float("nan"), 2.0e9)


def test_starve_devices_of_the_built_stage(built_cells):
    cells, _ = built_cells
    found = oscmm.starve_devices(oscmm.subckts(cells)["vco_stage"][1])
    assert sorted(side for _, side in found) == ["n", "p"]
    with pytest.raises(oscmm.MismatchError):
        oscmm.starve_devices([line for line, _ in found[:1]])


# ---- the doubler's edge count ------------------------------------------------------------------------

def test_edges_per_cycle_with_an_output_edge_at_a_ring_edge():
    # ss with doubled wires: an output fall 0.1 ps after the first CK edge, periods 250.1 / 249.7 ps
    ck = 2.3e-9 + np.array([0.0, 500.0, 999.8, 1499.8, 1999.8]) * 1e-12
    out = doubled_edges(ck[0] + 0.1e-12, 10, 250.1e-12, 249.7e-12)
    assert oscmm.edges_per_cycle(ck, out) == pytest.approx(2.0)


def test_edges_per_cycle_known_answers():
    ck = 2.0e-9 + np.arange(6) * T
    assert oscmm.edges_per_cycle(ck, doubled_edges(2.07e-9, 12, T / 2, T / 2)) == pytest.approx(2.0)
    assert oscmm.edges_per_cycle(ck, doubled_edges(2.07e-9, 6, T, T)) == pytest.approx(1.0)
    glitch = np.sort(np.append(doubled_edges(2.07e-9, 12, T / 2, T / 2), 2.07e-9 + 1.3 * T))
    assert oscmm.edges_per_cycle(ck, glitch) == pytest.approx(2.25)
    assert oscmm.edges_per_cycle(ck, np.array([])) == 0.0


@pytest.mark.parametrize("ck", [np.array([2.0e-9]), 2.0e-9 + np.arange(2) * T])
def test_edges_per_cycle_refuses_a_stopped_ring(ck):
    with pytest.raises(measure.MeasureError):
        oscmm.edges_per_cycle(ck, doubled_edges(2.07e-9, 12, T / 2, T / 2))
