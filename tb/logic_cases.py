# --------------------------------------------------------------------------------------------------
# tb/logic_cases.py: the logic bench's cases, cocotb on Icarus
# --------------------------------------------------------------------------------------------------

import heapq
import json
import math
import os
import random
import sys
import time
import traceback

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Edge, Event, RisingEdge, Timer
from cocotb.types import LogicArray
from cocotb.utils import get_sim_time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import corner  # noqa: E402
from tb import plant as plant_mod  # noqa: E402

T_PS = 4000
COLD_CYCLES = 750            # cold_lock row: 3.0 us
RELOCK_ROW = 250             # relock row: 1.0 us
RELOCK_BUDGET = 220          # relock from a valid entry (REF cycles)
SETTLED_S = corner.SETTLED_S
RESET_RELEASE = 4            # REF cycles after rst_n rises before the first bus write
JITTER_WINDOWS = 16         # lock windows with DIV on REF's sampling edge in the jitter case
BUSY_CHECK_AT = 30           # cycles after ENABLE at which a cold start's STATUS is read
CONFIRM = 64                 # cycles past the lock flag that a case keeps running (phase error, no loss)
ID = 0x6B
CTRL, RATIO, STATUS, CAUSE, BAND, TRIM, TAP, TSEL, TBAND, TTRIM, TTAP, C3, C7, CHI, IDR, NONE = range(16)
ENABLE, CAL_ALL, OVR_BAND, OVR_TRIM, OVR_TAP, RECAL = (1 << i for i in range(6))
ST_LOCKED, ST_DONE, ST_FAIL, ST_LOL, ST_SAT, ST_BUSY = (1 << i for i in range(6))
CAUSES = {"BAND31_SLOW": 1, "BAND0_FAST": 2, "ZERO_COUNT": 4, "DC_NONPOS": 8, "NO_LOCK": 16, "LOL_REPEAT": 32}
OUTS = ("en", "pfden", "pre", "sel", "boost", "gear", "band", "trim", "p", "rstb", "gate", "locked", "cal_fail")
CASES_DIR = os.path.join(ROOT, "tests", "cases")


class CaseFail(Exception):
    pass


def check(cond, reason):
    if not cond:
        raise CaseFail(reason)


_maps, _loops, _model_relock = {}, {}, {}


def band_map(name):
    if name not in _maps:
        _maps[name] = plant_mod.load_map(os.path.join(CASES_DIR, f"bandmap_{name}.json"))
    return _maps[name]


def loop_values(corner_name):
    if corner_name not in _loops:
        _loops[corner_name] = plant_mod.load_loop(os.path.join(CASES_DIR, f"loopvalues_{corner_name}.json"))
    return _loops[corner_name]


def model_relock(map_name, n):
    """The model's relock to N from N's entry on this map (REF cycles: the write's edge, the tap preset
    and the worst release over the model's start phases), at the corner's own R, C and pump unit."""
    key = (map_name, n)
    if key not in _model_relock:
        m = band_map(map_name)
        lv = loop_values(map_name.split("_")[0])
        cal = plant_mod.expected_entry(m, n)
        t_vco = 1 / (n * plant_mod.F_REF)
        worst = max(corner.release(m.bmap, cal, lv, n, lv["r_ohm"], lv["c1_f"], lv["c2_f"], lv["icp_unit_a"],
                                   x * t_vco)[0] for x in corner.START_PHASES_VCO)
        pre = corner.preset_cycles(lv["preset_settle_s"]["tap_to_tap"], plant_mod.F_REF)
        _model_relock[key] = corner.WRITE_CYCLES + pre + worst
    return _model_relock[key]


