# pfdcp: no figure at the ss-cold crossing; the pump decks' operating points (review G4)

Case: `signoff sim signoff/kilnpll.toml pfdcp --corner ss --at temp=-40 --at vdd=0.665 --at kr=0.8
--at kc=0.8 --at cw=1.5e-16 --at cspine=5e-14 -j 1` (run pfdcp-ss-cold-base, commit 2e86c88) stopped in
the static-phase decks: "Transient op failed, timestep too small" at taps 1, 2, 5 and 6 (spe_a, spe_b),
by source stepping and again by ngspice's default order; run_stepped took each failure for a stall and
ran the deck again at 2.5 ps first, four runs in all. The ring runs, the bias's operating point and the
pump currents ran (band 24, lock VCTRL 0.3291 V, Kvco 2.956 GHz/V, T = 24).

Cause: with the supply up and every pin set, neither Newton, gmin stepping nor source stepping finds the
operating point of bias + pfd + cp + lpf + vco_v2i at ss -40 C at these taps (pfd-05 met it too: the
pfd alone and the cp alone converge). ngspice's transient operating point (optran) with every source
ramped from 0 V over 20 ns does converge there (3-4 CPU s), and Newton started from its node voltages
(.nodeset) converges at once to the operating point itself: VCTRL 0.237499 V for a 0.2375 V preset
(scratch decks, tap 1; the optran state alone read 0.2342 V, not settled).

Fix (benches/pfdcp.py, commit 4d3b384):
- A deck whose operating point fails (ngspice's "op failed"; not a stall, so not rerun at a finer step:
  run_deck) runs each of its transients alone from a .nodeset: ramp_guess (spicerun's since 20779b3,
  shared with the osc bench's lock operating points, osc-10) runs the deck's circuit with
  `optran 0 0 0 50p 100n 20n` (then 10p, 40n, 10n where that stalls), `op` and `wrnodev`, and
  nodeset_lines turns its node voltages into .nodeset lines. Where that start fails too the bench fails.
  The spur deck the same way. Decks whose operating point converges run as before.
- tests/test_pfdcp.py: nodeset_lines on a known file and garbled ones; run_deck does not rerun a failed
  operating point, reruns a stall, passes other failures on; the fallback order and a fallback that fails;
  ramp_guess in ngspice on a divider and a diode-connected level-1 device (known 0.525 V and 0.5 V).

Runs (`signoff sim`, one thread a ngspice run):

| run | static_phase_err_ps | ref_spur_dbc | cpu_min |
|---|---|---|---|
| ss-cold crossing, before (2e86c88) | no figure | no figure | (stopped) |
| ss-cold crossing (4d3b384 on ead0f52's cells): every static deck and the spur from the ramped start | 1.828 (tap 1) | -81.29 | 2.36 |
| tt (4d3b384), plain / doubled wires | 3.3888 / 2.98992 | -79.2109 / -77.8101 | 1.05 / 0.91 |
| tt, doc/margins.md (6e9616e) | 3.389 / 2.99 | -79.2 / -77.81 | |

At ss-cold the zeros lie +0.77 to +1.83 ps over taps 0..7 (Icp 23.4 uA at T = 24; the idle pump's
leakage predicts 0.0-0.1 ps). Same route forced at tt (scratch, spe_a taps 0 and 3 from the ramped start
against the plain run's tables): zeros -3.3895 / -3.0583 ps against -3.3888 / -3.0574, charges within
0.01 aC, VCTRL to 1 uV. ss and ff were not rerun: their decks converge and take the unchanged route.
