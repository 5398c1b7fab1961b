"""The logic bench's measuring code: band maps from the osc log, the plant's answers (DIV, the gain
counter, the closed loop), the model's run_until and gear_by_caller, the bench's summary."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import corner, discrete  # noqa: E402
from tb import bandmaps, plant  # noqa: E402
from tb.logic import summarise  # noqa: E402

CASES = ROOT / "tests" / "cases"
T = plant.T_REF
TAPS = [0.21, 0.25, 0.29, 0.33, 0.37, 0.41, 0.45, 0.49]


def osc_log(drop=None, garble=None, taps=TAPS):
    """An osc log's band part: band b at 1 + 0.05 b GHz (tap 0), x1.15 at tap 3, x1.5 at tap 7."""
    lines = ["# bands: the bias by its operating point at tt, 125 C: VPRE at taps 0..7 "
             + " ".join(f"{v:.5f}" for v in taps) + " V, NBV 0.25660 V"]
    for b in range(32):
        if b == drop:
            continue
        f = [1 + 0.05 * b, (1 + 0.05 * b) * 1.15, (1 + 0.05 * b) * 1.5]
        line = (f"# band {b:2d}: tap 0 {taps[0]:.3f} V {f[0]:.4f} GHz (out {2 * f[0]:.4f}), "
                f"tap 3 {taps[3]:.3f} V {f[1]:.4f} GHz (out {2 * f[1]:.4f}), "
                f"tap 7 {taps[7]:.3f} V {f[2]:.4f} GHz (out {2 * f[2]:.4f})")
        if b == garble:
            line = line.replace("tap 3", "tap three")
        lines.append(line)
    lines.append("fout_min_ghz = 2.0")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- band maps
def test_osc_log_known_answer():
    taps, bands = bandmaps.parse_osc_log(osc_log())
    assert taps == TAPS
    assert sorted(bands) == list(range(32))
    assert bands[10] == pytest.approx([1.5e9, 1.725e9, 2.25e9])
    assert bands[31][2] == pytest.approx(3.825e9)


@pytest.mark.parametrize("kw, words", [({"drop": 17}, "missing for bands [17]"), ({"garble": 4}, "garbled"),
                                       ({"taps": TAPS[::-1]}, "do not rise")])
def test_osc_log_missing_or_garbled_fails(kw, words):
    with pytest.raises(ValueError, match=words.replace("[", r"\[").replace("]", r"\]")):
        bandmaps.parse_osc_log(osc_log(**kw))


def test_osc_log_without_taps_line_fails():
    text = "\n".join(line for line in osc_log().splitlines() if not line.startswith("# bands:"))
    with pytest.raises(ValueError, match="taps 0..7"):
        bandmaps.parse_osc_log(text)


def test_osc_log_band_slower_than_the_one_below_fails():
    text = osc_log().replace("# band  9: tap 0 0.210 V 1.4500", "# band  9: tap 0 0.210 V 1.3000")
    with pytest.raises(ValueError, match="band 9 is not faster"):
        bandmaps.parse_osc_log(text)


def test_osc_map_records_its_source(tmp_path):
    d = bandmaps.osc_map(osc_log(), "tt", 125, "the osc run at tt, 125 C, commit abc1234")
    assert d["script"] == "tb/bandmaps.py" and "abc1234" in d["generated"] and d["vdd"] == 0.7
    path = tmp_path / "m.json"
    path.write_text(json.dumps(d))
    m = plant.load_map(path)
    assert m.table[10, 0] == pytest.approx(1.5e9) and m.table[10, 7] == pytest.approx(2.25e9)


def test_loop_values_missing_key_fails():
    d = json.loads((CASES / "loopvalues_tt.json").read_text())
    d.pop("boost_gain")
    with pytest.raises(ValueError, match="boost_gain"):
        bandmaps.loop_values(d, "run")


def test_eight_taps_ln_f_linear_in_volts():
    """Taps at 0..7 V, f 1, 8, 128 at taps 0, 3, 7: the filled taps are 2, 4 (x2 a tap) and 16, 32, 64."""
    f = plant.eight_taps(list(range(8)), [1.0, 8.0, 128.0])
    assert f == pytest.approx([1, 2, 4, 8, 16, 32, 64, 128])