class Harness:
    """The clock, the plant's answers each REF cycle, the register bus and the waits."""

    def __init__(self, dut):
        self.dut = dut
        self.plant = None
        self.cycle = 0
        self.heap, self.seq, self.gen = [], 0, 0
        self.jitter = None            # (offset_ps, half_width_ps, rng) on the DIV pin, or None
        self.waits = []               # (predicate, event)
        self.out = {}
        self.history = []             # the outputs of every cycle of the case (for checks after)
        self.error = None
        self.t_first = None
        self.applied = [] if os.environ.get("LOGIC_DUMP") else None

    async def start(self):
        d = self.dut
        d.rst_n.value = 0
        d.addr.value = 0
        d.wr.value = 0
        d.wdata.value = 0
        d.div.value = 1
        d.lockwin.value = 0
        d.gcnt.value = 0
        Clock(d.clk, T_PS, "ps").start(start_high=True)
        cocotb.start_soon(self._plant_task())

    # -- the plant, once a REF cycle ------------------------------------------------------------
    def read_outputs(self):
        out = {}
        for name in OUTS:
            try:
                out[name] = int(getattr(self.dut, name).value)
            except ValueError:
                raise plant_mod.PlantError(f"output {name} is {getattr(self.dut, name).value} (not 0/1)") from None
        return out

    async def _plant_task(self):
        """Each half REF cycle: read the outputs 1 ps after the edge, let the plant answer the half
        cycle, drive its edges at their times. Cycles, history and waits count rising edges."""
        d = self.dut
        while True:
            await Edge(d.clk)
            rising = bool(d.clk.value)
            await Timer(1, "ps")
            now = get_sim_time("ps")
            self._apply_due(now)
            if rising:
                self.cycle += 1
            if self.plant is None or self.error is not None:
                continue
            try:
                out = self.read_outputs()
                if rising:
                    self.out = out
                    if not self.history:
                        self.t_first = now
                    self.history.append(out)
                events, gcnt = self.plant.step(now * 1e-12, out, T_PS / 2 * 1e-12)
            except Exception as exc:          # the case reads self.error and fails with it
                self.error = f"{type(exc).__name__}: {exc}"
                for _, ev in self.waits:
                    ev.set()
                continue
            d.gcnt.value = LogicArray("X" * 10) if gcnt is None else gcnt
            for t, sig, val in events:
                tps = t * 1e12
                if sig == "div" and self.jitter is not None:
                    off, hw, rng = self.jitter
                    tps += off + rng.uniform(-hw, hw)
                heapq.heappush(self.heap, (max(int(round(tps)), now), self.seq, sig, val, self.gen))
                self.seq += 1
            if rising:
                for pred, ev in list(self.waits):
                    if pred(out):
                        ev.set()
            next_edge = now - 1 + T_PS // 2
            while self.heap and self.heap[0][0] < next_edge:
                t, _, sig, val, gen = heapq.heappop(self.heap)
                now2 = get_sim_time("ps")
                if t > now2:
                    await Timer(t - now2, "ps")
                if gen != self.gen:               # a case's reset came in between: not this plant's
                    continue
                getattr(d, sig).value = val
                if self.applied is not None:
                    self.applied.append((get_sim_time("ps"), sig, val))

    def _apply_due(self, now):
        while self.heap and self.heap[0][0] <= now:
            _, _, sig, val, gen = heapq.heappop(self.heap)
            if gen != self.gen:
                continue
            getattr(self.dut, sig).value = val
            if self.applied is not None:
                self.applied.append((now, sig, val))

    def starts_checked(self):
        """'' when every release of the case started DIV within the model's assumption (the first phase
        error within half a ring period + the tap's frequency error over one REF period + the plant's
        margin), else the first that did not."""
        for r in (self.plant.releases if self.plant else []):
            if abs(r["e0"]) > r["bound"]:
                return (f"release at {r['t'] * 1e9:.1f} ns (N={r['n']}): first phase error {r['e0'] * 1e12:+.0f} ps, "
                        f"outside the model's start (+-{r['bound'] * 1e12:.0f} ps)")
        return ""

    # -- waits ----------------------------------------------------------------------------------
    async def cycles(self, k):
        """Wait k REF cycles (from just after a rising edge to just after a later one)."""
        target = self.cycle + k
        await self.until(lambda o: self.cycle >= target, k + 1, what=f"{k} cycles")

    async def until(self, pred, limit, what=""):
        """Wait until pred(outputs) holds at a cycle's start; returns the cycles waited, None at limit."""
        start = self.cycle
        ev = Event()
        entry = (lambda o: pred(o) or self.cycle - start >= limit, ev)
        self.waits.append(entry)
        await ev.wait()
        self.waits.remove(entry)
        if self.error is not None:
            raise CaseFail(f"plant: {self.error}")
        if not pred(self.out):
            return None
        return self.cycle - start

    # -- the register bus -----------------------------------------------------------------------
    async def write(self, addr, data):
        """One write strobe; returns the cycle count at which the RTL samples it."""
        d = self.dut
        await Timer(10, "ps")
        d.addr.value, d.wdata.value, d.wr.value = addr, data & 0xFF, 1
        await RisingEdge(d.clk)
        await Timer(20, "ps")
        d.wr.value = 0

    async def read(self, addr):
        d = self.dut
        d.addr.value = addr
        await Timer(2, "ps")
        try:
            return int(d.rdata.value)
        except ValueError:
            raise CaseFail(f"register 0x{addr:X} reads {d.rdata.value}") from None

    async def entry(self, p):
        await self.write(TSEL, p)
        band, trim, tap = await self.read(TBAND), await self.read(TTRIM), await self.read(TTAP)
        return {"valid": band >> 7 & 1, "band": band & 31, "trim": trim & 31, "saturated": trim >> 5 & 1,
                "tap": tap & 7, "raw": (band, trim, tap)}

    async def counts(self):
        c3, c7, hi = await self.read(C3), await self.read(C7), await self.read(CHI)
        return c3 | (hi & 3) << 8, c7 | (hi >> 2 & 3) << 8

    # -- a case's start --------------------------------------------------------------------------
    async def reset(self, m, corner_name, loop_changes=None):
        d = self.dut
        self.plant = None
        self.error = None
        self.jitter = None
        self.heap = []
        self.gen += 1                         # events in flight from the last case are dropped
        d.rst_n.value = 0
        d.wr.value = 0
        d.div.value = 1
        d.lockwin.value = 0
        d.gcnt.value = 0
        await RisingEdge(d.clk)
        await RisingEdge(d.clk)
        await Timer(100, "ps")
        d.rst_n.value = 1
        for _ in range(RESET_RELEASE):        # the RTL releases its reset synchronously inside
            await RisingEdge(d.clk)
        await Timer(2, "ps")
        self.history = []
        lv = dict(loop_values(corner_name), **(loop_changes or {}))
        self.plant = plant_mod.Plant(m, lv)


