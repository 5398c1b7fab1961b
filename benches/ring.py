# --------------------------------------------------------------------------------------------------
# benches/ring.py: the ring as it runs in the product
# --------------------------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

import measure
import ngrun
import spicerun

# How long the bias takes from EN until the ring runs at its settled frequency, before the first
# point's window: NBV charges its filter capacitor through the bias's fast leg while PRE is high, so the
# wait follows the filter's R*C (kr*kc: 1.44 at ss, 0.64 at ff); VPRE is at its tap within 2-17 ns
# (doc/notes/bias-12). read() fails a point whose VCTRL is not at its tap, and osc's band run measures
# its first point again at its end (doc/notes/osc-06).
START_WARM = 30e-9      # at 25 C and above, at a corner that START_AT does not hold
START_COLD = 42e-9      # below 0 C, the same
# The wait at each corner of the sign-off (process, with its kr and kc), at -40 and 125 C (an inner
# temperature takes the longer of the two). From the ring's periods after EN in the CI runs of every
# corner at 3 ps (2 ps cold), first point band 0 tap 0 (the drift runs: their first band, supply +5 %),
# the time from which every period lies within 0.02 % of the settled one, plus about 10 %:
#   tt: 28.7 ns at -40 C (drift run: 28.5), 31.3 ns at 125 C (drift run: 31.6, within 0.05 % from 29.4)
#   ss: 30 ns was short at 125 C: periods still 0.4 % long at 30 ns, falling with a 4 ns time constant
#       (band 0 read 0.95 % slow at 30-33 ns; the same at 125 C in the drift run of ss -40 C); to 0.01 %
#       by 46-50 ns at both ends, extrapolated
#   ff: 17.9 ns at -40 C (drift run: 17.3), within 0.05 % from 21.4 ns at 125 C (0.02 % is the
#       one-period noise there)
START_AT = {"tt": {-40: 32e-9, 125: 34e-9}, "ss": {-40: 50e-9, 125: 50e-9}, "ff": {-40: 24e-9, 125: 25e-9}}
SETTLE = 0.5e-9         # each further point: the bank switches and the ring settles in < 0.5 ns
TAP_SETTLE = 4.5e-9     # more where the tap rises: with the complementary VPRE buffer (bias-10) VCTRL still moved
                        # 1.2 mV 2.3-5.6 ns after tap 3 to tap 7 at ss 125 C with doubled wires, 0.3 mV from 4 ns
TAP_SETTLE_DOWN = 4.5e-9  # where it falls: at ss, -40 C and the supply 5 % down, VPRE still moved 3.2 mV
                          # 2.5-3.3 ns after tap 7 to tap 0 (the buffer's sink), 0.3 mV 3.8-4.7 ns after
SUPPLY_SETTLE = 12e-9   # more where the supply steps (drift run): after a 10 % step at ss, -40 C the ring still
                        # moved 0.5 %/ns 3.7 ns after it (the bias's reference and NBV's filter behind the bypass)
SUPPLY_EDGE = 0.15e-9   # tanh time constant of a supply step
SUPPLY_DELAY = 0.6e-9   # a supply step is centred this long after its point begins, clear of the window before
# Each point is measured over the end of its dwell, for PERIODS periods of the slowest ring that its
# band can be at any corner: SLOWEST[0] at band 0 to SLOWEST[1] at band 31 (1/f linear in the code;
# with the converter of vco-08 the ring at ss 125 C runs 0.726 GHz at band 0, tap 0, and its tuning
# is flatter over taps 0..3, so band 31's tap 0 falls to about 2 GHz; the first cut's 0.77 and 2.60
# GHz no longer bound it), and never less than MEASURE. A window of two periods holds two rising
# edges, one whole period, wherever the ring's phase falls.
SLOWEST = (0.6e9, 1.8e9)
PERIODS = 2.0
# At a corner of the sign-off, the window is PERIODS periods of the slowest ring that the point's band
# and tap reach at any corner (`measuring(band, corner, tap, scale)`; known.md): the least over the
# table's processes of the ring frequency (Hz) at band 0 and band 31, 1/f linear in the code, each the
# least over its runs at -40 C, 125 C and with doubled wires (CI runs of osc at every corner; tap 0's
# line bounds bands 1..30 to 0.3 %), times MARGIN. A tap between
# those of the table takes the lower one's (slower) line. A point whose supply is scaled down (the
# drift run) is taken slower by SUPPLY_SLOWING times the step (recorded: 10.2 % slower at tap 7, 5.4 %
# at tap 0, with the supply 5 % down). read() fails a window with fewer than two ring edges, so a table
# that is wrong fails the run, never a figure.
SLOWEST_AT = {"tt": {0: (1.006e9, 2.997e9), 3: (1.150e9, 3.416e9), 7: (1.539e9, 4.651e9)},
              "ss": {0: (0.724e9, 2.475e9), 3: (0.784e9, 2.711e9), 7: (0.989e9, 3.315e9)},
              "ff": {0: (1.410e9, 3.540e9), 3: (1.721e9, 4.296e9), 7: (2.390e9, 5.950e9)}}
