"""The logic (rtl/): lint in three tools, the lock-tap and trim engines against model.corner, and
the sequencer's cycle counts and fail causes around a plain plant (tests/rtl/seq_tb.sv).

Icarus, Verilator and Yosys are required: a missing tool fails these tests, never skips them.
"""

import os
import random
import shutil
import subprocess
from pathlib import Path

import pytest

from model.corner import lock_tap, trim_code

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))


def run(cmd, **kw):
    return subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=600, **kw)


# ---------------------------------------------------------------------------------------- lint
@pytest.fixture(scope="module")
def lint():
    return run(["make", "-s", "rtl-lint"])


def test_rtl_lint_clean(lint):
    assert lint.returncode == 0, lint.stdout + lint.stderr
    assert "generic cells, no latch" in lint.stdout


def test_rtl_lint_fails_on_a_warning(tmp_path):
    # a width mismatch that Icarus accepts and Verilator warns about must fail the target
    for f in RTL:
        shutil.copy(f, tmp_path / f.name)
    regs = tmp_path / "kilnpll_regs.sv"
    text = regs.read_text()
    assert "assign w_ctrl   = wr && (addr == 4'h0);" in text
    regs.write_text(text.replace("assign w_ctrl   = wr && (addr == 4'h0);",
                                 "assign w_ctrl   = wr && (addr == 3'h0);"))
    r = run(["make", "-s", "rtl-lint", f"RTL={' '.join(str(tmp_path / f.name) for f in RTL)}"])
    assert r.returncode != 0
    assert "Verilator failed or warned" in r.stdout + r.stderr


def test_rtl_lint_fails_without_a_tool(tmp_path):
    # PATH with everything the target uses but Verilator
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for tool in ("iverilog", "yosys", "make", "cat", "grep", "awk", "mkdir", "test", "sh", "bash"):
        found = shutil.which(tool)
        if found:
            (bin_dir / tool).symlink_to(found)
    env = dict(os.environ, PATH=str(bin_dir))
    r = run([str(bin_dir / "make"), "-s", "rtl-lint"], env=env)
    assert r.returncode != 0
    assert "Verilator failed or warned" in r.stdout + r.stderr


# ---------------------------------------------------------------------------------------- engines
def engine_cases():
    """Fixed-seed cases: random counts, counts around the target, the rails, and known answers."""
    rng = random.Random(7)
    rows = [(373, 455, 12), (409, 491, 12), (262, 344, 12), (1, 2, 8), (1, 1023, 12), (1022, 1023, 8),
            (384, 385, 12), (256, 257, 8), (383, 1023, 12), (100, 101, 10)]
    for n in range(8, 13):
        t = 32 * n
        for _ in range(150):
            a = rng.randint(1, 1022)
            rows.append((a, rng.randint(a + 1, 1023), n))
        for _ in range(150):
            a = rng.randint(t - 150, min(1022, t + 60))
            rows.append((a, rng.randint(a + 1, min(1023, a + 250)), n))
    return rows


@pytest.fixture(scope="module")
def engines(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("rtl_engines")
    cases = engine_cases()
    (tmp / "cases.txt").write_text("".join(f"{a} {b} {n}\n" for a, b, n in cases))
    vvp = tmp / "units.vvp"
    r = run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "tests/rtl/units_tb.sv"),
             str(ROOT / "rtl/kilnpll_tap.sv"), str(ROOT / "rtl/kilnpll_log2.sv"), str(ROOT / "rtl/kilnpll_trim.sv")])
    assert r.returncode == 0, r.stdout + r.stderr
    r = run(["vvp", "-n", str(vvp), f"+cases={tmp / 'cases.txt'}"])
    assert r.returncode == 0 and "END" in r.stdout, r.stdout + r.stderr
    out = {}
    for line in r.stdout.splitlines():
        f = line.split()
        if len(f) == 7:
            a, b, n, tap, trim, sat, cycles = map(int, f)
            out[(a, b, n)] = (tap, trim, bool(sat), cycles)
    assert len(out) == len(set(cases)), "the engine bench printed fewer results than cases"
    return out