# ---------------------------------------------------------------------------------------  checks
async def check_entry(h, m, n, what):
    exp = plant_mod.expected_entry(m, n)
    got = await h.entry(n - 8)
    check(got["valid"] == 1, f"{what}: entry N={n} not valid (TBAND 0x{got['raw'][0]:02X})")
    for k in ("band", "trim", "tap"):
        check(got[k] == exp[k], f"{what}: entry N={n} {k} {got[k]}, the model's {exp[k]}")
    check(got["saturated"] == int(exp["saturated"]),
          f"{what}: entry N={n} saturated {got['saturated']}, the model's {int(exp['saturated'])}")
    return exp


async def wait_lock(h, limit, what):
    """Wait for locked or cal_fail; returns the cycles; fails on a wait past the limit or cal_fail."""
    k = await h.until(lambda o: o["locked"] or o["cal_fail"], limit)
    if k is None:
        o = h.out
        raise CaseFail(f"{what}: neither locked nor cal_fail after {limit} cycles "
                       f"(pre={o.get('pre')} pfden={o.get('pfden')} sel={o.get('sel')} band={o.get('band')})")
    if h.out["cal_fail"]:
        cause = await h.read(CAUSE)
        raise CaseFail(f"{what}: cal_fail (CAUSE 0x{cause:02X}) after {k} cycles")
    return k


async def confirm_lock(h, what, since_cycle_time):
    """Run CONFIRM cycles past the lock flag: locked must hold, the plant must be settled; returns the
    later of the flag and the plant's settling, in cycles from since_cycle_time (ps)."""
    t_flag = get_sim_time("ps")
    k = await h.until(lambda o: not o["locked"], CONFIRM)
    check(k is None, f"{what}: locked fell {k} cycles after it rose")
    ts = h.plant.settle_time(SETTLED_S)
    check(ts is not None and ts * 1e12 < get_sim_time("ps") - 16 * T_PS,
          f"{what}: the plant's phase error is not within 30 ps {CONFIRM} cycles after the lock flag")
    t_lock = max(t_flag, ts * 1e12)
    return (t_lock - since_cycle_time) / T_PS


async def check_locked_status(h, m, n, what):
    o = h.out
    exp = plant_mod.expected_entry(m, n)
    check(o["p"] == n - 8, f"{what}: P pins {o['p']}, N={n} wants {n - 8}")
    check(o["pre"] == 0 and o["pfden"] == 1 and o["en"] == 1, f"{what}: locked with PRE={o['pre']} PFDEN={o['pfden']}")
    check(o["boost"] == 0 and o["gear"] == 0, f"{what}: locked with BOOST={o['boost']} GEAR={o['gear']}")
    st = await h.read(STATUS)
    want = ST_LOCKED | ST_DONE | (ST_SAT if exp["saturated"] else 0)
    check(st & ~ST_LOL == want, f"{what}: STATUS 0x{st:02X}, expected 0x{want:02X} (lol aside)")
    return st


# ---------------------------------------------------------------------------------------  cases
async def cold_start(h, map_name, n, cal_all=False, extra=0):
    """Enable at N; returns (cycles to lock from ENABLE's sampling, entry)."""
    m = band_map(map_name)
    await h.reset(m, map_name.split("_")[0])
    await h.write(RATIO, n - 8)
    t0 = get_sim_time("ps")
    await h.write(CTRL, ENABLE | (CAL_ALL if cal_all else 0) | extra)
    t_en = get_sim_time("ps") - 20            # the rising edge that sampled the write (+1 ps)
    await h.cycles(BUSY_CHECK_AT)             # inside the start or the search: busy, not locked
    st = await h.read(STATUS)
    check(st & (ST_BUSY | ST_LOCKED | ST_FAIL | ST_DONE) == ST_BUSY,
          f"N={n}: STATUS 0x{st:02X} {BUSY_CHECK_AT} cycles after ENABLE (busy alone expected)")
    limit = (COLD_CYCLES if not cal_all else 5 * COLD_CYCLES) + 200 - BUSY_CHECK_AT
    k = await wait_lock(h, limit, f"N={n}")
    cycles = await confirm_lock(h, f"N={n}", t_en)
    return m, cycles, t0


