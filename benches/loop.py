#!/usr/bin/env python3
"""Bench loop: the whole PLL on transistors at N = 12 (6 GHz out), at signoff's corner.

It measures this corner's ring itself (band search at tap 3, then the chosen band at every tap),
presets the band, the trim and VCTRL for 3.0 GHz, starts with the divided clock lagging REF by
about 250 ps, runs the closed loop for a fixed number of reference cycles, and prints:

  start_phase_ps  phase error at the PFD at the first reference edge after release
  lock_phase_ps   largest |phase error| at the PFD over the last 16 reference cycles
  count_err       reference cycles of those 16 whose output does not hold 2N cycles
  power_mw        supply power of the PLL over those 16 cycles

The phase error is DIV's falling edge minus REF's falling edge at the PFD's pins (positive: DIV lags).
`--behavioural vco,div,...` swaps blocks for their B-source views (spice/behavioural.spice), which is
how the loop was first closed; the bench that signoff runs takes no option and is all transistors.
"""

import argparse
import sys
import time

import numpy as np

import measure
import ngrun
import ring

N = 12
F_REF = 250e6
T_REF = 1 / F_REF
START_LAG = 250e-12     # designed start error; the row asks for 150 ps or more
CYCLES = 40             # reference cycles run after release
JUDGED = 16             # the last cycles judged
T_RSTB = 20e-9          # divider released here, after the bias (~15 ns from EN at -40 C) and the ring have started
BLOCKS = ("vco", "div", "pfd", "cp", "dbl", "outbuf", "bias")
STEPS = [3e-12, 2e-12]  # largest time step (55 a cycle of the 6 GHz output), and the finer one for a stalled run
ICP_TARGET = 40e-6      # pump current of the plan at Kvco/N = 125 MHz/V
KVCO_N_PLAN = 125e6


def pins(vdd, **levels):
    """Bench drivers for the PLL's logic pins (ngrun.driver: 500 ohm and 1 fF).

    A level is 0/1 for a static pin, or a list of (time, 0/1) steps with 30 ps edges.
    """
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


def top_text(swaps, vco_params):
    """spice/kilnpll.spice with the swapped blocks' instances renamed to their behavioural views."""
    text = (ngrun.ROOT / "spice" / "kilnpll.spice").read_text()
    out = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in swaps:
            line = line + "_beh" + (f" {vco_params}" if words[-1] == "vco" else "")
        out.append(line)
    return "\n".join(out)


