# model bench: the pump's operating points fail at ff -40 C

Run: `signoff sim signoff/kilnpll.toml model --corner ff` (with wires doubled), after the pump's
code range (cp-06) and the bias's NBV filter (bias-11) were merged.

Case: `pump_codes` (bias + cp, OUT held by a source, a series of `op` with `alter`) stopped with
"Transient op failed, timestep too small": dynamic and true gmin stepping and source stepping all
failed with the supply up at -40 C (the same fact as known.md's ring decks).

Fix: `.options rshunt=1e10` in the pump decks: 10 Gohm from each node to ground, at most 70 pA
beside the pump's microamps (0.002 % of the smallest code's current at OUT). First `rshunt=1e12`:
a scratch rerun of the failed four-point deck gave all four currents (`gmin=1e-10` left one of four
failing, `itl1=1000 gminsteps=200 srcsteps=200` all four), but in the next sign-off run the
18-point deck `pump_op16` at ff still failed; with 1e10 (and 1e9) a rerun of it gave all 18, with
`rshunt=1e12 gmin=1e-11` 8 of 18 failed.

The pfdcp bench's pump deck (icp) failed the same way at ff -40 C in a run after the model bench's fix; with the same shunt a rerun of that deck gave all its currents (UP 2.08 / 32.3 uA, DN 2.08 / 32.3 uA at T = 0 / 31).
The static-phase deck (spe_a) then failed its operating point at ff -40 C too; with the same shunt a rerun of that deck ran to its end.