def test_engines_known_answers(engines):
    # c3 373, c7 455 at N = 12: x = 3.585 -> tap 4; 157*12/82 = 22.98 -> B + T = 23, T = 21
    assert engines[(373, 455, 12)][:3] == (4, 21, False)
    # c3 above the target (band 0 still fast at tap 3): x = 1.62 -> tap 2
    assert engines[(409, 491, 12)][:3] == (2, 21, False)
    # dc = 1: 157*8 = 1256 -> T clipped to 31, saturated; x far below 0 -> tap 0
    assert engines[(1022, 1023, 8)][:3] == (0, 31, True)
    # dc = 1022 at N = 12: round(1.84) = 2 -> T = 0, not saturated; c3 = 1: x = 3 + 4 ln 384 / ln 1023
    # = 6.43 -> tap 6
    assert engines[(1, 1023, 12)][:3] == (6, 0, False)


def test_engines_match_model_on_every_case(engines):
    bad = []
    for (a, b, n), (tap, trim, sat, _) in engines.items():
        t, s = trim_code(n, b - a)
        k = lock_tap(a, b, n)
        if (tap, trim, sat) != (k, t, s):
            bad.append(((a, b, n), (tap, trim, sat), (k, t, s)))
    assert not bad, f"{len(bad)} cases differ from model.corner (rtl, model): {bad[:5]}"


def test_engines_finish_inside_tap_cycles(engines):
    # kilnpll_seq gives the engines TAP_CYCLES = 25 cycles from the read of c7: the read, the checks,
    # then start_b; the bench counts from start_b's edge to the cycle after busy fell
    worst = max(v[3] for v in engines.values())
    assert worst == 23


# ---------------------------------------------------------------------------------------- sequencer
@pytest.fixture(scope="module")
def seq_vvp(tmp_path_factory):
    vvp = tmp_path_factory.mktemp("rtl_seq") / "seq.vvp"
    r = run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "tests/rtl/seq_tb.sv"), *map(str, RTL)])
    assert r.returncode == 0, r.stdout + r.stderr
    return vvp


def seq(vvp, *args):
    r = run(["vvp", "-n", str(vvp), *args])
    assert r.returncode == 0 and "END" in r.stdout, r.stdout + r.stderr
    events = []
    for line in r.stdout.splitlines():
        f = line.split()
        if f and f[0] in ("en", "release", "locked", "unlocked", "cal_fail", "ratio_write", "status", "entry",
                          "rstb_ahead"):
            events.append(f)
    return events


def first(events, name):
    hits = [e for e in events if e[0] == name]
    assert hits, f"no {name} event in {events}"
    return hits[0]


def fields(event):
    return {event[i]: int(event[i + 1]) for i in range(len(event) - 1) if not event[i].lstrip("-").isdigit()}


def test_cold_start_cycles_and_entry(seq_vvp):
    ev = seq(seq_vvp)
    assert int(first(ev, "en")[1]) == 1
    rel = first(ev, "release")
    # 1 + 20 start + 20 preset + 234 search + 104 gain + 25 read/tap + 20 lock-tap preset
    assert int(rel[1]) == 424
    assert fields(rel) == {"release": 424, "band": 19, "sel": 4, "trim": 21, "p": 4}
    # two 32-cycle windows after release, decided 3 edges after the window's end
    assert int(first(ev, "locked")[1]) == 424 + 67
    # RSTB rises on REF's falling edge half a cycle before the release edge (doc/notes/rtl-05)
    assert int(first(ev, "rstb_ahead")[1]) == 2000
    st = fields(first(ev, "status"))
    assert st["status"] == 0b000011 and st["cause"] == 0 and st["c3"] == 373 and st["c7"] == 455
    assert st["id"] == 0x6B
    entries = {int(e[1]): fields(e) for e in ev if e[0] == "entry"}
    assert entries[4]["valid"] == 1 and (entries[4]["band"], entries[4]["trim"], entries[4]["tap"]) == (19, 21, 4)
    assert all(entries[p]["valid"] == 0 for p in range(4))