def test_committed_maps_load_and_are_the_osc_runs():
    for name in ("tt_-40", "tt_125", "ss_-40", "ss_125", "ff_-40", "ff_125"):
        d = json.loads((CASES / f"bandmap_{name}.json").read_text())
        assert "tb/bandmaps.py" in d["generated"] and "osc run" in d["run"]
        m = plant.load_map(CASES / f"bandmap_{name}.json")
        assert np.all(np.diff(m.table, axis=0) > 0) and np.all(np.diff(m.table, axis=1) > 0)
    assert plant.load_map(CASES / "bandmap_tt_125.json").table[0, 0] == pytest.approx(1.0377e9)


@pytest.mark.parametrize("change, words", [(lambda d: d["bands_hz"].pop("5"), "bands 0..31"),
                                           (lambda d: d["bands_hz"].__setitem__("5", [2e9, 1e9, 3e9]), "band 5"),
                                           (lambda d: d.pop("tap_volts"), "tap_volts")])
def test_load_map_missing_or_garbled_fails(tmp_path, change, words):
    d = json.loads((CASES / "bandmap_tt_125.json").read_text())
    change(d)
    path = tmp_path / "m.json"
    path.write_text(json.dumps(d))
    with pytest.raises(ValueError, match=words):
        plant.load_map(path)
    with pytest.raises(ValueError):
        plant.load_map(tmp_path / "absent.json")


# ---------------------------------------------------------------- the plant
@pytest.fixture
def tt():
    return plant.load_map(CASES / "bandmap_tt_125.json"), plant.load_loop(CASES / "loopvalues_tt.json")


def ctl(**kw):
    c = dict(en=1, pfden=0, pre=1, sel=3, boost=0, gear=0, band=0, trim=0, p=2, rstb=1, gate=0)
    c.update(kw)
    return c


class Driver:
    def __init__(self, p):
        self.p, self.k, self.events, self.gcnt = p, 0, [], None

    def run(self, c, cycles=1):
        for _ in range(cycles):
            ev, self.gcnt = self.p.step(self.k * T + 1e-12, c)
            self.events += ev
            self.k += 1
        return self.gcnt

    def now(self):
        return self.k * T + 1e-12


def test_search_window_counts_the_model_floor(tt):
    """A W-cycle window after an RSTB pulse counts floor(f(tap 3) W T / N) DIV falls (here 31 of 32 at
    N = 10, band 24 of tt 125 C, and the next band's 32-cycle window counts 32 or more)."""
    m, lv = tt
    d = Driver(plant.Plant(m, lv))
    d.run(ctl(), 40)
    for band, w in ((24, 32), (28, 32), (25, 64)):
        d.run(ctl(band=band, rstb=0))
        t0 = d.now()
        d.run(ctl(band=band), w)
        count = sum(1 for t in d.p.falls if t0 <= t < d.now())
        assert count == math.floor(m.bmap.f(band, 3) * w * T / 10)
    assert math.floor(m.bmap.f(24, 3) * 32 * T / 10) == 31


def test_gain_counts_equal_the_model(tt):
    m, lv = tt
    exp = plant.expected_entry(m, 10)
    d = Driver(plant.Plant(m, lv))
    d.run(ctl(band=exp["band"]), 40)
    counts = []
    for tap in (3, 7):
        d.run(ctl(band=exp["band"], sel=tap), 20)
        assert d.run(ctl(band=exp["band"], sel=tap, rstb=0)) == 0
        assert d.run(ctl(band=exp["band"], sel=tap, gate=1), 32) is None       # X while counting
        counts.append(d.run(ctl(band=exp["band"], sel=tap)))
    assert counts == [exp["c_lo"], exp["c_hi"]] == [318, 411]