# The passives and wires those runs had: the table holds only where a corner has these kr and kc, and
# wires up to doubled; elsewhere the windows fall back to SLOWEST.
TABLE_PARAMS = {"tt": (1.0, 1.0), "ss": (1.2, 1.2), "ff": (0.8, 0.8)}
TABLE_CW = 0.3e-15
MARGIN = 0.9
SUPPLY_SLOWING = 2.5
FIRST_DWELL = START_COLD + PERIODS / SLOWEST[0]   # start-up and the first point when no temperature is given
# The shortest window, where the table's two periods are shorter: one period's edges scatter by 0.1-0.19
# ps at a 2-3 ps step (CI runs, bands 16-31 at tap 7), so a window's frequency is good to about 0.19 ps
# over its length; 1.1 ns keeps every point as good as SLOWEST's shortest (band 31, 1.11 ns). With 0.8
# ns, Kvco/f of tt 125 C moved by up to 0.19 % from the CI run's (three times its tap 7 frequency's 0.06 %).
MEASURE = 1.1e-9
VDD_UP = 0.5e-9         # the supply rises smoothly (tanh) about this time, EN after it
EN_AT = 1.2e-9
TAP_TOLERANCE = 0.1     # of VDD: a measured VCTRL further from its tap voltage means the bias is not there
TAP = 3                 # the search tap
SETTLED = 2e-3          # VCTRL may move this much over a measuring window
# Largest time step. 50 steps a cycle of the ring (4 to 20 ps) does not run on this kit:
# ngspice stops with "timestep too small" at a 4 ps limit and above, in the bias's start-up, the
# ring's start and at output edges, under trap and gear alike (doc/notes/osc-02). 3 ps is 66 steps
# a cycle of the fastest ring (5 GHz at tt), and a run that stalls there is repeated at 2 ps.
# Below 0 C, 3 ps stalled in three runs of three (tt -40 C: bands at 108 ns and tap 3; the drift run
# of tt 125 C, at -40 C), so cold runs start at 2 ps.
STEP = 3e-12
STEPS = [STEP, 2e-12]
STEPS_COLD = [2e-12, 1.5e-12, 1e-12]   # 1 ps: a cold stall at 2 and 1.5 ps (model-05)
# With the bias by its operating point (bias=False):
START_SOURCES = 5e-9    # the ring's own start: the supply rises about VDD_UP, VCTRL and NBV with it, and the
                        # ring's periods are within 0.005 % of band 0's settled one from 3.4 ns (ff -40 C) and
                        # 3.8 ns (tt 125 C) (scratch runs of this deck at 3 ps, doc/notes/osc-07)
TAP_SETTLE_SOURCES = 1.0e-9  # more where the tap changes: VCTRL steps (tanh, VCTRL_EDGE) centred VCTRL_DELAY
                             # into the point and settles through VCTRL_R and VCTRL_C (0.1 ns x kc): 1.5 ns
                             # after the change is 12 time constants at ss, 2 uV of a 0.28 V step
SUPPLY_SETTLE_SOURCES = 1.5e-9  # more where the supply steps without the bias (drift run): the step is centred
                                # SUPPLY_DELAY in, VCTRL and NBV step with it; the ring's periods were within
                                # 0.03 % of their settled value from 1.3-1.4 ns after the step's centre (tt and ss
                                # at -40 C, ss and ff at 125 C), and the window begins 1.4 ns after it (osc-09)
VCTRL_R = "100"         # the bench source's impedance into VCTRL, and C2 of the lpf (cells/lpf.sch) on it,
VCTRL_C = "{1p*kc}"     # as VCTRL sees the bias's VPRE through the lpf's PRE switch in calibration
VCTRL_EDGE = 30e-12
VCTRL_DELAY = 0.1e-9
NBV_R = "10"            # NBV on the bias's filter capacitor CF (cells/bias.sch, 10 pF x kc); the source
NBV_C = "{10p*kc}"      # behind 10 ohm follows the supply's rise within 0.12 ns x kc
SWEEP_STEPS = 5          # bias_taps at a scaled supply: steps of the supply's DC sweep from the corner's (1 % each)
SOURCE_TOLERANCE = 1e-3  # V: a measured VCTRL further from its tap's VPRE (bias_taps) means the source is not there
LOCK_NBV_SPAN = 20e-3    # V: NBV in lock further from calibration's means a garbled operating point (seen: up to 6.4 mV, osc-10)
# Largest time step without the bias, and the reruns': STEPS at 0 C and above (4 ps stalled at tt 125 C,
# at 212 ns of 231, node vctrl); below 0 C 2.5 ps, then 2 and 1.5 ps. 3 ps stalled at ff -40 C (2.75 ns,
# doc/notes/osc-07) and at tt -40 C (208 ns: band 20, tap 7, in its window); 2.5 ps ran the band runs of tt
# -40 C, ss -40 C and ff -40 C with doubled wires and the drift runs at -40 C, and stalled at 10.9 ns in ff
# -40 C's band run (band 1, tap 0), whose rerun at 2 ps costs 4,390 points more than a 2 ps start. Against
# 2 ps the band frequencies read 0.005-0.016 % lower on average (trap's error, about the square of the
# step: doc/notes/osc-05), at most 0.10 % (doc/notes/osc-09). On the 4x ring with the 32x converter ff -40 C's
# band run stalled at 2.5, 2 and 1.5 ps (at 218 ns, node vctrl) and ran at 1 ps (6.5 CPU minutes; vco-11)
STEPS_SOURCES = STEPS
STEPS_SOURCES_COLD = [2.5e-12, 2e-12, 1e-12]
VECTORS = ["vctrl", "ck", "clkout", "div"]
# With no divider in the deck, CK carries a capacitor that stands for the divider's clock input:
# 17 fins of gate (13 in cells/div.sch, 4 in the clock gate of cells/gcnt.sch) and its wire.
DIV_CK_LOAD = "{1.0f*kc}"


def tap_volts(vdd, k):
    return (0.30 + 0.40 * k / 7) * vdd


