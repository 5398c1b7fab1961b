#!/usr/bin/env python3
# --------------------------------------------------------------------------------------------------
# benches/pfdcp.py: bench pfdcp: static phase error and reference spur
# --------------------------------------------------------------------------------------------------

import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import measure
import ngrun
import pumpmeas
import ring

sys.path.insert(0, str(ngrun.ROOT))
from model import corner as model_corner  # noqa: E402  (the trim law's one home)
import spicerun

N = 12
F_REF = 250e6
T_REF = 1 / F_REF
LOOP_GAIN = model_corner.TARGET_LOOP_GAIN   # A*Hz/V: the law's Icp*Kvco/N (model/corner.py, its one home)
CODES = 32

# ---- pump runs ------------------------------------------------------------------------------------
T_PRE = 0.10e-9                 # the lpf's PRE falls here (the filter then holds VCTRL on its own)
T_EN = 0.15e-9                  # PFDEN rises here (REF and DIV start high: pfd-05-bench-convergence.md)
T_FIRST = 0.85e-9               # first REF falling edge
LEAD_IN = 0.4e-9                # each cycle's window starts this long before its REF falling edge
EDGE = 20e-12                   # source edges of REF and of the DIV driver's input
R_REF = 200                     # REF's source impedance (as in benches/loop.py)
R_PRESET = 1e3                  # the bench's source at the lpf's VPRE
# Offsets (DIV falling minus REF falling, nominal), about the zero that the idle pump's leakage
# predicts: 15.8 ps apart, so that a zero within ~8 ps of the prediction is bracketed; a tap whose
# zero is not runs again at WIDE's offset on its side (out to ~24 ps, past the row's 20 ps).
OFFSETS = (-7.9e-12, 7.9e-12)
WIDE = (-23.7e-12, 23.7e-12)
# A tap whose zero lies past WIDE's offset too (a pump far off, as a planted fault makes it) is run
# again at the zero of the line through its two offsets nearest it, STEP_MARGIN further on (in place
# of WIDE's where that line already points past it), up to FAR_ROUNDS more times and never past
# +-REACH (a quarter of T_REF): the figure is then interpolated between measured offsets, as every
# other, instead of the bench stopping with no figure.
FAR_ROUNDS, STEP_MARGIN, REACH = 3, 7.9e-12, 1e-9
REPEAT = 1                      # cycles at each offset; the last of them is measured
LEAD = 0                        # extra cycles at the first offset after PFDEN rises (none: the first
                                # cycle after release reads 0.05-0.8 ps off steady state, pfdcp-01)
# Time steps (doc/notes/pfdcp-02-time-step.md). A run whose step grows past ~5 ps before a PFD event
# stalls there ("timestep too small", whatever step it falls back to), and a plain 5 ps limit misreads
# the charge by 0.02 fC (0.8 ps of offset) against a 1 ps run. So the pump runs allow GRID_STEP in
# the quiet part of each cycle and lay a breakpoint every GRID ps over each event (PRE, PFDEN, every
# REF and DIV edge: from GRID_BEFORE to GRID_AFTER_* around it), which restarts the step small there:
# within 0.05 ps of the 1 ps run (tt). A run that stalls even so is repeated with a FINE_STEP limit.
# Over the PFD's pulses (REF's and DIV's falling edges, FINE_FROM to FINE_TO about each: the pulses
# and the reset, 142 ps after REF at ss) the grid is PULSE_GRID: with GRID there the zero read 0.4 ps
# (tt) and 1.3-2.0 ps (ff) off a 1 ps run, with 4 ps 0.12 and 0.8 ps, with 2 ps within 0.04 ps (pfdcp-04).
GRID, GRID_BEFORE, GRID_AFTER_FALL, GRID_AFTER_RISE = 8e-12, -20e-12, 240e-12, 40e-12
PULSE_GRID, FINE_FROM, FINE_TO = 2e-12, -4e-12, 160e-12
GRID_STEP, FINE_STEP = 25e-12, 2.5e-12
PUMP_STEPS = [GRID_STEP, FINE_STEP]
# Where a pump deck finds no operating point with the supply up (ss, -40 C, 0.665 V, kr = kc = 0.8: Newton,
# gmin and source stepping all fail at some taps; pfd-05, crossings-01), each of its transients starts from
# the .nodeset of a ramped start (spicerun.ramp_guess), from which Newton converges to the operating point
# itself (pfdcp-07).
RAMP_STARTS = spicerun.RAMP_STARTS
nodeset_lines = spicerun.nodeset_lines
ramp_guess = spicerun.ramp_guess
OP_FAILED = spicerun.OP_FAILED
SPUR_CYCLES = 3                 # reference cycles of the spur run: the net charge a cycle is steady from
SPUR_JUDGED = 2                 # the second; the last two, Fourier (the last four of five read the same
                                # harmonics within 0.4 %: tt, ss, pfdcp-04)
HARMONICS = 4

# The DIV driver: the divider's output stage (cells/div.sch, M0): a 2-fin PMOS pull-up and a 2-fin
# NMOS pair in series pulling down (its clocked stack), fed from a source with 20 ps edges through the
# bench driver's 500 ohm and 1 fF. Its delay, input to DIV falling, is about this; the offsets are
# measured at the PFD's pins in any case.
DIV_DRIVER_DELAY = 12e-12


def tap_volts(vdd, k):
    return ring.tap_volts(vdd, k)


def edges_for(offsets):
    """Nominal REF falling times and DIV offsets, cycle by cycle: LEAD + REPEAT cycles of the first
    offset, REPEAT of each further one. Returns (ref_falls, div_offsets, measured_cycle_indices)."""
    per_cycle, judged = [], []
    for k, offset in enumerate(offsets):
        count = REPEAT + (LEAD if k == 0 else 0)
        per_cycle += [offset] * count
        judged.append(len(per_cycle) - 1)
    falls = T_FIRST + T_REF * np.arange(len(per_cycle))
    return falls, np.array(per_cycle), judged


def pwl(points):
    return "PWL(" + " ".join(f"{t:.9e} {v:.6g}" for t, v in points) + ")"


def clock_points(vdd, falls, high_after):
    """A clock that starts high, falls at each of `falls` (mid-edge) and rises `high_after` later."""
    pts = [(0.0, vdd)]
    for f in falls:
        pts += [(f - EDGE / 2, vdd), (f + EDGE / 2, 0.0), (f + high_after - EDGE / 2, 0.0), (f + high_after + EDGE / 2, vdd)]
    return pts