def test_cal_all_then_relock_from_the_table(seq_vvp):
    ev = seq(seq_vvp, "+calall", "+relock=2", "+cycles=2600")
    rels = [e for e in ev if e[0] == "release"]
    assert int(rels[0][1]) == 1 + 20 + 5 * (20 + 234 + 104 + 25) + 20
    assert int(rels[1][1]) - int(first(ev, "ratio_write")[1]) == 21
    assert fields(rels[1])["p"] == 2 and fields(rels[1])["band"] == 13
    entries = {int(e[1]): fields(e) for e in ev if e[0] == "entry"}
    assert [entries[p]["band"] for p in range(5)] == [7, 10, 13, 16, 19]
    assert all(entries[p]["valid"] == 1 for p in range(5))


def test_ratio_written_mid_search_finishes_under_the_latched_n(seq_vvp):
    # R8: RATIO written inside the search for N = 12; the entry is stored for N = 12, then N = 9 is
    # calibrated in full (no entry) and released
    ev = seq(seq_vvp, "+midratio=1", "+cycles=1000")
    assert int(first(ev, "ratio_write")[1]) < 20 + 20 + 234
    rels = [fields(e) for e in ev if e[0] == "release"]
    assert len(rels) == 1 and rels[0]["release"] == 1 + 20 + 2 * (20 + 234 + 104 + 25) + 20
    assert rels[0]["p"] == 1 and rels[0]["band"] == 10
    entries = {int(e[1]): fields(e) for e in ev if e[0] == "entry"}
    assert (entries[4]["valid"], entries[4]["band"]) == (1, 19)
    assert (entries[1]["valid"], entries[1]["band"]) == (1, 10)


def test_synthesised_netlist_runs_as_the_rtl(lint, seq_vvp, tmp_path):
    # Yosys's generic netlist (rtl-lint) with its cell models, on the plain plant: the same events
    assert lint.returncode == 0, lint.stdout + lint.stderr
    simcells = Path(run(["yosys-config", "--datdir"]).stdout.strip()) / "simcells.v"
    syn_vvp = tmp_path / "syn.vvp"
    r = run(["iverilog", "-g2012", "-o", str(syn_vvp), str(ROOT / "tests/rtl/seq_tb.sv"),
             str(ROOT / "build/rtl/kilnpll_ctrl_syn.v"), str(simcells)])
    assert r.returncode == 0, r.stdout + r.stderr
    for args in ([], ["+calall", "+relock=2", "+cycles=2600"], ["+f0=3.2"], ["+lol", "+cycles=1800"]):
        assert seq(syn_vvp, *args) == seq(seq_vvp, *args), args


def test_target_above_every_band_fails_band31_slow(seq_vvp):
    ev = seq(seq_vvp, "+f0=0.5", "+kband=0.05")
    fail = fields(first(ev, "cal_fail"))
    assert fail == {"cal_fail": 381, "sel": 4, "pre": 1, "pfden": 0}
    assert fields(first(ev, "status"))["cause"] == 0b000001
    assert not [e for e in ev if e[0] == "release"]


def test_target_below_every_band_fails_band0_fast(seq_vvp):
    ev = seq(seq_vvp, "+f0=3.5")
    assert int(first(ev, "cal_fail")[1]) == 381 + 52       # one more preset and GATE at tap 0
    assert fields(first(ev, "status"))["cause"] == 0b000010


def test_band0_with_tap0_below_target_locks_below_tap3(seq_vvp):
    ev = seq(seq_vvp, "+f0=3.2")
    rel = fields(first(ev, "release"))
    assert rel["release"] == 424 + 52 and rel["band"] == 0 and rel["sel"] == 2
    assert first(ev, "locked")


def test_release_that_never_locks_ends_in_no_lock(seq_vvp):
    ev = seq(seq_vvp, "+nolockwin", "+cycles=1500")
    rels = [int(e[1]) for e in ev if e[0] == "release"]
    assert rels == [424, 424 + 200 + 20 + 234 + 104 + 25 + 20]
    assert int(first(ev, "cal_fail")[1]) == rels[1] + 200
    assert fields(first(ev, "status"))["cause"] == 0b010000


def test_repeated_loss_of_lock_ends_in_lol_repeat(seq_vvp):
    ev = seq(seq_vvp, "+lol", "+cycles=1800")
    assert len([e for e in ev if e[0] == "locked"]) == 3
    st = fields(first(ev, "status"))
    assert st["cause"] == 0b100000 and st["status"] & 0b001100 == 0b001100   # lol and cal_fail