def table_process(corner):
    """The process whose rows of SLOWEST_AT and START_AT hold at this corner, or None."""
    name = getattr(corner, "name", None)
    params = getattr(corner, "params", {})
    if name not in SLOWEST_AT or (params.get("kr"), params.get("kc")) != TABLE_PARAMS[name] \
            or params.get("cw", math.inf) > TABLE_CW * 1.001:
        return None
    return name


def slowest(band, corner=None, tap=0, scale=1.0):
    """The slowest ring frequency (Hz) that a point of this band and tap can run at any corner: at a
    corner of the table, the least of the table's lines at that tap times MARGIN (and SUPPLY_SLOWING
    where the supply is scaled down); elsewhere SLOWEST's line, the slowest of any corner and tap."""
    process = table_process(corner) if corner is not None else None
    if process is None:
        f0, f31, factor = SLOWEST[0], SLOWEST[1], 1.0
    else:
        # the slowest that this band and tap reach at any corner (known.md: a window holds two periods
        # of the slowest ring the point can reach at any corner), not only at this one
        lines = [row[max(k for k in row if k <= max(tap, 0))] for row in SLOWEST_AT.values()]
        f0, f31 = min(f for f, _ in lines), min(f for _, f in lines)
        factor = MARGIN * (1 - SUPPLY_SLOWING * max(0.0, 1 - scale))
    return factor / (1 / f0 + (1 / f31 - 1 / f0) * band / 31)


def measuring(band, corner=None, tap=0, scale=1.0):
    """How long a point of this band is measured: PERIODS periods of the slowest ring it can run at
    (`slowest`: any corner's when no corner is given), or MEASURE."""
    return max(MEASURE, PERIODS / slowest(band, corner, tap, scale))


def start(temp, corner=None):
    """The wait from time 0 to the end of the bias's start-up at this temperature (START_AT at a corner
    of the table, the longer of its two ends at an inner temperature; else START_COLD or START_WARM)."""
    process = table_process(corner) if corner is not None else None
    if process is None:
        return START_COLD if temp < 0 else START_WARM
    ends = START_AT[process]
    return ends[-40] if temp <= -40 else ends[125] if temp >= 125 else max(ends.values())


def first_dwell(temp, band, corner=None, tap=0, scale=1.0):
    """The first point's dwell at this temperature: the bias's start-up, then the band's measuring time."""
    return start(temp, corner) + measuring(band, corner, tap, scale)


def dwells(points, first=FIRST_DWELL, scales=None, corner=None, bias=True):
    """How long each point is held: `first` for the first; SETTLE plus its measuring time for the rest,
    plus TAP_SETTLE where the tap rises from the point before (TAP_SETTLE_DOWN where it falls) and
    SUPPLY_SETTLE where the supply scale (`scales`, one a point) changes. Measuring times are sized to
    `corner` (see measuring), or to any corner without it. Without the bias cell in the run (`bias`
    False) a tap change either way takes TAP_SETTLE_SOURCES, a supply step SUPPLY_SETTLE_SOURCES."""
    scales = scales or [1.0] * len(points)
    up, down = (TAP_SETTLE, TAP_SETTLE_DOWN) if bias else (TAP_SETTLE_SOURCES, TAP_SETTLE_SOURCES)
    supply = SUPPLY_SETTLE if bias else SUPPLY_SETTLE_SOURCES
    return [first if i == 0 else SETTLE + measuring(band, corner, tap, scales[i])
            + (up if tap > points[i - 1][1] else down if tap < points[i - 1][1] else 0.0)
            + (supply if scales[i] != scales[i - 1] else 0.0)
            for i, (band, tap) in enumerate(points)]


def changes(points, first=FIRST_DWELL, scales=None, corner=None, bias=True):
    """When each point begins (its band, tap and supply are set then)."""
    return list(np.concatenate(([0.0], np.cumsum(dwells(points, first, scales, corner, bias))[:-1])))


def windows(points, first=FIRST_DWELL, scales=None, corner=None, bias=True):
    """(start, stop) of each point's measuring window (the end of its dwell), and the end of the run."""
    scales = scales or [1.0] * len(points)
    ends = np.cumsum(dwells(points, first, scales, corner, bias))
    return [(float(end - measuring(band, corner, tap, scale)), float(end))
            for end, (band, tap), scale in zip(ends, points, scales)], float(ends[-1])


def supply_wave(vdd, steps):
    """The bench supply: a smooth rise from 0 about VDD_UP (a tanh sets no breakpoint, and the operating
    point is found at 0 V: it can fail at VDD at ss, -40 C), then a smooth step to vdd*scale at each
    (time, scale) of `steps` after the first, centred SUPPLY_DELAY after that time."""
    scale = f"{steps[0][1]:.6g}"
    for (_, before), (when, after) in zip(steps[:-1], steps[1:]):
        scale += f"+({after - before:.6g})*0.5*(1+tanh((time-{when + SUPPLY_DELAY:.6e})/{SUPPLY_EDGE:.3e}))"
    return f"bvdd vdd 0 V={vdd}*0.5*(1+tanh((time-{VDD_UP:.3e})/0.1e-9))*({scale})"