def event_grid(events, step):
    """A source with a corner every GRID over (GRID_BEFORE, after) around each (time, after, pulse)
    event, every PULSE_GRID over (FINE_FROM, FINE_TO) about a pulse event, into a resistor: its corners
    are breakpoints, where ngspice restarts a small step. None at FINE_STEP."""
    if step <= FINE_STEP:
        return []
    times = set()
    for when, after, pulse in events:
        coarse = when + np.arange(GRID_BEFORE, after, GRID)
        if pulse:
            coarse = coarse[(coarse < when + FINE_FROM) | (coarse >= when + FINE_TO)]
            times.update(np.round((when + np.arange(FINE_FROM, FINE_TO, PULSE_GRID)) * 1e15) / 1e15)
        times.update(np.round(coarse * 1e15) / 1e15)
    times = merge_grid(sorted(x for x in times if x > 0))
    return [f"vgrid grid 0 {pwl([(0.0, 0.0)] + [(x, 1e-3 * (k % 2)) for k, x in enumerate(times)])}", "rgrid grid 0 1k"]


def merge_grid(times, gap=PULSE_GRID / 2):
    """The sorted grid less every time within `gap` of the last one kept: REF's and DIV's grids, an
    offset apart, interleave 0.1 ps apart when the offset is not a multiple of the grid, and each
    breakpoint restarts the step (pfdcp-04)."""
    kept = []
    for x in times:
        if not kept or x - kept[-1] >= gap - 1e-18:
            kept.append(x)
    return kept


def pump_events(ref_falls, div_falls):
    """The pump runs' events (time, how long after it the grid runs, whether it starts the PFD's
    pulses): REF's and DIV's falling edges start the pulses and the reset (142 ps after REF at ss),
    PRE and PFDEN the run, the rising edges only the PFD's input stages."""
    falls = [(when, GRID_AFTER_FALL, True) for when in (*ref_falls, *div_falls)]
    starts = [(when, GRID_AFTER_FALL, False) for when in (T_PRE, T_EN)]
    rises = [(when, GRID_AFTER_RISE, False) for when in (*(ref_falls + T_REF / 2), *(div_falls + T_REF / 2))]
    return starts + falls + rises


def pump_circuit(corner, trim, preset, ref_falls, div_falls):
    """The pump bench's circuit lines: bias (NB, NBV; its buffer off), pfd, cp at `trim`, lpf preset to
    `preset` volts, vco_v2i as VCTRL's load, REF through 200 ohm, DIV from the divider-like driver."""
    vdd = corner.vdd
    ref = clock_points(vdd, ref_falls, T_REF / 2)
    # the driver inverts: its input rises DIV_DRIVER_DELAY before DIV is to fall, and falls 2 ns later
    divin = [(0.0, 0.0)]
    for f in div_falls:
        a = f - DIV_DRIVER_DELAY
        divin += [(a - EDGE / 2, 0.0), (a + EDGE / 2, vdd), (a + T_REF / 2 - EDGE / 2, vdd), (a + T_REF / 2 + EDGE / 2, 0.0)]
    # rshunt: 10 Gohm from every node to ground lets the operating point converge at ff -40 C
    # (model-bench-07); on the filter's nodes it draws under 50 pA, under 0.02 ps of static phase
    lines = [corner.includes(), ".options rshunt=1e10",
             f"vdd vdd 0 {vdd}",
             f"vref ref_s 0 {pwl(ref)}", f"rref ref_s ref {R_REF}", "cref ref 0 1f",
             *ngrun.driver("divin", pwl(divin)),
             # divider-like output stage (cells/div.sch, M0: 2-fin pull-up, 2-fin stacked pull-down)
             "Ndrvp div divin vdd vdd pmos_lvt l=20n nfin=2",
             "Ndrvn div divin drvs 0 nmos_lvt l=20n nfin=2",
             "Ndrvs drvs vdd 0 0 nmos_lvt l=20n nfin=2",
             "cdrvs drvs 0 {cw}",
             # DIV also drives the logic's counter: one gate input, and its wire
             "cdivlogic div 0 {0.5f*kc}", "cdivw div 0 {cw}",
             *ngrun.driver("pfden", pwl([(0.0, 0.0), (T_EN, 0.0), (T_EN + 30e-12, vdd)])),
             *ngrun.driver("pre", pwl([(0.0, vdd), (T_PRE, vdd), (T_PRE + 30e-12, 0.0)])),
             *ngrun.driver("en", f"DC {vdd}"),
             *ngrun.driver("biaspre", "DC 0"),
             *ngrun.driver("gear", "DC 0"),
             *ngrun.driver("boost", "DC 0"),
             *ngrun.driver("sel", "DC 0"),
             *(line for bit in range(5) for line in ngrun.driver(f"t{bit}", f"DC {vdd * ((trim >> bit) & 1)}")),
             "xbias vdd 0 en biaspre sel sel sel nb nbv vpre bias",
             f"vvpre vpre_s 0 DC {preset:.6f}", f"rvpre vpre_s vpre {R_PRESET:g}",
             "xpfd vdd 0 ref div pfden up upb dn dnb lockwin pfd",
             "clockwin lockwin 0 {0.5f*kc}",
             "xcp vdd 0 up upb dn dnb nb t0 t1 t2 t3 t4 boost cpout cp",
             # the pump's output current into the filter (a 0 V source: the net charge per cycle)
             "vmeas cpout vctrl 0",
             "xlpf vdd 0 vctrl vpre pre gear lpf",
             # VCTRL's load, the ring's control converter; its outputs carry the four stages' starve gates
             "xv2i vdd 0 vctrl nbv vn vp vco_v2i",
             "cvn vn 0 {30f*kc}", "cvp vp 0 {30f*kc}"]
    return lines