async def case_cold(h, map_name, n):
    m, cycles, _ = await cold_start(h, map_name, n)
    what = f"cold N={n} {map_name}"
    exp = await check_entry(h, m, n, what)
    c3, c7 = await h.counts()
    check((c3, c7) == (exp["c_lo"], exp["c_hi"]),
          f"{what}: counts c3={c3} c7={c7}, the model's {exp['c_lo']} {exp['c_hi']}")
    await check_locked_status(h, m, n, what)
    o = h.out
    check(o["band"] == exp["band"] and o["trim"] == exp["trim"], f"{what}: pins band {o['band']} trim {o['trim']}")
    check(cycles <= COLD_CYCLES, f"{what}: lock at {cycles:.0f} cycles ({cycles * 4e-3:.3f} us) > 3.0 us")
    return f"lock at {cycles:.0f} cycles ({cycles * 4e-3:.3f} us); band {exp['band']} trim {exp['trim']} tap {exp['tap']}"


async def relock_to(h, m, map_name, n, what, from_table=True):
    t_w = get_sim_time("ps")
    await h.write(RATIO, n - 8)
    t_s = get_sim_time("ps") - 20
    k = await h.until(lambda o: not o["locked"], 4)
    check(k is not None, f"{what}: locked stayed 1 after the ratio write")
    k = await wait_lock(h, 5 * COLD_CYCLES if not from_table else RELOCK_ROW + COLD_CYCLES, what)
    h.plant.errors = [(t, e) for t, e in h.plant.errors if t * 1e12 >= t_s]
    cycles = await confirm_lock(h, what, t_s)
    await check_locked_status(h, m, n, what)
    return cycles


async def case_cal_all(h, map_name, n0, steps):
    """CAL_ALL at start-up, lock at n0, then ratio steps relocking from the table."""
    m, cycles, _ = await cold_start(h, map_name, n0, cal_all=True)
    for n in range(8, 13):
        await check_entry(h, m, n, f"CAL_ALL {map_name}")
    notes = [f"CAL_ALL and lock at N={n0}: {cycles:.0f} cycles"]
    fails = []
    for n in steps:
        what = f"relock to N={n} {map_name}"
        c = await relock_to(h, m, map_name, n, what)
        model = model_relock(map_name, n)
        limit = RELOCK_BUDGET if model <= RELOCK_BUDGET else RELOCK_ROW
        notes.append(f"->{n}: {c:.0f} (model {model:.0f}, limit {limit})")
        if c > limit:
            fails.append(f"{what}: {c:.0f} cycles > {limit} (model {model:.0f})")
        await check_entry(h, m, n, what)
    check(not fails, "; ".join(fails))
    return "; ".join(notes)


async def case_cal_all_running(h, map_name, n):
    """CAL_ALL written while locked: all five ratios calibrated now, then N locked again."""
    m, cycles, _ = await cold_start(h, map_name, n)
    await h.write(CTRL, ENABLE | CAL_ALL)
    t_s = get_sim_time("ps") - 20
    k = await h.until(lambda o: not o["locked"], 4)
    check(k is not None, "CAL_ALL while locked: locked stayed 1")
    await wait_lock(h, 5 * COLD_CYCLES, "CAL_ALL while locked")
    c = await confirm_lock(h, "CAL_ALL while locked", t_s)
    for nn in range(8, 13):
        await check_entry(h, m, nn, "CAL_ALL while locked")
    await check_locked_status(h, m, n, "CAL_ALL while locked")
    return f"five entries and lock at N={n} {c:.0f} cycles after the write"


async def case_visits(h, map_name):
    """Cold start at 12, ratio 11 (first visit: full calibration), back to 12
    (relock from the table), then 11 again (relock)."""
    m, cycles, _ = await cold_start(h, map_name, 12)
    notes = [f"N=12 cold {cycles:.0f}"]
    first = await relock_to(h, m, map_name, 11, "first visit N=11", from_table=False)
    check(first <= COLD_CYCLES, f"first visit N=11: {first:.0f} cycles > 3.0 us")
    await check_entry(h, m, 11, "first visit")
    notes.append(f"first visit 11: {first:.0f}")
    for n in (12, 11):
        c = await relock_to(h, m, map_name, n, f"return to N={n}")
        model = model_relock(map_name, n)
        limit = RELOCK_BUDGET if model <= RELOCK_BUDGET else RELOCK_ROW
        check(c <= limit, f"return to N={n}: {c:.0f} cycles > {limit} (model {model:.0f})")
        notes.append(f"return {n}: {c:.0f} (model {model:.0f})")
    return "; ".join(notes)


async def expect_fail(h, cause_name, limit, what):
    k = await h.until(lambda o: o["cal_fail"] or o["locked"], limit)
    check(k is not None, f"{what}: neither cal_fail nor locked after {limit} cycles")
    check(not h.out["locked"], f"{what}: locked where calibration must fail")
    await h.cycles(2)
    cause = await h.read(CAUSE)
    check(cause == CAUSES[cause_name], f"{what}: CAUSE 0x{cause:02X}, expected {cause_name} (0x{CAUSES[cause_name]:02X})")
    o = h.out
    check(o["pre"] == 1 and o["sel"] == 4 and o["pfden"] == 0 and o["boost"] == 0 and o["gear"] == 0,
          f"{what}: on cal_fail PRE={o['pre']} SEL={o['sel']} PFDEN={o['pfden']} BOOST={o['boost']} GEAR={o['gear']} "
          f"(the loop left open at tap 4)")
    st = await h.read(STATUS)
    check(st & (ST_FAIL | ST_LOCKED | ST_BUSY) == ST_FAIL, f"{what}: STATUS 0x{st:02X} on cal_fail")
    return k