def pin_wave(vdd, steps, bit, supply=((0.0, 1.0),), edge=30e-12):
    """PWL points of a logic pin: bit `bit` of each (time, value) of `steps`, high at the supply of the
    moment. Every pin is low until the supply is up and takes its first level at EN_AT: a bank bit held
    high while VDD is still 0 V leaves the bank plates floating, and the operating point fails (tt,
    -40 C, band 31). A pin that is high follows a supply step, over a nanosecond about its centre."""
    def level(when):
        moved = [scale for at, scale in supply[1:] if at + SUPPLY_DELAY <= when]
        return float(f"{vdd * (moved[-1] if moved else supply[0][1]):.6g}")
    first = (steps[0][1] >> bit) & 1
    events = [(when, "bit", (value >> bit) & 1) for when, value in steps[1:]]
    events += [(when + SUPPLY_DELAY - 0.5e-9, "supply", k) for k, (when, _) in enumerate(supply) if k > 0]
    points, now = ["0 0"] + ([f"{EN_AT:.6e} 0 {EN_AT + edge:.6e} {level(EN_AT)}"] if first else []), first
    for when, kind, value in sorted(events, key=lambda e: e[0]):
        if kind == "bit" and value != now:
            points.append(f"{when:.6e} {level(when) * now} {when + edge:.6e} {level(when) * value}")
            now = value
        elif kind == "supply" and now:
            points.append(f"{when:.6e} {level(when)} {when + 1e-9:.6e} {level(when + 1e-9)}")
    return f"PWL({' '.join(points)})"


def staircase(levels, times, tau):
    """A smooth staircase for a B source: levels[0] until times[1], then each next level, as tanh steps
    of time constant tau (one for every step, or a list with one a level) (a PWL's breakpoints can stall
    ngspice's step on ASAP7: doc/notes/vco-07). The osc bench's VCTRL and NBV without the bias, and the
    model and loop benches' ring runs (kvco.ring_lines)."""
    taus = list(tau) if isinstance(tau, (list, tuple, np.ndarray)) else [tau] * len(levels)
    if len(taus) != len(levels) or len(times) != len(levels):
        raise ValueError("a staircase needs one time (and one tau, if a list) a level")
    terms = [f"{levels[0]:.6f}"]
    for when, before, after, edge in zip(times[1:], levels[:-1], levels[1:], taus[1:]):
        if after != before:
            terms.append(f"{after - before:+.6f}*0.5*(1+tanh((time-{when:.6e})/{edge:.3e}))")
    return "".join(terms)


def bias_taps_deck(corner, taps, vdd, temp, name, lock=None, direct=False):
    """bias_taps' deck for `taps` (one bias cell and vco_v2i a tap) at the supply `vdd`, and the names it
    prints: an operating point, or at a supply off the corner's a DC sweep to it. As in calibration (EN
    and PRE high) each vco_v2i takes VCTRL from its cell's VPRE; with `lock` ({tap: VCTRL volts}) as in
    lock: PRE low (NBV through its filter, the bypass open, the VPRE buffer off), VCTRL from a source at
    that tap's VPRE, and the current into vco_v2i's NBV pin sensed. With `direct` the supply is at `vdd`
    from the start (an operating point, no sweep)."""
    nominal = vdd if direct else corner.vdd
    swept = vdd != nominal
    # rshunt: 10 Tohm from every node to ground (30 fA at NBV, beside pA of gate current) lets the operating
    # point converge at ss -40 C with the 20x vco_v2i, where gmin and source stepping both failed (vco-11)
    lines = [f"* {name}: the bias at taps {', '.join(str(t) for t in taps)}, one cell a tap, supply {vdd:g} V"
             + (", PRE low (lock)" if lock else ""),
             corner.includes(), ".options rshunt=1e13", f"vdd vdd 0 DC {nominal}"]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    for tap in taps:
        if swept:
            # the select pins follow the swept supply
            lines += [f"es{bit}_{tap} sel{bit}_{tap} 0 vdd 0 1" if (tap >> bit) & 1 else f"vs{bit}_{tap} sel{bit}_{tap} 0 DC 0"
                      for bit in range(3)]
        else:
            lines += [f"vs{bit}_{tap} sel{bit}_{tap} 0 DC {vdd * ((tap >> bit) & 1)}" for bit in range(3)]
        if lock:
            lines += [f"xbias{tap} vdd 0 vdd 0 sel0_{tap} sel1_{tap} sel2_{tap} nb{tap} nbv{tap} vpre{tap} bias",
                      f"vvc{tap} vc{tap} 0 DC {lock[tap]:.6f}",
                      f"xv2i{tap} vdd 0 vc{tap} nbvg{tap} vn{tap} vp{tap} vco_v2i", f"vleak{tap} nbv{tap} nbvg{tap} 0"]
        else:
            lines += [f"xbias{tap} vdd 0 vdd vdd sel0_{tap} sel1_{tap} sel2_{tap} nb{tap} nbv{tap} vpre{tap} bias",
                      f"xv2i{tap} vdd 0 vpre{tap} nbv{tap} vn{tap} vp{tap} vco_v2i"]
    nodes = ["nbv", "ileak"] if lock else ["vpre", "nbv"]
    if swept:
        # At a supply off the corner's, a DC sweep of the supply from the corner's operating point (found
        # as in the plain case) to the scaled one, each step from the one before: at ss, -40 C and 5 %
        # up, the operating point on its own failed (gmin and source stepping; doc/notes/osc-09)
        step = (vdd - nominal) / SWEEP_STEPS
        lines += [".control", f"dc vdd {nominal:.6g} {vdd:.6g} {step:.6g}", "let last = length(v(vdd)) - 1",
                  "let supply = v(vdd)[last]", "print supply"]
        for tap in taps:
            lines += [f"let {node}{tap} = {'i(vleak' if node == 'ileak' else 'v(' + node}{tap})[last]" for node in nodes]
            lines.append("print " + " ".join(f"{node}{tap}" for node in nodes))
        lines += [".endc", ".end"]
        names = ["supply"] + [f"{node}{tap}" for tap in taps for node in nodes]
    else:
        lines += [".control", "op"] + ["print " + " ".join(
            f"i(vleak{tap})" if node == "ileak" else f"v({node}{tap})" for node in nodes) for tap in taps]
        lines += [".endc", ".end"]
        names = [f"i(vleak{tap})" if node == "ileak" else f"v({node}{tap})" for tap in taps for node in nodes]
    return "\n".join(lines) + "\n", names