def pump_deck(corner, trim, presets, offsets, name, step, nodeset=(), first=0):
    """One deck, one transient per preset voltage (each from its own operating point; `nodeset`, lines
    from ramp_guess, where the deck holds one preset), writing NAME_k.txt for k from `first`."""
    falls, per_cycle, _ = edges_for(offsets)
    stop = falls[-1] + T_REF - LEAD_IN + 0.05e-9
    lines = [f"* {name}: pump bench at {corner.name}, trim {trim}, presets {', '.join(f'{v:.4f}' for v in presets)} V",
             *pump_circuit(corner, trim, presets[0], falls, falls + per_cycle),
             *event_grid(pump_events(falls, falls + per_cycle), step), *nodeset,
             ".control", "set numdgt=12", "save v(ref) v(div) v(vctrl) i(vmeas)",
             "set wr_singlescale", "set wr_vecnames"]
    for k, v in enumerate(presets, first):
        lines += [f"alter vvpre dc = {v:.6f}", f"tran 1p {stop:.6e} 0 {step:.3g}",
                  f"wrdata {name}_{k}.txt v(ref) v(div) v(vctrl) i(vmeas)"]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


PUMP_VECTORS = ["ref", "div", "vctrl", "imeas"]


class OpFailed(ngrun.RunError):
    """A deck whose operating point failed (as opposed to a transient that stalled)."""


def run_deck(make_deck, steps, folder, name):
    """ngrun.run_stepped, except that a failed operating point raises OpFailed at once: it is not a
    stall, and a finer step does not mend it ("Transient op failed, timestep too small"). Returns the log
    and the step that served."""
    for k, step in enumerate(steps):
        try:
            return ngrun.run(make_deck(step), folder, name), step
        except ngrun.RunError as error:
            if OP_FAILED.search(str(error)):
                raise OpFailed(str(error)) from None
            if "timestep too small" not in str(error).lower() or k == len(steps) - 1:
                raise
            print(f"# {name}: stalled at a {step * 1e12:g} ps step limit (timestep too small); run again at "
                  f"{steps[k + 1] * 1e12:g} ps", flush=True)
    raise ngrun.RunError(f"{name}: no time step given")


def transients_run(log, count, name):
    runs = len(re.findall(r"(?m)^No\. of Data Rows\s*:\s*[1-9]", log))
    if runs != count:
        raise ngrun.RunError(f"{name}: {runs} of {count} transients ran to their end")


def run_transients(make_deck, circuit, count, folder, name):
    """Run a deck of `count` transients (at each step of PUMP_STEPS until one goes through), checking
    that every transient ran to its end. make_deck(step, k, nodeset) with k None gives the whole deck,
    with k an index the deck of that transient alone; circuit(k) its lines. Where the deck's operating
    points fail, each transient runs alone from ramp_guess's nodeset; where that fails too, the bench
    fails."""
    # the operating points by source stepping first (spicerun.FAST_OP: 200 iterations against 3,300)
    try:
        log, step = spicerun.with_fast_op(
            lambda fast: run_deck(lambda s: spicerun.fast_op(make_deck(s, None, ()), fast), PUMP_STEPS, folder, name),
            name)
        transients_run(log, count, name)
        return step
    except OpFailed as error:
        print(f"# {name}: no operating point with the supply up ({str(error).splitlines()[0][:120]}); each transient "
              "again, from the nodeset of a ramped start", flush=True)
    for k in range(count):
        nodeset = ramp_guess(circuit(k), folder, f"{name}_ramp{k}")
        try:
            log, step = run_deck(lambda s: make_deck(s, k, nodeset), PUMP_STEPS, folder, f"{name}_{k}_from_ramp")
        except OpFailed as error:
            raise ngrun.RunError(f"{name}, transient {k}: the operating point failed from the ramped start's "
                                 f"nodeset too ({str(error).splitlines()[0][:160]})") from None
        transients_run(log, 1, f"{name}_{k}_from_ramp")
    return step


def run_pump(corner, folder, trim, presets, offsets, name):
    """Zero-charge offset at each preset VCTRL: [{preset, vctrl, offsets, charges, zero, shift}]."""
    falls, per_cycle, _ = edges_for(offsets)

    def deck(step, k, nodeset):
        chosen = presets if k is None else [presets[k]]
        return pump_deck(corner, trim, chosen, offsets, name, step, nodeset, 0 if k is None else k)

    run_transients(deck, lambda k: pump_circuit(corner, trim, presets[k], falls, falls + per_cycle), len(presets),
                   folder, name)
    return [read_pump(ngrun.read_table(folder / f"{name}_{k}.txt", PUMP_VECTORS), corner.vdd, offsets, v)
            for k, v in enumerate(presets)]


def pump_edges(table, vdd, count):
    """REF and DIV falling edges at the PFD's pins; there must be `count` of each."""
    t = table["time"]
    refs = measure.crossings(t, table["ref"], vdd / 2, "fall", 0.1 * vdd)
    divs = measure.crossings(t, table["div"], vdd / 2, "fall", 0.1 * vdd)
    if len(refs) != count or len(divs) != count:
        raise measure.MeasureError(f"{len(refs)} REF and {len(divs)} DIV falling edges, {count} wanted")
    return refs, divs


def windows(refs):
    """Bounds of one reference cycle a window, each from LEAD_IN before a REF falling edge."""
    return np.concatenate((refs - LEAD_IN, [refs[-1] + T_REF - LEAD_IN]))


def read_pump(table, vdd, offsets, preset):
    """Measured offsets and charge of the judged cycles, the zero-charge offset, and VCTRL."""
    t = table["time"]
    falls, per_cycle, judged = edges_for(offsets)
    refs, divs = pump_edges(table, vdd, len(falls))
    bounds = windows(refs)
    # the pump's output current into the filter: i(vmeas) flows from cpout through vmeas into vctrl
    q = pumpmeas.charges(t, table["imeas"], bounds)
    measured = (divs - refs)[judged]
    charge = q[judged]
    inside = (t >= bounds[0]) & (t <= bounds[-1])
    vctrl = float(np.mean(table["vctrl"][inside]))
    if abs(vctrl - preset) > 0.02 * vdd:
        raise measure.MeasureError(f"VCTRL is {vctrl:.4f} V, not at its preset {preset:.4f} V")
    return {"preset": preset, "vctrl": vctrl, "offsets": measured, "charges": charge,
            "shift": float(np.mean((divs - refs) - (falls + per_cycle - falls)))}


def zero_of(result):
    return pumpmeas.zero_charge_offset(result["offsets"], result["charges"])


def merge(first, second):
    """One tap's points of two runs (OFFSETS and a further offset) together."""
    return {**first, "offsets": np.concatenate((first["offsets"], second["offsets"])),
            "charges": np.concatenate((first["charges"], second["charges"]))}


def predicted_zero(leak, icp):
    """The offset at which the idle pump's leakage `leak` (A into OUT) is paid back by Icp within the
    cycle: -I_leak*T_REF/Icp. Only to place the offsets."""
    return -leak * T_REF / icp