def test_rstb_holds_the_divider(tt):
    m, lv = tt
    d = Driver(plant.Plant(m, lv))
    d.run(ctl(band=20), 30)
    n0 = len(d.p.falls)
    d.run(ctl(band=20, rstb=0), 5)
    assert len(d.p.falls) == n0
    t0 = d.now()
    d.run(ctl(band=20), 2)
    f = m.bmap.f(20, 3)
    assert d.p.falls[n0] - t0 == pytest.approx(10 / f, rel=1e-3)      # the first fall N ring cycles later


def test_divider_edges_alternate(tt):
    m, lv = tt
    d = Driver(plant.Plant(m, lv))
    d.run(ctl(band=31, sel=7, p=0), 60)
    divs = [v for _, s, v in sorted(d.events) if s == "div"]
    assert all(a != b for a, b in zip(divs, divs[1:]))


def test_closed_loop_settles_from_the_lock_tap(tt):
    """Release from the model's entry with BOOST and GEAR driven as the RTL would: DIV settles on REF's
    fall within 30 ps, and a DIV lagging REF reads a positive error."""
    m, lv = tt
    exp = plant.expected_entry(m, 10)
    p = plant.Plant(m, lv)
    d = Driver(p)
    c = ctl(band=exp["band"], sel=exp["tap"], trim=exp["trim"])
    d.run(c, 60)
    c = dict(c, pre=0, pfden=1, boost=1, gear=1)
    held = 0
    for i in range(300):
        d.run(c)
        held = held + 1 if p.lockwin else 0
        if c["boost"] and held >= 8:
            c = dict(c, boost=0, gear=0)
    assert not c["boost"]
    errs = [e for _, e in p.errors[-64:]]
    assert max(abs(e) for e in errs) <= 30e-12
    lw = [v for _, s, v in d.events if s == "lockwin"]
    assert lw[-1] == 1
    p.kick(2.0)                                                   # DIV two ring cycles late
    d.run(c, 1)
    assert p.errors[-1][1] > 0.5e-9


def test_settle_time_is_after_the_last_excursion(tt):
    p = plant.Plant(*tt)
    assert p.settle_time(30e-12) is None
    p.errors = [(1.0, 50e-12), (2.0, -10e-12), (3.0, -31e-12), (4.0, 29e-12), (5.0, -5e-12)]
    assert p.settle_time(30e-12) == 4.0
    p.errors = p.errors[::-1]
    assert p.settle_time(30e-12) is None                      # the last one is outside
    p.errors = [(1.0, 1e-12), (2.0, -1e-12)]
    assert p.settle_time(30e-12) == 1.0


def test_half_cycle_steps_start_the_divider_at_the_falling_edge(tt):
    """Half-cycle steps (the harness's): RSTB rising on REF's falling edge half a cycle before the
    release starts the divider there, so with the ring at N x 250 MHz DIV's first fall meets REF's
    first fall after the release (the model's start), not 2 ns after it."""
    m, lv = tt
    exp = plant.expected_entry(m, 10)
    p = plant.Plant(m, lv)
    h = T / 2
    k = 0
    c = ctl(band=exp["band"], sel=exp["tap"], trim=exp["trim"], rstb=0)
    for _ in range(121):                                      # 60.5 cycles of preset, RSTB low
        p.step(k * h + 1e-12, c, h)
        k += 1
    p.step(k * h + 1e-12, dict(c, rstb=1), h)                 # REF falls: RSTB rises
    k += 1
    c = dict(c, rstb=1, pre=0, pfden=1, boost=1, gear=1)
    for _ in range(4):
        p.step(k * h + 1e-12, c, h)
        k += 1
    t_err = m.bmap.f(exp["band"], exp["tap"]) / 2.5e9 - 1      # the tap's start error (-0.6 %)
    assert abs(p.errors[0][1]) < 0.1e-9 and abs(p.errors[0][1]) == pytest.approx(abs(t_err) * 4e-9, rel=0.05)
    (r,) = p.releases
    assert abs(r["e0"]) <= r["bound"] and r["e0"] == pytest.approx(p.errors[0][1], abs=1e-15)
    assert r["bound"] == pytest.approx(0.5 / m.bmap.f(exp["band"], exp["tap"]) + abs(t_err) * 4e-9 + 20e-12, rel=1e-3)