def run_taps(corner, folder, temp, vdd, name, lock=None):
    """The values of bias_taps_deck's eight taps ({'v(vpre0)': [volts], ...}, a sweep's under the same
    names), and the log: one deck of eight cells; where its operating point fails, one deck a tap; where a
    tap's fails too, that tap's operating point at `vdd` from the .nodeset of a ramped start
    (spicerun.ramp_guess)."""
    def named(found):
        # a sweep's values ('nbv3', 'ileak3') under the operating point's names
        if vdd != corner.vdd and "supply" in found:
            if abs(found["supply"][0] - vdd) > 1e-6:
                raise measure.MeasureError(f"bias_taps: the sweep ended at {found['supply'][0]:.6g} V, not at {vdd:.6g} V")
            return {(f"i(v{key[1:]})" if key.startswith("ileak") else f"v({key})"): value
                    for key, value in found.items() if key != "supply"}
        return found

    text, names = bias_taps_deck(corner, range(8), vdd, temp, name, lock)
    try:
        found, log = spicerun.run_analysis(text, folder, name, values=names, fast=False)
        return named(found), check_log_temp(log, temp, name)
    except ngrun.RunError as error:
        # Hazard: with the 32x vco_v2i the eight cells' one operating point failed at ss -40 C (gmin and
        # source stepping and the transient start), where each cell's own converged (vco-11): a tap a deck
        print(f"# {name}: the eight taps' operating point failed ({str(error).splitlines()[0][:120]}); one deck a tap")
    found, logs = {}, []
    for tap in range(8):
        text, names = bias_taps_deck(corner, [tap], vdd, temp, f"{name}_tap{tap}", lock)
        try:
            one, log = spicerun.run_analysis(text, folder, f"{name}_tap{tap}", values=names, fast=False)
            one = named(one)
        except ngrun.RunError as error:
            if not spicerun.OP_FAILED.search(str(error)):
                raise
            # Hazard: with PRE low at -40 C (tt and ss, the supply 5 % down) a tap's own operating point failed
            # too, and Newton from a ramped start's nodeset as well (ss): from 25 C down a DC sweep of the
            # temperature, at the tap's supply, converges (bias-15); elsewhere the ramped start
            text, names = bias_taps_deck(corner, [tap], vdd, temp, f"{name}_tap{tap}", lock, direct=True)
            circuit, _ = text.split("\n.control\n", 1)
            if temp is not None and temp != CONTINUE_FROM:
                print(f"# {name}_tap{tap}: its operating point failed ({str(error).splitlines()[0][:120]}); again at "
                      f"{vdd:g} V by a sweep of the temperature from {CONTINUE_FROM:g} C", flush=True)
                one, log = spicerun.run_analysis(circuit + "\n" + continuation(names, temp), folder,
                                                 f"{name}_tap{tap}_by_temp", values=["points"] + [last_name(n) for n in names],
                                                 fast=False)
                if one.pop("points")[0] != continuation_points(temp):
                    raise measure.MeasureError(f"bias_taps: {name}_tap{tap}'s sweep of the temperature stopped short")
                one = {n: one[last_name(n)] for n in names}
            else:
                print(f"# {name}_tap{tap}: its operating point failed ({str(error).splitlines()[0][:120]}); again at "
                      f"{vdd:g} V from the nodeset of a ramped start", flush=True)
                one, log = spicerun.run_analysis(spicerun.with_nodeset(text, folder, f"{name}_tap{tap}"),
                                                 folder, f"{name}_tap{tap}_from_ramp", values=names, fast=False)
        found |= one
        logs.append(log)
    return found, check_log_temp("\n".join(logs), temp, name)


CONTINUE_FROM = 25.0     # C: where a sweep of the temperature to a failed operating point starts
CONTINUE_STEP = 5.0


def continuation_points(temp):
    return int(round(abs(temp - CONTINUE_FROM) / CONTINUE_STEP)) + 1


def last_name(name):
    """'v(nbv3)' -> 'last_nbv3': the name under which continuation prints its value."""
    return "last_" + name[2:-1]