def static_phase(corner, folder, trim, presets, centres, pool):
    """Zero-charge offsets at each preset, two ngspice runs at once, each at OFFSETS about the mean of
    its presets' centres (the leakage's predicted zeros, to 0.1 ps); taps whose zero lies outside
    them are run again at the WIDE offset on their side (or at the offset that their own points point
    to, where that lies further out), and those still outside at the latter (FAR_ROUNDS)."""
    half = (len(presets) + 1) // 2
    parts = [(slice(0, half), "spe_a"), (slice(half, len(presets)), "spe_b")]
    jobs = []
    for part, name in parts:
        centre = round(float(np.mean(centres[part])) * 1e13) / 1e13
        shifted = tuple(centre + x for x in OFFSETS)
        print(f"# {name}: offsets {', '.join(f'{x * 1e12:+.1f}' for x in shifted)} ps (the idle pump's leakage "
              f"predicts {', '.join(f'{x * 1e12:+.1f}' for x in centres[part])} ps)")
        jobs.append((shifted, pool.submit(run_pump, corner, folder, trim, presets[part], shifted, name)))
    results = [r for _, job in jobs for r in job.result()]
    wide = {}
    for (shifted, _), (part, _) in zip(jobs, parts):
        for k in range(len(presets))[part]:
            wide[k] = (shifted[0] + WIDE[0] - OFFSETS[0], shifted[-1] + WIDE[-1] - OFFSETS[-1])
    missed, further = {}, {}
    for k, r in enumerate(results):
        try:
            r["zero"] = zero_of(r)
        except measure.MeasureError as error:
            if "no bracket" not in str(error):
                raise
            # the charge is on one side of zero at both offsets: one more offset on the far side, WIDE's,
            # or the one that the tap's own points point to where that lies further out
            below = r["charges"][0] > 0
            side = wide[k][0] if below else wide[k][-1]
            reach = pumpmeas.step_past(r["offsets"], r["charges"], STEP_MARGIN) - r["shift"]
            if (reach < side) if below else (reach > side):
                further[k] = reach
            else:
                missed[k] = side
    missed |= far_sides(further)
    for attempt in range(1 + FAR_ROUNDS):
        if not missed:
            break
        sides = sorted(set(missed.values()))
        sides = [(side, [k for k in missed if missed[k] == side]) for side in sides]
        jobs = [(side, taps, pool.submit(run_pump, corner, folder, trim, [presets[k] for k in taps], (side,),
                                         f"spe_w{n}" if attempt == 0 else f"spe_f{attempt}_{n}"))
                for n, (side, taps) in enumerate(sides)]
        first_far, further = further, {}
        for side, taps, job in jobs:
            if attempt == 0:
                print(f"# zero not between {OFFSETS[0] * 1e12:g} and {OFFSETS[-1] * 1e12:g} ps at taps {taps}: "
                      f"again at {side * 1e12:g} ps" + (" (the line through its two offsets, "
                      f"{STEP_MARGIN * 1e12:g} ps on: past WIDE's)" if set(taps) <= set(first_far) else ""))
            else:
                print(f"# zero still not bracketed at taps {taps}: again at {side * 1e12:.1f} ps (the line "
                      f"through the two offsets nearest it, {STEP_MARGIN * 1e12:g} ps on)")
            for k, r in zip(taps, job.result()):
                results[k] = merge(results[k], r)
                try:
                    results[k]["zero"] = zero_of(results[k])
                except measure.MeasureError as error:
                    if "no bracket" not in str(error) or attempt == FAR_ROUNDS:
                        raise
                    # the next offset is nominal (DIV's source); the measured ones carry the tap's shift
                    further[k] = pumpmeas.step_past(results[k]["offsets"], results[k]["charges"],
                                                    STEP_MARGIN) - results[k]["shift"]
        missed = far_sides(further)
    return results


def far_sides(further):
    """Each tap's next nominal offset {tap: seconds} made one per side, so that the taps of a side share
    a run: the farthest of that side's (to 0.1 ps), which lands past each of their zeros. An offset
    past +-REACH is an error."""
    for k, x in further.items():
        if abs(x) > REACH:
            raise measure.MeasureError(f"tap {k}: the charge per cycle points to a zero at {x * 1e12:.0f} ps, "
                                       f"past +-{REACH * 1e12:.0f} ps: the pump does not regulate")
    low = [x for x in further.values() if x < 0]
    high = [x for x in further.values() if x >= 0]
    side = {False: round(min(low) * 1e13) / 1e13 if low else None,
            True: round(max(high) * 1e13) / 1e13 if high else None}
    return {k: side[x >= 0] for k, x in further.items()}


# ---- ring runs ------------------------------------------------------------------------------------
# NBV comes from a bench source at the bias's operating point (bias_nbv) through 1 k and 0.1 pF, as in
# the model bench's ring runs (benches/kvco.py): the bias cell's filtered start took 36-42 ns of every
# ring run (bias-12), its DC point is the same (model-bench-03: the same band read to the fourth digit
# with the bias cell in the run), and the bias itself is measured by operating point.
RING_START = 3.0e-9            # the supply ramps at 0.5 ns, the bank bits at 1.2 ns, NBV settles (0.1 ns)
                               # and the ring starts: within 0.2 % of its frequency by 1.6 ns (kvco.FIRST_DWELL)
R_NBV = 1e3                     # the bench's source into NBV (kvco.py's)
RING_SETTLE = 0.5e-9            # after a band change
RING_VSETTLE = 1.0e-9           # after a VCTRL change (200 ohm into 1 pF and the converter)
R_VCTRL = 200                   # the bench's source into VCTRL in the ring runs
RING_STEPS = [5e-12, 3.3e-12, 2e-12]   # 50 steps a cycle at 4 GHz; finer ones for a stalled run (ff: ngspice stalls at 5 ps after an edge at -40 C)
RING_STEPS_COLD = [2e-12, 1.5e-12, 1e-12] # below 0 C: every first-cut ring run at ff stalled at 5 ps (the CI's and
                                       # pfdcp-04's); on the 4x ring at 3.3 and 2 ps too (node nbv, 1.4-1.8 ns; vco-11)
def ring_steps(corner):
    """The ring runs' step limits at this corner, the first first."""
    return RING_STEPS_COLD if corner.temp < 0 else RING_STEPS