def deck(corner, swaps, band, trim, vctrl, ref_delay, t_release, t_stop, vco_params="", step=3e-12):
    vdd = corner.vdd
    bits = {f"B{k}": (band >> k) & 1 for k in range(5)} | {f"T{k}": (trim >> k) & 1 for k in range(5)}
    p = N - 8
    bits |= {"P0": p & 1, "P1": (p >> 1) & 1, "P2": (p >> 2) & 1}
    levels = dict(EN=[(0, 0), (ring.EN_AT, 1)], PFDEN=[(0, 0), (t_release, 1)], RSTB=[(0, 0), (T_RSTB, 1)],
                  PRE=0, GEAR=0, BOOST=0, GATE=0, SEL0=0, SEL1=0, SEL2=0, **bits)
    ports = "VDD VSS REF CLKOUT DIV EN PFDEN PRE GEAR BOOST SEL0 SEL1 SEL2 B0 B1 B2 B3 B4 T0 T1 T2 T3 T4 P0 P1 P2 RSTB GATE " \
            + " ".join(f"C{k}" for k in range(10)) + " LOCKWIN"
    nodes = " ".join("vdd" if p == "VDD" else "0" if p == "VSS" else p.lower() for p in ports.split())
    lines = [f"* loop bench at {corner.name}: N = {N}, band {band}, trim {trim}, VCTRL preset {vctrl:.4f} V",
             corner.includes(*(["vco.spice"] if "vco" not in swaps else [])),
             f'.include "{ngrun.ROOT / "spice" / "behavioural.spice"}"' if swaps else "",
             top_text(swaps, vco_params),
             # The supply is up from the start, and the run has no operating point (uic: at -40 C it
             # does not converge): every node starts at 0 V but VCTRL and the filter's R-C1 node, which
             # .ic presets. A supply ramped from 0 would pull the preset down through the junctions.
             f"vdd vdd 0 {vdd}",
             f"xdut {nodes} kilnpll",
             # REF: 250 MHz square wave, 20 ps edges, through 200 ohm; it falls at ref_delay + k*T_REF.
             f"vref ref_s 0 PULSE({vdd} 0 {ref_delay:.6e} 20p 20p {T_REF / 2 - 20e-12:.6e} {T_REF:.6e})",
             "rref ref_s ref 200",
             *pins(vdd, **levels),
             "cspine clkout 0 {cspine}",
             # DIV, LOCKWIN and the counter's bits go to the logic: one gate input each.
             "cdiv div 0 {0.5f*kc}", "clockwin lockwin 0 {0.5f*kc}",
             *(f"cc{k} c{k} 0 {{0.5f*kc}}" for k in range(10)),
             f".ic v(xdut.vctrl)={vctrl:.5f} v(xdut.xlpf.x)={vctrl:.5f}",
             f".tran 1p {t_stop:.6e} 0 {step:.3g} uic",
             ".control",
             "set numdgt=12",
             "save v(ref) v(div) v(clkout) v(xdut.vctrl) i(vdd)",
             "run", "rusage all",
             "set wr_singlescale", "set wr_vecnames",
             "wrdata loop.txt v(ref) v(div) v(clkout) v(xdut.vctrl) i(vdd)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trim_for(kvco):
    """Trim code for the plan's loop gain: Icp * Kvco/N held at 40 uA * 125 MHz/V."""
    units = ICP_TARGET * KVCO_N_PLAN / (kvco / N) / 1.5e-6
    return int(min(31, max(0, round(units - 16))))


def preset(corner, swaps, folder):
    """Band, trim and VCTRL for 3.0 GHz at this corner, from the corner's own ring."""
    target = N * F_REF
    if "vco" in swaps:
        f0, kv, v0 = target * 1.002, 1.5e9, 0.35          # behavioural ring, 0.2 % off at v0
        return 0, trim_for(kv), v0 + (target - f0) / kv, f"f0={f0:.6e} kv={kv:.6e} v0={v0}"
    band = ring.search(corner, folder, target)
    volts, freqs = ring.tuning(corner, folder, band)
    if freqs[-1] < target and band < 31:
        print(f"# band {band} tops out at {freqs[-1] / 1e9:.4f} GHz at tap 7: one band up")
        band += 1
        volts, freqs = ring.tuning(corner, folder, band)
    vctrl, kvco = ring.solve(volts, freqs, target)
    print(f"# ring at {corner.name}: band {band}, taps {', '.join(f'{v:.3f} V {f / 1e9:.4f} GHz' for v, f in zip(volts, freqs))}")
    print(f"# VCTRL for {target / 1e9:.3f} GHz: {vctrl:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V")
    return band, trim_for(kvco), vctrl, ""


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--behavioural", default="", help="blocks to run as B-source views: " + ",".join(BLOCKS))
    args = parser.parse_args()
    swaps = [name for name in args.behavioural.split(",") if name]
    if bad := [name for name in swaps if name not in BLOCKS]:
        sys.exit(f"loop: no behavioural view of {bad}")
    corner = ngrun.Corner()
    folder = corner.folder
    began = time.monotonic()
    band, trim, vctrl, vco_params = preset(corner, swaps, folder)
    print(f"# preset: band {band}, trim {trim}, VCTRL {vctrl:.4f} V, behavioural: {','.join(swaps) or 'none'}")

    # First run: the loop open (PFDEN low) to find where DIV falls after the divider is released.
    probe_stop = T_RSTB + 1.5 * T_REF
    ngrun.run_stepped(lambda step: deck(corner, swaps, band, trim, vctrl, 1e-9, probe_stop + 1e-9, probe_stop, vco_params, step),
                      STEPS, folder, "loop_open")
    table = ngrun.read_table(folder / "loop.txt", ["ref", "div", "clkout", "vctrl", "idd"])
    falls = measure.crossings(table["time"], table["div"], corner.vdd / 2, "fall", 0.05 * corner.vdd)
    falls = falls[falls > T_RSTB + 1e-9]
    if len(falls) == 0:
        raise ngrun.RunError("the divider gave no falling edge after its release: the ring or divider did not start")
    ck = measure.crossings(table["time"], table["clkout"], corner.vdd / 2, "rise", 0.05 * corner.vdd)
    ck = ck[ck > T_RSTB]
    print(f"# open loop after the preset: output {measure.frequency(ck, len(ck) - 1) / 1e9:.5f} GHz "
          f"(target {2 * N * F_REF / 1e9:.3f}), first DIV fall at {falls[0] * 1e9:.4f} ns")
    first_div = falls[0] + 2 * T_REF
    ref_fall = first_div - START_LAG                     # the first judged REF edge
    ref_delay = ref_fall - 10e-12 - T_REF * np.floor((ref_fall - 10e-12 - 0.5e-9) / T_REF)
    t_release = ref_fall - 1e-9
    t_stop = ref_fall + (CYCLES - 1) * T_REF + 1e-9

    ngrun.run_stepped(lambda step: deck(corner, swaps, band, trim, vctrl, ref_delay, t_release, t_stop, vco_params, step),
                      STEPS, folder, "loop")
    table = ngrun.read_table(folder / "loop.txt", ["ref", "div", "clkout", "vctrl", "idd"])
    t, hyst = table["time"], 0.05 * corner.vdd
    refs = measure.crossings(t, table["ref"], corner.vdd / 2, "fall", hyst)
    refs = refs[refs > t_release]
    if len(refs) < CYCLES:
        raise ngrun.RunError(f"{len(refs)} reference edges after release, {CYCLES} wanted")
    divs = measure.crossings(t, table["div"], corner.vdd / 2, "fall", hyst)
    errors = measure.phase_errors(refs[:CYCLES], divs, T_REF)
    judged = refs[CYCLES - JUDGED - 1:CYCLES]
    outs = measure.crossings(t, table["clkout"], corner.vdd / 2, "rise", hyst)
    count = measure.count_errors(judged, outs, 2 * N)
    power = measure.mean_power(t, -table["idd"], corner.vdd, judged[0], judged[-1])
    for k, (r, e) in enumerate(zip(refs[:CYCLES], errors)):
        v = np.interp(r, t, table["vctrl"])
        print(f"# cycle {k:2d}: REF {r * 1e9:9.4f} ns, phase error {e * 1e12:8.2f} ps, VCTRL {v:.4f} V")
    print(f"# wall time {time.monotonic() - began:.0f} s")
    ngrun.print_figure("start_phase_ps", errors[0] * 1e12)
    ngrun.print_figure("lock_phase_ps", float(np.max(np.abs(errors[-JUDGED:]))) * 1e12)
    ngrun.print_figure("count_err", count)
    ngrun.print_figure("power_mw", power * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (ngrun.RunError, measure.MeasureError) as error:
        sys.exit(f"loop: {error}")
