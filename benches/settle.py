# --------------------------------------------------------------------------------------------------
# benches/settle.py: the loop bench's settling run
# --------------------------------------------------------------------------------------------------

import re
import subprocess

import numpy as np

import measure
import ngrun

F_REF = 250e6
T_REF = 1 / F_REF
EN_AT = 1.2e-9
FIRST_REF = 2e-9            # REF's first falling edge
PRESET_CYCLES = 24          # bias start (<= 20 ns at -40 C) and the preset from 0 V (<= 20 cycles)
START_LAG = 250e-12         # DIV behind REF at the first edge after release (the row asks >= 150 ps)
GEAR_CYCLES = 256           # BOOST and GEAR at most this long
SETTLED_PS = 20e-12         # the lock monitor's threshold (lock_phase_ps is judged at 30 ps)
JUDGED = 16                 # lock_phase_ps: the last 16 cycles
SETTLED_EDGES = JUDGED      # stop once under it at this many REF rising edges in a row: the judged cycles
                            # are then all in (24 ran 8 cycles more, about 3 % of the run, loop-10)
MONITOR_TAU = 8e-9          # the monitor's averaging time constant (each of its two poles)
MAX_CYCLES = 400            # or after this many reference cycles from the release
# Then the run goes on until the error has stopped moving: the last JUDGED errors within STILL_PS of each
# other (checked in the deck every CHECK_CYCLES cycles with ngspice's meas, and again by judge from the
# table). Hazard: under the monitor's 20 ps alone the run stopped on the filter's R*C1 tail, still moving.
STILL_PS = 2e-12
CHECK_CYCLES = 4
# Largest time step: no ring edges here; REF's edges (breakpoints) and DIV's (div_ph's step guard GD, which
# cuts the step ahead of each DIV edge) bring it down. In quiet time the limit sets the step: at 20 ps it
# was about 180 of the 360 steps a reference cycle (tt, loop-11). Without the guard the run stalled at
# 40 ps and above at a DIV edge (loop-06, loop-11), and at ff -40 C at 20 ps too (loop-10).
STEP = 40e-12
STEPS = [STEP, STEP / 2, STEP / 4, STEP / 8]  # and the reruns of a run that stalls
# Below 0 C the run starts at 10 ps: at ff -40 C it stalled at 20 ps in every run without the guard (3 of 3,
# loop-10), and with it at 40 ps and again at 20 ps (152 ns, loop-11); with the guard 50 ps ahead at 20 ps
# it stalled at 256 ns (loop-12)
STEPS_COLD = [STEP / 4, STEP / 8]
COLD = 0.0                  # C
VCTRL_LOAD = "{31f*kc}"     # vco_v2i's gates on VCTRL (N2, N3: 128 fins at l=160n, 32 at l=320n): 31.4 fF by AC at tt
NBV_LOAD = "{125f*kc}"      # vco_v2i's NBV mirror gates (N1, N7: 2816 fins at l=80n): 124.6 fF by AC at tt
VECTORS = ["ref", "div", "vctrl", "xlpf.x", "lockwin", "boost", "gcount", "lcount"]
# The pump's slow nodes (its replica amplifier's capacitors: settles 42 ns after the bias at tt,
# 59 ns at ss, cp-01-measured.md), handed with C1 and C2 to the transistor run as its start in lock
CP_NODES = ["xcp.ng", "xcp.pb", "xcp.vrep"]
# The bias's slow nodes, handed over likewise: NBV on its filter capacitor (RF*CF = 0.8 ms once the
# start window has closed) and the start window's own capacitor (END, RD*CD; the window closes 44-99 ns
# after EN, bias-12). Started from 0 V, NBV charged through the window for 30-40 ns and stepped when
# the window closed in the middle of the ten judged cycles (68 ns at tt): the ring moved under the
# loop by 0.1-0.2 % (doc/notes/loop-09). In lock the window is long closed and NBV sits still.
BIAS_NODES = ["nbv", "xbias.end"]
SLOW_NODES = CP_NODES + BIAS_NODES


def release_time():
    """PRE low, PFDEN high: 1 ns before the first REF edge that the loop sees."""
    return FIRST_REF + PRESET_CYCLES * T_REF - 1e-9