def continuation(names, temp):
    """The control section of a DC sweep of the temperature from CONTINUE_FROM to `temp`, printing the
    number of points and the last point's values of `names` (under last_name)."""
    step = CONTINUE_STEP if temp > CONTINUE_FROM else -CONTINUE_STEP
    lines = [".control", f"dc temp {CONTINUE_FROM:g} {temp:g} {step:g}", "let last = length(v(vdd)) - 1",
             "let points = length(v(vdd))", "print points"]
    for n in names:
        lines += [f"let {last_name(n)} = {n}[last]", f"print {last_name(n)}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def check_log_temp(log, temp, name):
    if temp is not None:
        check_temp(log, temp, name)
    return log


def bias_taps(corner, folder, temp=None, scale=1.0, name="bias_taps", lock=False):
    """{'vpre': [8], 'nbv': float}: the bias's operating point at each tap (EN and PRE high), from one
    operating point of eight bias cells, one at each tap, each with VPRE and NBV driving a vco_v2i, as
    the bias drives the ring with it in the run; at `temp` if given, and at the supply `scale` times the
    corner's (the drift run's 5 % up and down: the bias's reference, ladder and NBV at that supply, by a
    DC sweep of the supply from the corner's, SWEEP_STEPS steps). blocks.bias_op puts the lpf (PRE
    high) between VPRE and the v2i: its VPRE agreed with this one's to 5 nV (tt 125 C, ss -40 C, ss
    125 C), and the osc bench's cells hold no lpf. One operating point of the eight, in ngspice's default
    order (gmin stepping first): 3-11 s at every corner and temperature of the sign-off, where
    blocks.bias_op (eight points, source stepping first and the default order where that fails) took
    155 s at tt -40 C and 191 s at ss -40 C, and this deck by source stepping first 205 s at ss -40 C
    (doc/notes/osc-07); where the eight's operating point fails, one deck a tap (vco-11). With `lock`,
    also 'nbv_lock' [8] and 'leak' [8]: NBV at each tap as it holds in lock, from a second operating point
    with PRE low (the bypass open: NBV through the filter resistor, with the bypass's off leakage and
    vco_v2i's gate current, bias-15) and VCTRL at that tap's VPRE, and the current into vco_v2i's NBV pin
    there (A, positive into the gates)."""
    if not (isinstance(scale, (int, float)) and 0.5 < scale < 1.5):
        raise ValueError(f"bias_taps: a supply scale near 1, not {scale!r}")
    vdd = float(f"{corner.vdd * scale:.6g}")
    found, _ = run_taps(corner, folder, temp, vdd, name)
    vpre = np.array([found[f"v(vpre{tap})"][0] for tap in range(8)])
    nbv = np.array([found[f"v(nbv{tap})"][0] for tap in range(8)])
    if not np.all(np.isfinite(vpre)) or np.any(np.diff(vpre) <= 0):
        raise measure.MeasureError(f"bias_taps: VPRE does not rise with the tap: {np.round(vpre, 4)}")
    if np.any(np.abs(vpre - tap_volts(vdd, np.arange(8))) > TAP_TOLERANCE * vdd):
        raise measure.MeasureError(f"bias_taps: VPRE {np.round(vpre, 4)} is not at the taps {np.round(tap_volts(vdd, np.arange(8)), 4)}")
    if not np.all(np.isfinite(nbv)) or np.ptp(nbv) > 1e-4 or not 0 < np.median(nbv) < vdd:
        raise measure.MeasureError(f"bias_taps: NBV is not one level at every tap: {nbv}")
    found_op = {"vpre": vpre, "nbv": float(np.median(nbv))}
    if lock:
        held, _ = run_taps(corner, folder, temp, vdd, f"{name}_lock", {tap: vpre[tap] for tap in range(8)})
        nbv_lock = np.array([held[f"v(nbv{tap})"][0] for tap in range(8)])
        leak = np.array([held[f"i(vleak{tap})"][0] for tap in range(8)])
        if not (np.all(np.isfinite(nbv_lock)) and np.all(np.isfinite(leak))) or np.any(np.abs(nbv_lock - found_op["nbv"]) > LOCK_NBV_SPAN):
            raise measure.MeasureError(f"bias_taps: NBV in lock {nbv_lock} is not within {LOCK_NBV_SPAN * 1e3:g} mV of "
                                       f"calibration's {found_op['nbv']:.5f} V")
        found_op.update(nbv_lock=nbv_lock, leak=leak)
    return found_op


def deck(corner, points, name="ring", ratios=((0.0, 12),), resets=(), gates=(), stop=None, saves=(), divider=True,
         step=STEP, first=FIRST_DWELL, scales=None, temp=None, sources=None):
    """A ring deck visiting `points` [(band, tap)] in turn, with the divider's ratio stepped as `ratios`
    [(time, N)], RSTB pulsed low for 1 ns at each ratio change and at each time in `resets`, and GATE
    high over each (start, stop) in `gates`. Without `divider`, CK drives DIV_CK_LOAD in its place.
    `first` is the first point's dwell; `scales` the supply of each point, as a share of the corner's;
    the dwells are sized to the corner (measuring);
    `temp` a temperature other than the corner's (`.temp` after the corner's header overrides its own).
    With `sources` ({supply scale: bias_taps' operating point at that supply}, one for each scale of
    `scales`) the bias cell is not in the deck: VCTRL steps through the taps' VPRE from a bench source
    behind VCTRL_R onto VCTRL_C, NBV sits at its level on NBV_C; where the supply steps, both step to
    the operating point at the new supply with it (its tanh, SUPPLY_EDGE, centred SUPPLY_DELAY in)."""
    vdd = corner.vdd
    scales = list(scales or [1.0] * len(points))
    bias = sources is None
    if not bias and divider:
        raise ValueError("a deck without the bias cell holds no divider")
    if not bias and (missing := sorted(set(scales) - set(sources))):
        raise ValueError(f"no operating point of the bias at the supply scale {missing}")
    stop = stop or windows(points, first, scales, corner, bias)[1]
    begins = changes(points, first, scales, corner, bias)
    band_steps = [(when, band) for when, (band, _) in zip(begins, points)]
    sel_steps = [(when, tap) for when, (_, tap) in zip(begins, points)]
    supply = [(0.0, scales[0])] + [(when, s) for when, s, before in zip(begins[1:], scales[1:], scales[:-1]) if s != before]
    ratio_steps = list(ratios)

    def pwl(name, steps, bit):
        return ngrun.driver(name, pin_wave(vdd, steps, bit, supply))

    lines = [f"* {name}: (band, tap) {list(points)} at {corner.name}" + (f", {temp:g} C" if temp is not None else ""),
             corner.includes("vco.spice")]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines.append(supply_wave(vdd, supply))
    if bias:
        lines += ngrun.driver("en", pin_wave(vdd, [(0.0, 1)], 0, supply, edge=0.3e-9)) + pwl("pre", [(0.0, 1)], 0)
        gate = [(0.0, 0)] + [step for start, end in gates for step in ((start, 1), (end, 0))]
        lines += pwl("gate", gate, 0)
        for bit in range(3):
            lines += pwl(f"sel{bit}", sel_steps, bit)
    else:
        # the bias by its operating point: both sources rise with the supply (VDD_UP), VCTRL steps to
        # each point's tap VCTRL_DELAY into the point
        up = f"0.5*(1+tanh((time-{VDD_UP:.3e})/0.1e-9))"
        levels = [float(sources[scale]["vpre"][tap]) for (_, tap), scale in zip(points, scales)]
        moved = [i > 0 and scales[i] != scales[i - 1] for i in range(len(points))]
        times = [when + (SUPPLY_DELAY if step else VCTRL_DELAY) for when, step in zip(begins, moved)]
        edges = [SUPPLY_EDGE if step else VCTRL_EDGE for step in moved]
        # NBV: one level at each supply (calibration's, PRE high), or as in lock (bias_taps' nbv_lock, PRE low)
        # the point's tap's, stepping with VCTRL
        nbv = [float(sources[scale]["nbv_lock"][tap]) if "nbv_lock" in sources[scale] else float(sources[scale]["nbv"])
               for (_, tap), scale in zip(points, scales)]
        lines += [f"bvc vc_s 0 V=({staircase(levels, times, edges)})*{up}",
                  f"rvc vc_s vctrl {VCTRL_R}", f"cvc vctrl 0 {VCTRL_C}",
                  f"bnbv nbv_s 0 V={nbv[0]:.6f}*{up}" if len(set(nbv)) == 1 else
                  f"bnbv nbv_s 0 V=({staircase(nbv, times, edges)})*{up}",
                  f"rnbv nbv_s nbv {NBV_R}", f"cnbv nbv 0 {NBV_C}"]
    for bit in range(5):
        lines += pwl(f"b{bit}", band_steps, bit)
    if bias:
        lines += ["xbias vdd 0 en pre sel0 sel1 sel2 nb nbv vctrl bias", "cnb nb 0 {5f*kc}"]
    lines += ["xvco vdd 0 vctrl nbv b0 b1 b2 b3 b4 ip in qp qn ck vco",
              "xdbl vdd 0 ip in qp qn dbl dbl",
              "xout vdd 0 dbl clkout outbuf",
              "cspine clkout 0 {cspine}"]
    if divider:
        for bit in range(3):
            lines += pwl(f"p{bit}", [(when, value - 8) for when, value in ratio_steps], bit)
        # RSTB: low at the start and for 1 ns after each change of ratio, so the divider restarts aligned.
        rstb = [(0.0, 0), (1.0e-9, 1)]
        for when in sorted([when for when, _ in ratio_steps[1:]] + list(resets)):
            rstb += [(when, 0), (when + 1e-9, 1)]
        lines += pwl("rstb", rstb, 0)
        lines += ["xdiv vdd 0 ck p0 p1 p2 rstb div div",
                  "xgcnt vdd 0 ck rstb gate " + " ".join(f"c{k}" for k in range(10)) + " gcnt",
                  "cdiv div 0 {0.5f*kc}", *(f"cc{k} c{k} 0 {{0.5f*kc}}" for k in range(10))]
    else:
        lines += [f"cck ck 0 {DIV_CK_LOAD}", "vdivlow div 0 0"]
    vectors = VECTORS + list(saves)
    lines += ngrun.tran_tail(stop, step, name, vectors)
    return "\n".join(lines) + "\n", stop


def check_temp(log, temp, what):
    """The run's log must say it ran at `temp` (ngspice: 'Doing analysis at TEMP = ...')."""
    found = [float(x) for x in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)]
    if not found or any(abs(x - temp) > 1e-6 for x in found):
        raise ngrun.RunError(f"{what}: ran at TEMP {found or 'not stated'}, not at {temp:g} C")