KV_SPAN = ((0.03, 0.06), (0.09, 0.12))   # of 0.7 V, scaled to the supply: VCTRL above tap 3 for the Kvco runs
RING_VECTORS = ["vctrl", "ck", "nbv"]
# Points near the target (the search's guess and the Kvco runs) are measured over 1.25 ns: three
# periods of a ring at 80 % of 3.0 GHz; bands 16 and 31 over ring.measuring's windows.
NEAR_SPAN = 1.25e-9


def ring_windows(points, span=None):
    """(start, stop) of each point's measuring window, and the end of the run. Each window is `span`
    long, or ring.measuring(band) (two periods of the slowest that band can run at any corner); the
    first waits RING_START."""
    windows, now = [], 0.0
    for i, (band, volts) in enumerate(points):
        if i == 0:
            now += RING_START
        else:
            now += RING_SETTLE + (RING_VSETTLE if volts != points[i - 1][1] else 0.0)
        length = span or ring.measuring(band)
        windows.append((now, now + length))
        now += length
    return windows, now


def bias_nbv(corner, folder):
    """NBV (V) of the bias at EN and PRE high, SEL 0, loaded by the ring's converter (vco_v2i) at tap
    3's VCTRL: one operating point. With PRE high NBV's filter is bypassed, as it is for ~70 ns after
    EN: the ring runs with the bias cell in them read NBV there (0.29107 V at tt, 36 ns after EN), and
    so does the chip's search. With PRE low the operating point has the filter's own level, 1.0 mV
    lower at tt, where the ring runs 1.2 % slower (pfdcp-04)."""
    vdd = corner.vdd
    lines = ["* bias_nbv: the bias's NBV at its operating point", corner.includes(), f"vdd vdd 0 DC {vdd}",
             f"ven en 0 DC {vdd}", f"vpre pre 0 DC {vdd}", "vzero zero 0 DC 0",
             f"vvc vctrl 0 DC {tap_volts(vdd, ring.TAP):.6f}",
             "xbias vdd 0 en pre zero zero zero nb nbv vpre bias", "cvpre vpre 0 {76p*kc}",
             "xv2i vdd 0 vctrl nbv vn vp vco_v2i",
             ".control", "op", "print v(nbv)", ".endc", ".end"]
    found, _ = spicerun.run_analysis("\n".join(lines) + "\n", folder, "bias_nbv", values=["v(nbv)"])
    if len(found["v(nbv)"]) != 1 or not 0 < found["v(nbv)"][0] < vdd:
        raise ngrun.RunError(f"bias_nbv: NBV {found['v(nbv)']} is not one voltage inside the supply")
    return found["v(nbv)"][0]