def rstb_time(n, f_tap, lag=START_LAG):
    """When to release the divider so that its first fall after the release lags REF by `lag`: DIV
    falls N/4 ring cycles after RSTB (div_ph), the ring at the lock tap's frequency."""
    return FIRST_REF + PRESET_CYCLES * T_REF + lag - 0.25 * n / f_tap


def bits(name, value, width):
    return {f"{name}{k}": (value >> k) & 1 for k in range(width)}


def pins(vdd, levels):
    """Logic pins from the bench: 0/1 levels, or [(time, 0/1), ...] steps with 30 ps edges, each
    through ngrun.driver's 500 ohm and 1 fF."""
    lines = []
    for name, level in levels.items():
        if isinstance(level, (int, bool)):
            wave = f"DC {vdd * int(level)}"
        else:
            points, now = ["0", f"{vdd * level[0][1]}"], level[0][1]
            for when, value in level[1:]:
                points += [f"{when:.6e}", f"{vdd * now}", f"{when + 30e-12:.6e}", f"{vdd * value}"]
                now = value
            wave = "PWL(" + " ".join(points) + ")"
        lines += ngrun.driver(name.lower(), wave)
    return lines


def deck(corner, volts, freqs, n, tap, trim, step=STEP):
    """The settling run's deck at this corner: taps (volts, freqs) of the chosen band, ratio n, lock
    tap `tap`, trim code `trim`."""
    vdd, target = corner.vdd, n * F_REF
    t_rel, t_rstb = release_time(), rstb_time(n, freqs[tap])
    t_stop = FIRST_REF + (PRESET_CYCLES + MAX_CYCLES) * T_REF
    taps = " ".join(f"v{k}={v:.6f}" for k, v in enumerate(volts)) + " " + " ".join(f"f{k}={f:.6e}" for k, f in enumerate(freqs))
    levels = dict(EN=[(0, 0), (EN_AT, 1)], PRE=[(0, 0), (EN_AT, 1), (t_rel, 0)], PFDEN=[(0, 0), (t_rel, 1)],
                  RSTB=[(0, 0), (t_rstb - 15e-12, 1)], GWIN=[(0, 0), (t_rel, 1), (t_rel + GEAR_CYCLES * T_REF, 0)],
                  MWIN=[(0, 0), (t_rel + 2 * MONITOR_TAU, 1)],
                  **bits("SEL", tap, 3), **bits("T", trim, 5))
    lines = [f"* loop settling run at {corner.name}: N = {n}, lock tap {tap} ({freqs[tap] / 1e9:.5f} GHz against "
             f"{target / 1e9:.3f}), trim {trim}; pfd, cp, lpf, bias on transistors, ring and divider vco_ph/div_ph",
             corner.includes(), f'.include "{ngrun.ROOT / "spice" / "behavioural.spice"}"',
             # supply up from the start with no operating point (uic): every node starts at 0 V, the
             # presets come from the bias through PRE as in the chip
             f"vdd vdd 0 {vdd}",
             # REF: 250 MHz, 20 ps edges, through 200 ohm; falls at FIRST_REF + k*T_REF
             f"vref ref_s 0 PULSE({vdd} 0 {FIRST_REF - 10e-12:.6e} 20p 20p {T_REF / 2 - 20e-12:.6e} {T_REF:.6e})",
             "rref ref_s ref 200", "cref ref 0 1f",
             *pins(vdd, levels),
             "xbias vdd 0 en pre sel0 sel1 sel2 nb nbv vpre bias",
             "xpfd vdd 0 ref div pfden up upb dn dnb lockwin pfd",
             "xcp vdd 0 up upb dn dnb nb t0 t1 t2 t3 t4 boost vctrl cp",
             "xlpf vdd 0 vctrl vpre pre gear lpf",
             f"xvco vdd 0 vctrl ph vco_ph {taps} fnom={target:.6e}",
             f"xdiv vdd 0 ph rstb div div_ph n={n} fnom={target:.6e} trst={t_rstb:.6e}",
             # BOOST and GEAR: one sequencer output drives both pins (each 500 ohm inside gear_beh)
             "xgear vdd 0 ref lockwin gwin gearq gcount gear_beh",
             "rboost gearq boost 1", "rgear gearq gear 1",
             f"cvctrl vctrl 0 {VCTRL_LOAD}", f"cnbv nbv 0 {NBV_LOAD}",
             # the bench's lock monitor at the PFD's pins (not part of the chip); its count stops the run
             f"xmon vdd 0 ref div mwin lcount lockmon thr={2 * SETTLED_PS / T_REF:.6f} tau={MONITOR_TAU:.3e}",
             # DIV: the divider's output node (its output inverter's drain and wire); LOCKWIN: one logic input
             "cdiv div 0 {0.5f*kc}", "clockwin lockwin 0 {0.5f*kc}",
             # A tighter truncation-error control: with the defaults, trap at a 20 ps step limit stalls
             # ("timestep too small", node ref) at the first DIV edge from div_ph, whose edges set no
             # breakpoint (doc/notes/loop-06-settling-run.md); with chgtol 1e-15 or trtol 3 it stalled
             # at 20 ps as well (loop-11)
             ".options chgtol=1e-16 trtol=1",
             f".tran 1p {t_stop:.6e} 0 {step:.3g} uic",
             ".control", "set numdgt=12",
             "save " + " ".join(f"v({v})" for v in VECTORS + SLOW_NODES),
             f"stop when v(lcount) > {SETTLED_EDGES - 0.5}",
             "run", *still_loop(vdd, t_stop), "rusage all",
             "set wr_singlescale", "set wr_vecnames",
             "wrdata settle.txt " + " ".join(f"v({v})" for v in VECTORS + SLOW_NODES),
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def still_loop(vdd, t_stop):
    """Control lines: from the monitor's stop, CHECK_CYCLES cycles at a time until the last JUDGED errors
    (DIV's fall less REF's at the pins, meas at VDD/2) lie within STILL_PS of each other, or t_stop."""
    half, last = vdd / 2, t_stop - 2 * T_REF
    return ["let tnow = time[length(time) - 1]",
            f"while tnow < {last:.6e}",
            f"  let kend = floor((tnow - {FIRST_REF + 0.2e-9:.6e}) / {T_REF:.6e}) - 1",   # judge's edges: the last REF fall dropped
            f"  let err = vector({JUDGED})", "  let k = 0",
            f"  while k < {JUDGED}",
            f"    let tf = {FIRST_REF:.6e} + (kend - k) * {T_REF:.6e} - {T_REF / 4:.6e}",
            f"    meas tran still_r when v(ref)={half:.6f} fall=1 from=$&tf",
            f"    let tf = {FIRST_REF:.6e} + (kend - k) * {T_REF:.6e} - {T_REF / 2:.6e}",
            f"    meas tran still_d when v(div)={half:.6f} fall=1 from=$&tf",
            "    let err[k] = still_d - still_r", "    let k = k + 1", "  end",
            "  let spread = vecmax(err) - vecmin(err)",
            "  echo still check at $&tnow s: spread $&spread s",
            f"  if spread < {STILL_PS:.3e}", "    break", "  end",
            f"  let tnext = tnow + {CHECK_CYCLES * T_REF:.6e}",
            "  delete all", "  stop when time > $&tnext", "  resume",
            "  let tnow = time[length(time) - 1]", "end"]


def still_spread(errors):
    """Largest less smallest of the judged errors (s); MeasureError on too few or a non-finite one."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < JUDGED or not np.all(np.isfinite(errors)):
        raise measure.MeasureError(f"{len(errors)} judged errors, {JUDGED} finite ones wanted")
    return float(np.max(errors) - np.min(errors))


def nearest_errors(refs, divs):
    """For each reference edge, the nearest divided edge minus it (no check: for the printed trace)."""
    divs = np.asarray(divs, dtype=float)
    if len(divs) == 0:
        raise measure.MeasureError("no divided edges")
    return np.array([divs[np.argmin(np.abs(divs - r))] - r for r in refs])


def judge(table, vdd, judged=JUDGED):
    """Figures of a settling run's table: start phase (first REF edge after release), lock phase (the
    largest |error| over the last `judged` REF edges), and the settled C1 and C2 voltages (means over
    those cycles). Raises MeasureError if the run is too short or the divided clock is not there."""
    t, hyst = table["time"], 0.05 * vdd
    t_rel = release_time()
    refs = measure.crossings(t, table["ref"], vdd / 2, "fall", hyst)
    refs = refs[refs > t_rel]
    divs = measure.crossings(t, table["div"], vdd / 2, "fall", hyst)
    if len(refs) < judged + 2:
        raise measure.MeasureError(f"{len(refs)} reference edges after release: the run ended before {judged + 2}")
    # the last REF edge may have its DIV edge after the run's end: judge those before it
    last = refs[-judged - 1:-1]
    start = measure.phase_errors(refs[:1], divs, T_REF)[0]
    locked = measure.phase_errors(last, divs, T_REF)
    window = (t >= last[0]) & (t <= last[-1])
    return dict(start_phase=float(start), lock_phase=float(np.max(np.abs(locked))), judged_errors=locked,
                spread=still_spread(locked),
                v_c1=float(np.mean(table["xlpf.x"][window])), v_c2=float(np.mean(table["vctrl"][window])),
                slow_nodes={node: float(np.mean(table[node][window])) for node in SLOW_NODES if node in table},
                refs=refs[:-1], errors=nearest_errors(refs[:-1], divs))


STOPPED = re.compile(r"(?m)^.*condition met: stop\s+when v\(lcount\).*\n(doAnalyses: pause requested\s*\n)?(run simulation interrupted\s*\n)?")
# the still loop's own stops, each followed by its resume
STILL_STOPS = re.compile(r"(?m)^\s*\d+\s*:\s*condition met: stop\s+when time > [0-9.eE+-]+\s*\n(doAnalyses: pause requested\s*\n)?"
                         r"(\s*\n)?((run )?simulation interrupted\s*\n)?")


def check_log(text, what):
    """ngrun.check_log, with the deck's own stop taken as the run's end: no other failure line may be
    there, and such a run prints no closing "No. of Data Rows" (the table written after the stop is
    read, and checked, by the caller)."""
    if not STOPPED.search(text):
        ngrun.check_log(text, what)
        return
    cleaned = STILL_STOPS.sub("", STOPPED.sub("", text, count=1))
    if bad := ngrun.FATAL.search(cleaned):
        line = cleaned[cleaned.rfind("\n", 0, bad.start()) + 1:cleaned.find("\n", bad.end())].strip()
        raise ngrun.RunError(f"{what}: {line}")
    if not re.search(r"(?m)^Operating point simulation skipped by 'uic',", cleaned):
        raise ngrun.RunError(f"{what}: no transient analysis started")


def run_deck(text, folder, name):
    """ngrun.run, but a run that the deck's own `stop when` ended is a run to its end: ngspice reports
    that stop as "doAnalyses: pause requested", which ngrun.check_log rightly takes for a failure in
    any other run. Every other sign of failure still fails."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace", check=False)
    log = folder / f"{name}.log"
    log.write_text(done.stdout)
    check_log(done.stdout, f"{name} (log {log})")
    if done.returncode != 0:
        raise ngrun.RunError(f"{name}: ngspice exit code {done.returncode} (log {log})")
    return done.stdout


def run_stepped(make_deck, steps, folder, name):
    """ngrun.run_stepped with run_deck: each step limit in turn while a run stalls."""
    for k, step in enumerate(steps):
        try:
            return run_deck(make_deck(step), folder, name), step
        except ngrun.RunError as error:
            if "timestep too small" not in str(error).lower() or k == len(steps) - 1:
                raise
            print(f"# {name}: stalled at a {step * 1e12:g} ps step limit; run again at {steps[k + 1] * 1e12:g} ps", flush=True)
    raise ngrun.RunError(f"{name}: no time step given")


def steps(corner):
    """The step limits of the settling run at this corner, the first first: STEPS_COLD below COLD."""
    return STEPS_COLD if corner.temp < COLD else STEPS


def run(corner, folder, volts, freqs, n, tap, trim):
    _, step = run_stepped(lambda step: deck(corner, volts, freqs, n, tap, trim, step), steps(corner), folder, "settle")
    print(f"# settling run: largest time step {step * 1e12:g} ps", flush=True)
    table = ngrun.read_table(folder / "settle.txt", VECTORS + SLOW_NODES)
    return table, judge(table, corner.vdd)
