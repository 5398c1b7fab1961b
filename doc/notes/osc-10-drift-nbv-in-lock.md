# osc: the drift run holds NBV as in lock, from an operating point with PRE low (review G5)

Case: the drift run held NBV at the bias's operating point with PRE high (calibration: NBV's filter
bypassed) less RF times vco_v2i's gate current (vco-11). In lock PRE is low; the bypass's own off leakage
was left out (bias-13), and RF was read from the netlist apart from the cell.

Fix (benches/ring.py, benches/osc.py; commits aee6261, 20779b3, b21f934):
- `ring.bias_taps(..., lock=True)`: after the calibration operating point (eight bias cells, PRE high,
  VPRE driving each vco_v2i), a second one of eight cells with PRE low, each vco_v2i's VCTRL from a source
  at its tap's VPRE, the current into vco_v2i's NBV pin sensed; 'nbv_lock' is that NBV (the bypass's
  leakage, the gates' current and NVD's own shift all in it). It fails where NBV in lock is not a number
  or lies over 20 mV from calibration's. `ring.lock_nbv` and `filter_ohm` go.
- Where a tap's own operating point fails (PRE low at -40 C: tt 125 C's and ss 125 C's drift runs, the
  supply 5 % down), that tap is solved at its supply by a DC sweep of the temperature from 25 C, and at
  other temperatures from the nodeset of a ramped start (spicerun.ramp_guess, shared with pfdcp). Newton
  from a ramped start's nodeset failed at ss -40 C with PRE low: the ramp's 100-600 ns leave NBV at NVD
  with its filter bypassed through the start window.
- tests/test_osc.py: the lock deck (PRE low, VCTRL sources, the sense), refusals (NaN, over 20 mV, a tap
  missing), the sweep's end, both fallbacks, a sweep of the temperature that stops short, a garbled
  print that takes no fallback.

Runs (`signoff sim signoff/kilnpll.toml osc --corner C --at temp=T --at cw=1.5e-16 --at cspine=5e-14
-j 1`, commit cf4198f's cells: bias-15's bypass, vco_v2i with crossings-02's rvt input; the benches of
20779b3 for tt 125 C, b21f934 for the rest). NBV in lock less calibration's over taps 0..7 (the smallest and largest), printed by each run:

| run | drift_margin_pct (least at) | NBV in lock less calibration's (x1.05; x0.95) | cpu_min |
|---|---|---|---|
| tt -40 C (drift at 125 C) | 5.658 (N = 9, x1.05) | -0.15 to +4.74; -0.19 to +1.66 mV | 6.78 |
| tt 125 C (drift at -40 C) | 19.62 (N = 12, x1.05); taps 1 (x0.95) and 6 (x1.05) from a ramped start's nodeset (20779b3) | -0.13 to -0.86; -0.68 to -1.07 mV | 7.73 |
| ss 125 C (drift at -40 C) | 11.13 (N = 10, x1.05); taps 3-7 (x0.95) by the temperature sweep (b21f934) | -0.72 to -1.26; -1.08 to -1.38 mV | 10.23 |
| ff -40 C (drift at 125 C) | 9.272 (N = 8, x1.05) | +0.91 to +6.42; +0.22 to +3.12 mV | 10.81 |

Every osc row is met in these four runs: tt -40 C fout 2.031 / 13.24 GHz, overlap 947 %, Kvco/f 2.49 /V,
search 54.9 %, div_err 0, gain_count_err 0; tt 125 C 2.099 / 11.02, 660 %, 1.74, 26.0 %, 0, 0; ss 125 C
1.491 / 8.226, 397 %, 1.45, 18.4 %, 0, 0; ff -40 C 2.891 / 17.69, 1563 %, 2.79, 66.7 %, 0, 1. The
README's drift figures before (ss 125 C 11.18 %, ff -40 C 6.211 %) were on the PRE-high NBV and the
converter without the rvt input. The first tt 125 C and ss 125 C runs (the benches of aee6261, no
fallback past one deck a tap) stopped at those taps' operating points (3.9 and 4.2 CPU minutes spent).

Not run: ss -40 C and ff 125 C (the CI's other plain osc points), and the doubled-wire points.