async def case_unreachable(h, map_name, factor, n, cause_name):
    base = band_map(map_name)
    m = base.scaled(factor)
    await h.reset(m, map_name.split("_")[0])
    await h.write(RATIO, n - 8)
    await h.write(CTRL, ENABLE)
    k = await expect_fail(h, cause_name, COLD_CYCLES + 200, f"{map_name} x{factor:g} N={n}")
    h.cal_fail_seen = True           # counts in cal_fail_cases even if the RECAL part below fails
    # RECAL on a map that reaches: the cause clears and the ratio locks
    h.plant.set_map(base)
    await h.write(CTRL, ENABLE | RECAL)
    await h.cycles(2)
    cause = await h.read(CAUSE)
    check(cause == 0, f"RECAL after {cause_name}: CAUSE 0x{cause:02X}, not cleared")
    ctrl = await h.read(CTRL)
    check(ctrl & RECAL == 0, f"CTRL reads RECAL set (0x{ctrl:02X})")
    await wait_lock(h, COLD_CYCLES + 200, f"RECAL after {cause_name}")
    await confirm_lock(h, f"RECAL after {cause_name}", get_sim_time("ps"))
    await check_entry(h, base, n, f"RECAL after {cause_name}")
    return f"cal_fail {cause_name} after {k} cycles; RECAL on the reaching map locked"


async def case_zero_count(h, map_name):
    m = band_map(map_name).scaled(1e-4, "ring stopped")
    await h.reset(m, map_name.split("_")[0])
    await h.write(RATIO, 2)
    await h.write(CTRL, ENABLE)
    k = await expect_fail(h, "ZERO_COUNT", COLD_CYCLES + 200, "ring stopped")
    # ENABLE falling and rising again clears CAUSE and cal_fail at once
    h.plant.set_map(band_map(map_name))
    await h.write(CTRL, 0)
    await h.write(CTRL, ENABLE)
    await h.cycles(2)
    cause, st = await h.read(CAUSE), await h.read(STATUS)
    check(cause == 0 and not st & ST_FAIL, f"ENABLE again after ZERO_COUNT: CAUSE 0x{cause:02X} STATUS 0x{st:02X}")
    return f"cal_fail ZERO_COUNT after {k} cycles; ENABLE again cleared CAUSE and cal_fail"


async def case_dc_nonpos(h, map_name):
    m = band_map(map_name).flat()
    await h.reset(m, map_name.split("_")[0])
    await h.write(RATIO, 2)
    await h.write(CTRL, ENABLE)
    k = await expect_fail(h, "DC_NONPOS", COLD_CYCLES + 200, "dc = 0")
    return f"cal_fail DC_NONPOS after {k} cycles"


async def case_no_lock(h, map_name, n):
    """A pump that gives no current: every release fails to lock; the entry is invalidated, the ratio
    calibrated again, and the second failure sets cal_fail with NO_LOCK."""
    m = band_map(map_name)
    await h.reset(m, map_name.split("_")[0], {"icp_unit_a": 1e-15})
    await h.write(RATIO, n - 8)
    await h.write(CTRL, ENABLE)
    limit = 2 * (COLD_CYCLES + RELOCK_ROW)
    k = await h.until(lambda o: o["cal_fail"] or o["locked"], limit)
    check(k is not None, f"dead pump: neither cal_fail nor locked after {limit} cycles (a wait)")
    check(not h.out["locked"], "dead pump: locked")
    cause = await h.read(CAUSE)
    check(cause == CAUSES["NO_LOCK"], f"dead pump: CAUSE 0x{cause:02X}, expected NO_LOCK (0x10)")
    gates = sum(1 for a, b in zip(h.history, h.history[1:]) if b["gate"] and not a["gate"])
    check(gates >= 4, f"dead pump: {gates} gain windows, expected two calibrations (4) before cal_fail")
    e = await h.entry(n - 8)
    check(not e["valid"], "dead pump: the entry stays valid after the failed releases")
    return f"cal_fail NO_LOCK after {k} cycles, {gates // 2} calibrations"


async def case_stale(h, corner_name, factor=1.0):
    """CAL_ALL on the -40 C map, locked; the map swapped to the 125 C map (x factor); then every
    ratio written in turn: each must end in lock or cal_fail, never a wait."""
    cold = band_map(f"{corner_name}_-40")
    warm = band_map(f"{corner_name}_125")
    if factor != 1.0:
        warm = warm.scaled(factor)
    m, cycles, _ = await cold_start(h, f"{corner_name}_-40", 10, cal_all=True)
    h.plant.set_map(warm)
    notes = []
    for n in (12, 8, 11, 9):
        t_s = get_sim_time("ps")
        await h.write(RATIO, n - 8)
        await h.cycles(2)
        limit = 2 * RELOCK_ROW + 3 * COLD_CYCLES
        k = await h.until(lambda o: o["locked"] or o["cal_fail"], limit)
        check(k is not None, f"stale N={n}: a wait: neither locked nor cal_fail after {limit} cycles")
        if h.out["cal_fail"]:
            cause = await h.read(CAUSE)
            notes.append(f"N={n} cal_fail 0x{cause:02X} after {k}")
            return "; ".join(notes)
        await confirm_lock(h, f"stale N={n}", t_s)
        e = await h.entry(n - 8)
        st = await h.read(STATUS)
        notes.append(f"N={n} lock after {k} (band {e['band']} trim {e['trim']} tap {e['tap']}, STATUS 0x{st:02X})")
    return "; ".join(notes)