def test_release_on_the_rising_edge_is_outside_the_model_start(tt):
    """RSTB rising with PFDEN on the release's rising edge: DIV's first fall comes about 2 ns after
    REF's, outside the start that the model assumes: a little under 2 ns, since UP is on, boosted, for
    those 2 ns and the ring speeds up as C2 charges (1.73 ns at tt with R 2.5k, C1 75p, C2 1.25p)."""
    m, lv = tt
    exp = plant.expected_entry(m, 10)
    p = plant.Plant(m, lv)
    d = Driver(p)
    c = ctl(band=exp["band"], sel=exp["tap"], trim=exp["trim"], rstb=0)
    d.run(c, 60)
    d.run(dict(c, rstb=1, pre=0, pfden=1, boost=1, gear=1), 3)
    (r,) = p.releases
    assert r["e0"] > r["bound"] and 1.5e-9 < r["e0"] < 2e-9


def test_boost_gear_differing_is_refused(tt):
    m, lv = tt
    d = Driver(plant.Plant(m, lv))
    d.run(ctl(), 30)
    with pytest.raises(plant.PlantError, match="BOOST"):
        d.run(ctl(pre=0, pfden=1, boost=1, gear=0))


def test_model_run_until_matches_run():
    ring = discrete.LinearRing(2.5e9, 3e9)
    mk = lambda: discrete.Loop(ring, discrete.Filter(10e3, 25e-12, 1e-12), discrete.Pump(10e-6), 10, 250e6,
                               100e-12, 0.0, 0.0)
    a, b = mk(), mk()
    a.run(60)
    for k in range(1, 62):
        b.run_until(k * 4e-9 + 1e-12)
    assert np.allclose(a.div_times[:60], b.div_times[:60], atol=1e-15, rtol=0)
    assert a.lockwin_at_ref[:60] == b.lockwin_at_ref[:60]


def test_model_gear_by_caller_keeps_boost():
    ring = discrete.LinearRing(2.5e9, 3e9)
    lp = discrete.Loop(ring, discrete.Filter(10e3, 25e-12, 1e-12), discrete.Pump(10e-6, boost_gain=3), 10, 250e6,
                       0.0, 0.0, 0.0, boost=True, gear_by_caller=True, div_remaining=10.0)
    lp.run(300)
    assert lp.boost and lp.gear_off is None
    own = discrete.Loop(ring, discrete.Filter(10e3, 25e-12, 1e-12), discrete.Pump(10e-6, boost_gain=3), 10, 250e6,
                        0.0, 0.0, 0.0, boost=True, div_remaining=10.0)
    own.run(300)
    assert not own.boost and own.gear_off is not None
    with pytest.raises(ValueError):
        discrete.Loop(ring, discrete.Filter(1, 1, 1), discrete.Pump(1), 10, 250e6, 1e-12, 0, 0, div_remaining=5)


# ---------------------------------------------------------------- the bench's summary
def test_summary_counts_failures_and_cal_fail_cases():
    res = [{"case": "a", "verdict": "PASS", "reason": "x"},
           {"case": "up", "verdict": "PASS", "cal_fail_case": True},
           {"case": "down", "verdict": "FAIL", "cal_fail_case": False},
           {"case": "b", "verdict": "FAIL", "reason": "y"}]
    lines, fig, complete = summarise(["a", "up", "down", "b"], res)
    assert fig == {"failures": 2, "cal_fail_cases": 1, "cases": 4} and complete
    assert lines[-1] == "# failing cases: down, b"
    assert "checked against the model's start: 0" in lines[-2]
    lines, fig, complete = summarise(["b", "a", "c"], res[::-1])
    assert fig["failures"] == 2 and not complete and "# NO VERDICT c" in lines


def test_summary_garbled_record_fails():
    with pytest.raises(ValueError):
        summarise(["a"], [{"case": "a", "verdict": "maybe"}])
    with pytest.raises(ValueError):
        summarise(["a"], ["a PASS"])