def ring_deck(corner, points, name, step, nbv, span=None):
    """vco (spice/vco.spice) visiting [(band, VCTRL volts)]; VCTRL from a bench source through R_VCTRL
    with 1 pF at the pin (the filter's C2), NBV from one at `nbv` (the bias's operating point) through
    R_NBV, both rising with the supply; the divider's clock input on CK as a capacitor."""
    vdd = corner.vdd
    windows, stop = ring_windows(points, span)
    begins = [0.0] + [w[0] - RING_SETTLE - (RING_VSETTLE if points[i][1] != points[i - 1][1] else 0.0)
                      for i, w in enumerate(windows) if i > 0]

    def bits(bit):
        levels = [(when, (band >> bit) & 1) for when, (band, _) in zip(begins, points)]
        pts, now = [(0.0, 0.0), (ring.EN_AT, 0.0), (ring.EN_AT + 30e-12, vdd * levels[0][1])], levels[0][1]
        for when, value in levels[1:]:
            if value != now:
                pts += [(when, vdd * now), (when + 30e-12, vdd * value)]
            now = value
        return ngrun.driver(f"b{bit}", pwl(pts))

    vpts = [(0.0, points[0][1])]
    for when, (_, volts) in zip(begins[1:], points[1:]):
        vpts += [(when, vpts[-1][1]), (when + 30e-12, volts)]
    lines = [f"* {name}: ring at {corner.name}, (band, VCTRL) {[(b, round(v, 4)) for b, v in points]}",
             corner.includes("vco.spice"),
             f"bvdd vdd 0 V={vdd}*0.5*(1+tanh((time-{ring.VDD_UP:.3e})/0.1e-9))",
             f"bnbv nbv_s 0 V={nbv:.6f}*0.5*(1+tanh((time-{ring.VDD_UP:.3e})/0.1e-9))",
             f"rnbv nbv_s nbv {R_NBV:g}", "cnbv nbv 0 {0.1p*kc}",
             *(line for bit in range(5) for line in bits(bit)),
             f"vvc vctrl_s 0 {pwl(vpts)}", f"rvc vctrl_s vctrl {R_VCTRL}", "cvc vctrl 0 {1p*kc}",
             "xvco vdd 0 vctrl nbv b0 b1 b2 b3 b4 ip in qp qn ck vco",
             f"cck ck 0 {ring.DIV_CK_LOAD}",
             # the doubler's inputs: its XOR gates' inputs, as capacitors (the doubler is not in this run)
             *(f"c{node} {node} 0 {{0.7f*kc}}" for node in ("ip", "in", "qp", "qn")),
             f".tran 1p {stop:.6e} 0 {step:.3g}",
             ".control", "set numdgt=12", "save " + " ".join(f"v({v})" for v in RING_VECTORS), "run", "rusage all",
             "set wr_singlescale", "set wr_vecnames",
             f"wrdata {name}.txt " + " ".join(f"v({v})" for v in RING_VECTORS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ring(corner, folder, points, name, nbv, span=None):
    """[(vctrl, f_ring)] at each (band, VCTRL) point, from one run."""
    steps = ring_steps(corner)
    ngrun.run_stepped(lambda step: ring_deck(corner, points, name, step, nbv, span), steps, folder, name)
    return read_ring(ngrun.read_table(folder / f"{name}.txt", RING_VECTORS), corner.vdd, points, span)


def read_ring(table, vdd, points, span=None):
    t = table["time"]
    ck = measure.crossings(t, table["ck"], vdd / 2, "rise", 0.1 * vdd)
    found = []
    for (start, stop), (band, volts) in zip(ring_windows(points, span)[0], points):
        edges = ck[(ck >= start) & (ck <= stop)]
        if len(edges) < 2:      # a window of two periods of the slowest ring holds two rising edges
            raise ngrun.RunError(f"band {band}, VCTRL {volts:.3f} V: the ring stopped ({len(edges)} edges in "
                                 f"{(stop - start) * 1e9:.2f} ns)")
        mask = (t >= start) & (t <= stop)
        for node, limit in (("vctrl", 2e-3), ("nbv", 2e-3)):
            held = table[node][mask]
            if abs(held[-1] - held[0]) > limit:
                raise ngrun.RunError(f"band {band}, VCTRL {volts:.3f} V: {node.upper()} moved "
                                     f"{1e3 * (held[-1] - held[0]):.1f} mV while measured: not settled")
        vctrl = float(np.trapezoid(table["vctrl"][mask], t[mask]) / (t[mask][-1] - t[mask][0]))
        found.append((vctrl, measure.frequency(edges, len(edges) - 1)))
    return found


def search_band(corner, folder, target, nbv):
    """The band that the chip's search (MSB first at tap 3) picks: the fastest band whose ring is not
    faster than target at tap 3 (the bands rise monotonically, which osc checks). Bands 16 and 31 give a
    first guess (1/f is linear in the code); the guess and the band above it are then measured, and moved
    until the pick's upper neighbour is measured above target. Returns (band, f at tap 3, tap 3's VCTRL)."""
    v3 = tap_volts(corner.vdd, ring.TAP)
    ends = (16, 31)
    found = run_ring(corner, folder, [(b, v3) for b in ends], "ring_ends", nbv)
    known = {b: f for b, (_, f) in zip(ends, found)}
    if known[31] <= target:
        return 31, known[31], v3
    slope = (1 / known[31] - 1 / known[16]) / 15
    guess = int(np.clip(np.floor(16 + (1 / target - 1 / known[16]) / slope), 0, 30))
    for attempt in range(4):
        bands = [b for b in (guess, guess + 1) if 0 <= b <= 31 and b not in known]
        if bands:
            found = run_ring(corner, folder, [(b, v3) for b in bands], f"ring_search{attempt}", nbv, NEAR_SPAN)
            known |= {b: f for b, (_, f) in zip(bands, found)}
        print("# search at tap 3: " + ", ".join(f"band {b} {known[b] / 1e9:.4f} GHz" for b in sorted(known)))
        order = sorted(known)
        if any(known[x] >= known[y] for x, y in zip(order, order[1:])):
            raise measure.MeasureError("the ring's frequency at tap 3 does not rise with the band")
        below = [b for b in known if known[b] <= target]
        if not below:
            if 0 in known:
                raise measure.MeasureError(f"band 0 runs at {known[0] / 1e9:.3f} GHz at tap 3, above the target: the search fails")
            guess = min(known) - 2
            continue
        pick = max(below)
        if pick + 1 in known:
            return pick, known[pick], v3
        # the pick lies between `pick` and the lowest band known above the target: interpolate 1/f there
        # (stepping up from `pick` one band a run walked from band 16 towards 28 at tt, doubled wires)
        upper = min(b for b in known if b > pick)
        share = (1 / target - 1 / known[pick]) / (1 / known[upper] - 1 / known[pick])
        guess = int(np.clip(np.floor(pick + share * (upper - pick)), pick, upper - 1))
    raise measure.MeasureError("the band search did not settle in four runs")


def kvco_at_lock(corner, folder, band, v3, target, nbv):
    """VCTRL for target in `band` and the ring's Kvco there, from points 30 mV apart above tap 3 that
    bracket it: tap 3's own voltage and KV_SPAN's first pair in one run, and if the target lies above
    them, the last of them and KV_SPAN's second pair in a second. Every pair comes from one run, at one
    time step: a pair of points from runs at 3.3 and 5 ps read the Kvco 2.4 % low (pfdcp-04). None if
    the band does not reach the target by then."""
    low = v3
    for n, span in enumerate(KV_SPAN):
        points = [(band, low)] + [(band, v3 + d * corner.vdd / 0.7) for d in span]
        found = run_ring(corner, folder, points, f"ring_kvco{band}_{n}", nbv, NEAR_SPAN)
        volts, freqs = [v for v, _ in found], [f for _, f in found]
        print(f"# Kvco run, band {band}: " + ", ".join(f"{v:.4f} V {f / 1e9:.4f} GHz" for v, f in zip(volts, freqs)))
        if np.any(np.diff(freqs) <= 0):
            raise measure.MeasureError("the ring's frequency does not rise with VCTRL")
        if freqs[-1] >= target:
            k = min(max(int(np.searchsorted(freqs, target)), 1), len(freqs) - 1)
            slope = (freqs[k] - freqs[k - 1]) / (volts[k] - volts[k - 1])
            return float(volts[k - 1] + (target - freqs[k - 1]) / slope), float(slope)
        low = points[-1][1]
    return None


# ---- pump current per code, and the idle pump's leakage ---------------------------------------------
def pump_lines(corner, title, pumps):
    """A deck of pumps on one bias, each [(name, state up|dn|off, code, OUT volts)], printing each OUT
    source's current."""
    vdd = corner.vdd
    # rshunt: 10 Gohm from every node to ground lets the operating point converge at ff -40 C (as in
    # the model bench's pump decks, model-bench-07); at OUT it adds volts/10 Gohm, under 50 pA, to a
    # measured leakage: under 0.02 ps of static phase at the pump's currents
    lines = [f"* {title}, {corner.name}", corner.includes(), ".options rshunt=1e10", f"vdd vdd 0 {vdd}",
             *ngrun.driver("en", f"DC {vdd}"), *ngrun.driver("zero", "DC 0"), *ngrun.driver("one", f"DC {vdd}"),
             "xbias vdd 0 en zero zero zero zero nb nbv vpre bias", "cnbv nbv 0 {30f*kc}"]
    for name, state, code, v in pumps:
        up, upb = ("one", "zero") if state == "up" else ("zero", "one")
        dn, dnb = ("one", "zero") if state == "dn" else ("zero", "one")
        t = " ".join("one" if (code >> b) & 1 else "zero" for b in range(5))
        lines += [f"x{name} vdd 0 {up} {upb} {dn} {dnb} nb {t} zero o{name} cp", f"v{name} o{name} 0 DC {v:.6f}"]
    # `op` in .control (a .op card with `run` there made ngspice solve the operating point twice)
    lines += [".control", "set numdgt=12", "op"]
    lines += [f"print i(v{name})" for name, *_ in pumps]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def icp_deck(corner, volts):
    """Pumps with OUT held at `volts`: UP on at T = 0 and 31, DN on at T = 0 and 31."""
    pumps = [("up0", "up", 0, volts), ("up31", "up", 31, volts), ("dn0", "dn", 0, volts), ("dn31", "dn", 31, volts)]
    return pump_lines(corner, f"icp: pump current at {volts:.4f} V", pumps)


def leak_deck(corner, code, volts):
    """Idle pumps (UP and DN off, BOOST low) at trim `code`, OUT held at each voltage of `volts`."""
    pumps = [(f"q{k}", "off", code, v) for k, v in enumerate(volts)]
    return pump_lines(corner, f"leak: idle pumps at T = {code}", pumps)


def read_printed(text, names, deck):
    """{name: i(v<name>)} as ngspice printed it, one finite number each."""
    found = {}
    for name in names:
        m = re.findall(rf"(?m)^i\(v{name}\)\s*=\s*(\S+)\s*$", text)
        if len(m) != 1:
            raise ngrun.RunError(f"{deck}: {len(m)} currents printed for {name}, one wanted")
        try:
            found[name] = float(m[0])
        except ValueError:
            raise ngrun.RunError(f"{deck}: {name} = {m[0]} is not a number") from None
        if not np.isfinite(found[name]):
            raise ngrun.RunError(f"{deck}: {name} = {m[0]} is not a number")
    return found


def pump_currents(corner, folder, volts):
    """UP and DN current (A, both positive) at T = 0 and 31: {up0, up31, dn0, dn31}."""
    _, log = spicerun.run_analysis(icp_deck(corner, volts), folder, "icp")
    return read_currents(log)


def read_currents(text):
    """The currents that icp_deck prints, UP and DN both positive."""
    names = ["up0", "up31", "dn0", "dn31"]
    found = read_printed(text, names, "icp")
    # a source's current is positive into its + node (the pump's OUT): UP pushes current in, DN pulls it out
    found = {name: value * (-1 if name.startswith("dn") else 1) for name, value in found.items()}
    if any(not found[name] > 0 for name in names):
        raise ngrun.RunError(f"icp: UP or DN current not positive: {[found[name] for name in names]}")
    return found


def idle_leakage(corner, folder, code, volts):
    """The idle pump's net current into OUT (A; positive: it charges the filter) at each of `volts`."""
    _, log = spicerun.run_analysis(leak_deck(corner, code, volts), folder, "leak")
    return read_leakage(log, len(volts))


def read_leakage(text, count):
    """The currents that leak_deck prints, positive into OUT (the source's own sign: its + node is OUT)."""
    if count < 1:
        raise ngrun.RunError("leak: no idle pump")
    found = read_printed(text, [f"q{k}" for k in range(count)], "leak")
    return np.array([found[f"q{k}"] for k in range(count)])


def leak_figure(leak):
    """The idle pump's leakage at the point where it is largest in magnitude, with its sign (positive:
    into OUT), and that point's index."""
    _, k = pumpmeas.worst_magnitude(leak)
    return float(leak[k]), k


def trim_code(currents, kvco):
    """The code that puts this pump at the law's target gain at N = 12 (the law itself, model/corner.py,
    sees the gain count and not Iu): B + T = LOOP_GAIN/(Kvco/N)/Iu, with Iu and B from
    the measured pump (Icp = Iu*(B + T), the mean of UP and DN). Returns (T, Iu, B, saturated)."""
    i0 = (currents["up0"] + currents["dn0"]) / 2
    i31 = (currents["up31"] + currents["dn31"]) / 2
    iu = (i31 - i0) / (CODES - 1)
    if not iu > 0:
        raise measure.MeasureError(f"the pump's current does not rise with the trim code ({i0 * 1e6:.2f} to {i31 * 1e6:.2f} uA)")
    base = i0 / iu
    want = LOOP_GAIN / (kvco / N) / iu - base
    code = int(round(want))
    return min(CODES - 1, max(0, code)), iu, base, not 0 <= code <= CODES - 1


# ---- spur -----------------------------------------------------------------------------------------
def spur_falls():
    return T_FIRST + T_REF * np.arange(SPUR_CYCLES)


def spur_deck(corner, trim, vlock, offset, step, nodeset=()):
    falls = spur_falls()
    stop = falls[-1] + T_REF - LEAD_IN + 0.05e-9
    lines = [f"* spur: pump bench at {corner.name}, trim {trim}, VCTRL {vlock:.4f} V, DIV {offset * 1e12:+.2f} ps",
             *pump_circuit(corner, trim, vlock, falls, falls + offset),
             *event_grid(pump_events(falls, falls + offset), step), *nodeset,
             f".tran 1p {stop:.6e} 0 {step:.3g}",
             ".control", "set numdgt=12", "save v(ref) v(div) v(vctrl) i(vmeas)", "run", "rusage all",
             "set wr_singlescale", "set wr_vecnames", "wrdata spur.txt v(ref) v(div) v(vctrl) i(vmeas)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_spur(table, vdd):
    """VCTRL's amplitude at h*f_ref (h = 1..HARMONICS) over the last SPUR_JUDGED cycles, the net charge
    of each of those cycles, and the mean VCTRL; the amplitude over the last half of them must agree
    (the ripple is periodic)."""
    t = table["time"]
    refs, divs = pump_edges(table, vdd, SPUR_CYCLES)
    start = refs[-SPUR_JUDGED] - LEAD_IN
    amps = [pumpmeas.fourier_amplitude(t, table["vctrl"], F_REF, start, SPUR_JUDGED, h) for h in range(1, HARMONICS + 1)]
    late = pumpmeas.fourier_amplitude(t, table["vctrl"], F_REF, start + (SPUR_JUDGED // 2) * T_REF, SPUR_JUDGED // 2)
    if abs(late - amps[0]) > 0.2 * amps[0] + 2e-6:
        raise measure.MeasureError(f"VCTRL's ripple is not periodic: {amps[0] * 1e6:.2f} uV over the last "
                                   f"{SPUR_JUDGED} cycles, {late * 1e6:.2f} uV over the last {SPUR_JUDGED // 2}")
    bounds = windows(refs[-SPUR_JUDGED:])
    q = pumpmeas.charges(t, table["imeas"], bounds)
    mask = t >= start
    return amps, q, float(np.mean(table["vctrl"][mask])), float(np.mean((divs - refs)[-SPUR_JUDGED:]))


def cpu_minutes():
    use = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return sum(u.ru_utime + u.ru_stime for u in use) / 60


def main():
    corner = ngrun.Corner()
    folder = corner.folder
    began = time.monotonic()
    target = N * F_REF
    vdd = corner.vdd
    parts, clock = {}, [cpu_minutes()]

    def lap(name):
        now = cpu_minutes()
        parts[name], clock[0] = now - clock[0], now

    # 1. ring: the band, the lock voltage and the Kvco there
    nbv = bias_nbv(corner, folder)
    print(f"# bias at its operating point: NBV {nbv:.4f} V (the ring runs' NBV)")
    band, _, v3 = search_band(corner, folder, target, nbv)
    lock = kvco_at_lock(corner, folder, band, v3, target, nbv)
    if lock is None and band < 31:
        print(f"# band {band} does not reach {target / 1e9:.3f} GHz by {v3 + KV_SPAN[-1][-1] * vdd / 0.7:.3f} V: one band up")
        band += 1
        lock = kvco_at_lock(corner, folder, band, v3, target, nbv)
    if lock is None:
        raise measure.MeasureError(f"no band reaches {target / 1e9:.3f} GHz within the Kvco run")
    vlock, kvco = lock
    print(f"# ring at {corner.name}: band {band}, lock VCTRL {vlock:.4f} V for {target / 1e9:.3f} GHz, "
          f"Kvco {kvco / 1e9:.3f} GHz/V (ring), {2 * kvco / 1e9:.3f} GHz/V at the output")
    lap("ring runs")

    # 2. pump current per code, and the trim law's code
    presets = [tap_volts(vdd, k) for k in range(8)]
    currents = pump_currents(corner, folder, vlock)
    trim, iu, base, saturated = trim_code(currents, kvco)
    icp = iu * (base + trim)
    print(f"# pump at {vlock:.4f} V: UP {currents['up0'] * 1e6:.2f} / {currents['up31'] * 1e6:.2f} uA, "
          f"DN {currents['dn0'] * 1e6:.2f} / {currents['dn31'] * 1e6:.2f} uA at T = 0 / 31; Iu {iu * 1e6:.3f} uA, "
          f"B {base:.2f}; trim law (Icp*Kvco/N = {LOOP_GAIN / 1e3:g} mA*MHz/V): T = {trim}{' (saturated)' if saturated else ''}, "
          f"Icp {icp * 1e6:.1f} uA")
    # the idle pump at the law's code, OUT at taps 0..7 and at the lock voltage
    leak = idle_leakage(corner, folder, trim, presets + [vlock])
    leak_na, at = leak_figure(leak)
    print(f"# idle pump (UP and DN off, T = {trim}, BOOST low), net current into OUT: "
          + ", ".join(f"tap {k} {x * 1e9:+.2f}" for k, x in enumerate(leak[:8]))
          + f", lock ({vlock:.4f} V) {leak[8] * 1e9:+.2f} nA; pump_leak_na taken at "
          + (f"tap {at}" if at < 8 else "the lock voltage") + f", {100 * abs(leak_na) / icp:.3f} % of Icp")
    lap("pump currents")

    with ThreadPoolExecutor(max_workers=2) as pool:
        # 3. static phase at taps 0..7
        centres = np.array([predicted_zero(x, icp) for x in leak[:8]])
        results = static_phase(corner, folder, trim, presets, centres, pool)
    for k, r in enumerate(results):
        print(f"# tap {k}: VCTRL {r['vctrl']:.4f} V, offsets {', '.join(f'{x * 1e12:+.2f}' for x in r['offsets'])} ps, "
              f"charge {', '.join(f'{x * 1e15:+.4f}' for x in r['charges'])} fC a cycle, zero at {r['zero'] * 1e12:+.3f} ps")
    zeros = [r["zero"] for r in results]
    worst, k = pumpmeas.worst_magnitude(zeros)
    lap("static phase")
    print(f"# worst at tap {k}: {zeros[k] * 1e12:+.3f} ps (positive: DIV lags REF in lock)")

    # 4. spur at the lock voltage, DIV at the zero-charge offset interpolated between the taps
    zero = float(np.interp(vlock, [r["vctrl"] for r in results], zeros))
    shift = float(np.mean([r["shift"] for r in results]))
    run_transients(lambda step, _, nodeset: spur_deck(corner, trim, vlock, zero - shift, step, nodeset),
                   lambda _: pump_circuit(corner, trim, vlock, spur_falls(), spur_falls() + zero - shift), 1, folder, "spur")
    amps, q, vmean, offset = read_spur(ngrun.read_table(folder / "spur.txt", PUMP_VECTORS), vdd)
    spurs = [pumpmeas.spur_dbc(2 * kvco, a, h * F_REF) for h, a in enumerate(amps, 1)]
    print(f"# spur run: VCTRL {vmean:.4f} V, DIV {offset * 1e12:+.3f} ps after REF, net charge "
          f"{', '.join(f'{x * 1e15:+.4f}' for x in q)} fC a cycle, that is {q[-1] / (iu * (base + trim)) * 1e12:+.2f} ps "
          "of Icp from zero (the static runs' zero, read in their first cycles, against this run's steady state)")
    for h, (a, s) in enumerate(zip(amps, spurs), 1):
        print(f"# VCTRL at {h * F_REF / 1e6:.0f} MHz: {a * 1e6:.3f} uV; spur {s:.1f} dBc "
              f"(20*log10(Kvco_out*A/(2*f)), Kvco_out = 2*Kvco = {2 * kvco / 1e9:.3f} GHz/V)")
    lap("spur")
    print("# cpu minutes by part: " + ", ".join(f"{name} {minutes:.2f}" for name, minutes in parts.items()))
    print(f"# wall time {time.monotonic() - began:.0f} s")
    # static phase: the pump bench's transient per tap; spur: the spur transient with this bench's Kvco
    ngrun.print_figure("static_phase_err_ps", worst * 1e12)
    ngrun.print_figure("ref_spur_dbc", max(spurs))
    # the idle pump's net current into OUT where largest in magnitude, signed: positive charges the filter
    ngrun.print_figure("pump_leak_na", leak_na * 1e9)
    ngrun.print_figure("cpu_min", cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (ngrun.RunError, measure.MeasureError) as error:
        sys.exit(f"pfdcp: {error}")