async def case_lol(h, map_name, n):
    m, cycles, _ = await cold_start(h, map_name, n)
    h.plant.kick(2.5 * n)
    k = await h.until(lambda o: not o["locked"], 3 * corner.LOCK_WINDOW + 20)
    check(k is not None, "the phase kick did not clear locked")
    st = await h.read(STATUS)
    check(st & ST_LOL, f"after the kick STATUS 0x{st:02X}: lol not set")
    await wait_lock(h, COLD_CYCLES + 200, "recovery")
    await confirm_lock(h, "recovery", get_sim_time("ps"))
    await check_entry(h, m, n, "recovery")
    st = await h.read(STATUS)
    check(st & ST_LOL and st & ST_LOCKED, f"after recovery STATUS 0x{st:02X}: lol must stay set, locked")
    await h.write(STATUS, ST_LOL)
    await h.cycles(1)
    st = await h.read(STATUS)
    check(not st & ST_LOL and st & ST_LOCKED, f"after writing 1 to lol STATUS 0x{st:02X}")
    return f"loss of lock after {k} cycles; relocked (full calibration) and lol cleared"


async def case_lol_repeat(h, map_name, n):
    """Three phase kicks, each after the loop has locked again: the recalibrations after the first two
    losses of lock both ended in another loss, so the third sets cal_fail with LOL_REPEAT."""
    m, cycles, _ = await cold_start(h, map_name, n)
    notes = []
    for kick in range(3):
        h.plant.kick(2.5 * n)
        k = await h.until(lambda o: not o["locked"], 3 * corner.LOCK_WINDOW + 20)
        check(k is not None, f"kick {kick + 1} did not clear locked")
        k = await h.until(lambda o: o["locked"] or o["cal_fail"], COLD_CYCLES + 200)
        check(k is not None, f"after kick {kick + 1}: neither locked nor cal_fail (a wait)")
        if kick < 2:
            check(h.out["locked"], f"after kick {kick + 1}: cal_fail before two failed recalibrations")
            await h.cycles(40)
            notes.append(f"kick {kick + 1}: relocked")
    check(h.out["cal_fail"], "after the third kick: locked again, no cal_fail")
    await h.cycles(2)
    cause = await h.read(CAUSE)
    check(cause == CAUSES["LOL_REPEAT"], f"after the third kick CAUSE 0x{cause:02X}, expected LOL_REPEAT (0x20)")
    o = h.out
    check(o["pre"] == 1 and o["sel"] == 4 and o["pfden"] == 0, f"LOL_REPEAT: PRE={o['pre']} SEL={o['sel']} PFDEN={o['pfden']}")
    return "; ".join(notes) + "; the third loss of lock: cal_fail LOL_REPEAT"


async def case_mid_search(h, map_name, n0, n1):
    m = band_map(map_name)
    await h.reset(m, map_name.split("_")[0])
    await h.write(RATIO, n0 - 8)
    await h.write(CTRL, ENABLE)
    await h.cycles(100)                      # inside the band search (20 + 20 + 234 cycles)
    await h.write(RATIO, n1 - 8)
    start = len(h.history)
    await wait_lock(h, 2 * COLD_CYCLES + 200, f"N={n0} then {n1}")
    await confirm_lock(h, "mid-search", get_sim_time("ps"))
    hist = h.history[start:]
    first_change = next((i for i, o in enumerate(hist) if o["p"] != n0 - 8), None)
    check(first_change is not None, f"P never left N={n0}")
    gates = sum(1 for a, b in zip(hist[:first_change], hist[1:first_change]) if b["gate"] and not a["gate"])
    check(gates >= 2, f"P changed {first_change} cycles after the write, after {gates} of the calibration's two "
                      f"gain windows of N={n0}")
    await check_entry(h, m, n0, f"the calibration of N={n0} under its latched N")
    await check_entry(h, m, n1, f"then N={n1}")
    await check_locked_status(h, m, n1, f"locked at N={n1}")
    return f"N={n0} finished under its latched N ({first_change} cycles), N={n1} calibrated and locked"