def run(corner, folder, points, name="ring", divider=True, scales=None, temp=None, bias=True, start=START_SOURCES,
        lock=False):
    """[(vctrl, f_ring, f_out)] for each (band, tap) point, measured in one run; `scales` and `temp` as
    in deck(). With `bias` the bias cell is in the run and the first point waits for its start-up at the
    run's temperature; without it, VCTRL and NBV are at the bias's operating point (bias_taps) and the
    first point waits `start` (START_SOURCES unless given); with `scales`, the bias's operating point is
    found at each supply, and with `lock` NBV is each tap's in lock, with PRE low (bias_taps' nbv_lock).
    Every window is sized to the corner (measuring, start)."""
    at = corner.temp if temp is None else temp
    scales = list(scales or [1.0] * len(points))
    if bias:
        sources, volts, steps = None, None, STEPS if at >= 0 else STEPS_COLD
        first = first_dwell(at, points[0][0], corner, points[0][1], scales[0])
    else:
        once = len(set(scales)) == 1 and scales[0] == 1.0
        sources = {scale: bias_taps(corner, folder, temp, scale, "bias_taps" if once else f"{name}_bias_taps_x{scale:g}",
                                    lock=lock)
                   for scale in sorted(set(scales))}
        volts, steps = {scale: op["vpre"] for scale, op in sources.items()}, STEPS_SOURCES if at >= 0 else STEPS_SOURCES_COLD
        first = start + measuring(points[0][0], corner, points[0][1], scales[0])
        for scale, op in sources.items():
            print(f"# {name}: the bias by its operating point at {corner.name}, {at:g} C, supply x{scale:g}: VPRE at "
                  "taps 0..7 " + " ".join(f"{v:.5f}" for v in op["vpre"]) + f" V, NBV {op['nbv']:.5f} V", flush=True)
            if "nbv_lock" in op:
                print(f"# {name}: NBV in lock (PRE low), taps 0..7: " + " ".join(f"{v:.5f}" for v in op["nbv_lock"]) +
                      " V; vco_v2i's gate current there " + " ".join(f"{i * 1e12:+.2f}" for i in op["leak"]) +
                      " pA into its NBV pin", flush=True)
    log, _ = ngrun.run_stepped(lambda step: deck(corner, points, name=name, divider=divider, step=step, first=first,
                                                 scales=scales, temp=temp, sources=sources)[0], steps, folder, name)
    check_temp(log, at, name)
    table = ngrun.read_table(folder / f"{name}.txt", VECTORS)
    return read(table, corner.vdd, points, first, scales, corner, volts)