async def case_jitter(h, map_name, n):
    """DIV at the logic's pin jittered +-20 ps through a cold start, then moved onto REF's rising
    (sampling) edge +-50 ps for sixteen lock windows (each counts 31, 32 or 33): locked holds, no loss of lock."""
    m = band_map(map_name)
    await h.reset(m, map_name.split("_")[0])
    h.jitter = (0.0, 20.0, random.Random(7))
    await h.write(RATIO, n - 8)
    await h.write(CTRL, ENABLE)
    await wait_lock(h, COLD_CYCLES + 200, "jittered cold start")
    await confirm_lock(h, "jittered cold start", get_sim_time("ps"))
    await check_entry(h, m, n, "jittered cold start")
    h.jitter = (T_PS / 2, 50.0, random.Random(11))   # half a REF cycle later: onto the next rising edge
    k = await h.until(lambda o: not o["locked"], JITTER_WINDOWS * corner.LOCK_WINDOW)
    check(k is None, f"DIV at REF's rising edge +-50 ps: locked fell after {k} cycles")
    st = await h.read(STATUS)
    check(not st & ST_LOL, f"DIV at REF's rising edge: STATUS 0x{st:02X} (lol)")
    return f"locked through {JITTER_WINDOWS} windows with DIV falling at REF's rising edge +-50 ps"


async def case_registers(h):
    m = band_map("tt_125")
    await h.reset(m, "tt")
    bad = []
    idle = {a: await h.read(a) for a in range(16)}
    if idle[IDR] != ID:
        bad.append(f"ID 0x{idle[IDR]:02X}")
    if idle[NONE] != 0:
        bad.append(f"0xF reads 0x{idle[NONE]:02X}")
    if idle[STATUS] != 0 or idle[CAUSE] != 0:
        bad.append(f"after reset STATUS 0x{idle[STATUS]:02X} CAUSE 0x{idle[CAUSE]:02X}")
    for a in (TBAND,):
        for p in range(5):
            e = await h.entry(p)
            if e["valid"]:
                bad.append(f"entry {p} valid after reset")
    # read/write registers, unused bits read 0
    for addr, val, mask in ((RATIO, 0xFC, 0x07), (TSEL, 0xFB, 0x07), (BAND, 0xFF, 0x1F), (TRIM, 0xEA, 0x1F),
                            (TAP, 0xFD, 0x07)):
        await h.write(addr, val)
    r = await h.read(RATIO)
    if r != 4:
        bad.append(f"RATIO reads 0x{r:02X} after writing 0xFC (P = 4, the upper bits unused)")
    for v in (5, 6, 7):
        await h.write(RATIO, v)
        if await h.read(RATIO) != 4:
            bad.append(f"RATIO write {v} not ignored")
    if await h.read(TSEL) != 0x3:
        bad.append(f"TSEL reads 0x{await h.read(TSEL):02X} after 0xFB")
    # read-only addresses ignore writes
    for addr in (STATUS, CAUSE, TBAND, TTRIM, TTAP, C3, C7, CHI, IDR, NONE):
        before = await h.read(addr)
        await h.write(addr, 0xFF ^ before)
        after = await h.read(addr)
        if after != before and not (addr == STATUS and after == before & ~ST_LOL):
            bad.append(f"0x{addr:X} changed 0x{before:02X} -> 0x{after:02X} on a write")
    ctrl = await h.read(CTRL)
    if ctrl != 0:
        bad.append(f"CTRL 0x{ctrl:02X} after reset")
    await h.write(CTRL, CAL_ALL | OVR_BAND | OVR_TRIM | OVR_TAP | 0xC0)
    ctrl = await h.read(CTRL)
    if ctrl != CAL_ALL | OVR_BAND | OVR_TRIM | OVR_TAP:
        bad.append(f"CTRL reads 0x{ctrl:02X} after writing 0xDE (expected 0x1E)")
    await h.write(CTRL, 0)
    await h.cycles(1)
    o = h.out
    rb, rt = await h.read(BAND), await h.read(TRIM)
    if (rb, rt) != (o["band"], o["trim"]):
        bad.append(f"BAND/TRIM read {rb} {rt}, the pins {o['band']} {o['trim']}")
    if any(o[k] for k in ("en", "pfden", "boost", "gear", "locked", "cal_fail")):
        bad.append(f"idle outputs {o}")
    check(not bad, "; ".join(bad))
    return "reset values, ID, unused bits, read-only addresses, RATIO 5..7 ignored"


async def case_overrides(h, map_name, n):
    m = band_map(map_name)
    exp = plant_mod.expected_entry(m, n)
    await h.reset(m, map_name.split("_")[0])
    ob, ot, op = exp["band"], min(exp["trim"] + 3, 31), min(exp["tap"] + 1, 7)
    await h.write(BAND, ob)
    await h.write(TRIM, ot)
    await h.write(TAP, op)
    await h.write(RATIO, n - 8)
    await h.write(CTRL, ENABLE | OVR_BAND | OVR_TRIM | OVR_TAP)
    sels = []
    start = len(h.history)
    await wait_lock(h, COLD_CYCLES + 200, "overrides")
    await confirm_lock(h, "overrides", get_sim_time("ps"))
    rel = [o for o in h.history[start:] if o["pfden"] and not o["pre"]]
    check(rel, "no release seen")
    first = h.history[start:][h.history[start:].index(rel[0]) - 1]
    check(first["sel"] == op, f"SEL at release {first['sel']}, TAP override {op}")
    o = h.out
    check(o["band"] == ob and o["trim"] == ot, f"pins band {o['band']} trim {o['trim']}, overrides {ob} {ot}")
    rb, rt, rp = await h.read(BAND), await h.read(TRIM), await h.read(TAP)
    check((rb, rt) == (ob, ot), f"BAND/TRIM read {rb} {rt}, the pins {ob} {ot}")
    await check_entry(h, m, n, "overrides (the table keeps the calibrated values)")
    await h.write(CTRL, 0)
    await h.cycles(3)
    o = h.out
    check(not o["en"] and not o["pfden"] and not o["locked"], f"ENABLE 1->0: outputs {o}")
    e = await h.entry(n - 8)
    check(e["valid"], "ENABLE 1->0 cleared the table")
    return f"override band {ob} trim {ot} tap {op}: locked; TAP read {rp}"


def case_list():
    cases = [("registers", case_registers, ())]
    for mp in ("tt_-40", "tt_125", "ss_-40", "ss_125", "ff_-40", "ff_125"):
        for n in range(8, 13):
            cases.append((f"cold_{mp}_n{n}", case_cold, (mp, n)))
    cases += [
        ("cal_all_steps_tt_125", case_cal_all, ("tt_125", 10, (11, 12, 11, 10, 9, 8, 9))),
        ("cal_all_steps_ss_125", case_cal_all, ("ss_125", 12, (11, 10, 9, 8))),
        ("cal_all_steps_ff_-40", case_cal_all, ("ff_-40", 8, (9, 10, 11, 12))),
        ("visits_tt_125", case_visits, ("tt_125",)),
        ("cal_all_while_locked_tt_-40", case_cal_all_running, ("tt_-40", 9)),
        ("above_every_band", case_unreachable, ("tt_125", 0.5, 12, "BAND31_SLOW")),
        ("below_every_band", case_unreachable, ("tt_125", 3.0, 8, "BAND0_FAST")),
        ("ring_stopped", case_zero_count, ("tt_125",)),
        ("dc_not_positive", case_dc_nonpos, ("tt_125",)),
        ("stale_tt", case_stale, ("tt",)),
        ("stale_ss", case_stale, ("ss",)),
        ("stale_ff", case_stale, ("ff",)),
        ("stale_beyond_drift_ss", case_stale, ("ss", 0.9)),
        ("no_lock_dead_pump", case_no_lock, ("tt_125", 10)),
        ("lol_kick_tt_125", case_lol, ("tt_125", 10)),
        ("lol_repeat_tt_125", case_lol_repeat, ("tt_125", 11)),
        ("ratio_mid_search_tt_125", case_mid_search, ("tt_125", 9, 11)),
        ("jitter_n8_tt_125", case_jitter, ("tt_125", 8)),
        ("overrides_tt_125", case_overrides, ("tt_125", 10)),
    ]
    only = os.environ.get("LOGIC_CASES")
    if only:
        keep = only.split(",")
        cases = [c for c in cases if any(c[0].startswith(k) for k in keep)]
    return cases


@cocotb.test()
async def logic_bench(dut):
    out_path = os.environ.get("LOGIC_RESULTS", "logic_results.json")
    h = Harness(dut)
    await h.start()
    results = []
    for name, fn, args in case_list():
        c0, t0 = h.cycle, time.process_time()
        h.cal_fail_seen = False
        try:
            note = await fn(h, *args)
            verdict, reason = "PASS", note
        except CaseFail as exc:
            verdict, reason = "FAIL", str(exc)
        except Exception as exc:      # a crash in a case is that case's failure, named
            verdict, reason = "FAIL", f"{type(exc).__name__}: {exc} ({traceback.format_exc(limit=3).splitlines()[-3].strip()})"
        if h.error is not None and verdict == "PASS":
            verdict, reason = "FAIL", f"plant: {h.error}"
        starts = h.starts_checked()
        if starts and verdict == "PASS":
            verdict, reason = "FAIL", starts
        results.append({"case": name, "verdict": verdict, "reason": reason, "cycles": h.cycle - c0,
                        "cpu_s": round(time.process_time() - t0, 2),
                        "cal_fail_case": bool(h.cal_fail_seen),
                        "releases": len(h.plant.releases) if h.plant else 0})
        with open(out_path, "w") as fh:
            json.dump(results, fh, indent=1)
        if os.environ.get("LOGIC_DUMP"):          # while designing: each cycle's outputs and DIV's falls
            with open(os.path.join(os.environ["LOGIC_DUMP"], f"{name}.json"), "w") as fh:
                json.dump({"history": h.history, "errors_ps": [(t * 1e12, e * 1e12) for t, e in
                                                                (h.plant.errors if h.plant else [])], "falls_ps": [t * 1e12 for t in (h.plant.falls if h.plant else [])],
                           "t_first_ps": h.t_first, "applied": h.applied}, fh)
            h.applied = []
        dut._log.info(f"{verdict} {name}: {reason}")