def read(table, vdd, points, first=FIRST_DWELL, scales=None, corner=None, volts=None):
    """[(vctrl, f_ring, f_out)] of each point from a run's table, over the windows that `first`,
    `scales` and `corner` give (as the deck was built). `volts` ({supply scale: the bias's VPRE at each
    tap by its operating point at that supply}) says that the bias was not in the run (the schedule
    without it), and each VCTRL must then also be within SOURCE_TOLERANCE of its tap's at its supply."""
    t, hyst = table["time"], 0.1 * vdd
    scales = scales or [1.0] * len(points)
    ck = measure.crossings(t, table["ck"], vdd / 2, "rise", hyst)
    out = measure.crossings(t, table["clkout"], vdd / 2, "rise", hyst)
    found = []
    for (start, stop), (band, k), scale in zip(windows(points, first, scales, corner, volts is None)[0], points, scales):
        inside = lambda edges: edges[(edges >= start) & (edges <= stop)]
        ring_edges, out_edges = inside(ck), inside(out)
        if len(ring_edges) < 2 or len(out_edges) < 3:
            raise ngrun.RunError(f"band {band}, tap {k}: the ring or the doubler stopped "
                                 f"({len(ring_edges)} ring and {len(out_edges)} output edges in {(stop - start) * 1e9:.2f} ns)")
        f_ring = measure.frequency(ring_edges, len(ring_edges) - 1)
        # the doubler runs at twice the ring: its rising edges over the ring's whole periods
        doubled = np.sum((out_edges > ring_edges[0]) & (out_edges <= ring_edges[-1])) / (len(ring_edges) - 1)
        if abs(doubled - 2) > 0.01:
            raise ngrun.RunError(f"band {band}, tap {k}: {doubled:.3f} output edges a ring cycle, not 2: the doubler does not double")
        mask = (t >= start) & (t <= stop)
        held = table["vctrl"][mask]
        if abs(held[-1] - held[0]) > SETTLED:
            raise ngrun.RunError(f"band {band}, tap {k}: VCTRL moved {1e3 * (held[-1] - held[0]):.1f} mV while measured: not settled")
        vctrl = float(np.trapezoid(held, t[mask]) / (t[mask][-1] - t[mask][0]))
        if abs(vctrl - tap_volts(vdd * scale, k)) > TAP_TOLERANCE * vdd:
            raise ngrun.RunError(f"band {band}, tap {k}: VCTRL is {vctrl:.3f} V, not near its tap's {tap_volts(vdd * scale, k):.3f} V: "
                                 "the bias has not reached its tap")
        if volts is not None and abs(vctrl - volts[scale][k]) > SOURCE_TOLERANCE:
            raise ngrun.RunError(f"band {band}, tap {k}: VCTRL is {vctrl:.4f} V, not at the bias's {volts[scale][k]:.4f} V for its tap")
        found.append((vctrl, f_ring, measure.frequency(out_edges, len(out_edges) - 1)))
    return found


def search(corner, folder, target):
    """The fastest band whose ring is not faster than target at the search tap, MSB first (CK drives
    DIV_CK_LOAD, not the divider)."""
    band = 0
    for bit in (4, 3, 2, 1, 0):
        trial = band | 1 << bit
        (_, f, _), = run(corner, folder, [(trial, TAP)], name=f"search{trial}", divider=False)
        print(f"# search: band {trial} at tap {TAP}: {f / 1e9:.4f} GHz")
        if f <= target:
            band = trial
    return band


def tuning(corner, folder, band):
    """VCTRL and ring frequency of one band at taps 0..7 (CK drives DIV_CK_LOAD, not the divider)."""
    found = run(corner, folder, [(band, k) for k in range(8)], name=f"tune{band}", divider=False)
    return np.array([v for v, _, _ in found]), np.array([f for _, f, _ in found])


def solve(volts, freqs, target):
    """VCTRL at which the ring runs at target, by linear interpolation between taps, and the slope there."""
    volts, freqs = np.asarray(volts, dtype=float), np.asarray(freqs, dtype=float)
    if np.any(np.diff(freqs) <= 0) or np.any(np.diff(volts) <= 0):
        raise measure.MeasureError("the ring's frequency does not rise with VCTRL over the taps")
    if not freqs[0] <= target <= freqs[-1]:
        raise measure.MeasureError(f"{target / 1e9:.3f} GHz is outside this band's {freqs[0] / 1e9:.3f}..{freqs[-1] / 1e9:.3f} GHz")
    k = min(int(np.searchsorted(freqs, target)), len(freqs) - 1)
    k = max(k, 1)
    slope = (freqs[k] - freqs[k - 1]) / (volts[k] - volts[k - 1])
    return float(volts[k - 1] + (target - freqs[k - 1]) / slope), float(slope)
