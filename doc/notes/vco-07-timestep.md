# vco: "timestep too small" in the oscillator benches

**Symptom.** Transient runs of `spice/vco.spice` (ASAP7 BSIM-CMG through OSDI, `method=trap`) stopped
with `Timestep too small ... trouble with node "nbv"` (or `vp`, `r1n`, `vct#branch`, `vb4#branch`),
and ngspice still exited 0. The node it names moved with every change to the deck, so it is not the
culprit.

**What was measured (scratch decks, tt and ff, band 0 and 31).**
- Most of the failures fell exactly on a PWL breakpoint of the VCTRL or supply source. Moving one
  breakpoint 3 ps later let the same deck run to the end. When a time point lands just short of a
  breakpoint, ngspice takes a very short step to reach it. It then fails to converge, and every
  further cut of the step makes convergence harder: at femtosecond steps a capacitive node's current
  (C/dt) swamps the tolerances on the branch currents.
- The other failures came from stand-in loads whose output node had nothing on it but {cw}
  (a 4-fin inverter into 0.15 fF, a time constant well under a picosecond). With 1 fF on those nodes
  (the stand-in's own next stage) the same runs passed at 4 ps and 2 ps steps.
- Changing `reltol`, `pivrel`, `rshunt`, `minbreak`, `itl4` or gmin, or using gear, did not help.
  A 2 ps maximum step helped in some runs and not in others.

**Fix (benches).** Ramps and control steps are written as smooth B-source expressions
(`V = v0 + dv*0.5*(1+tanh((time-t0)/tau))`), which set no breakpoints. Every stand-in load drives a
realistic next stage ({1f*kc}). With both changes, all 192 band runs and the start-up, power, drift
and mismatch runs finished without an abort at 3-4 ps maximum steps. Every log is still checked.
Benches that use PWL or PULSE sources with ASAP7 should expect this abort and read the log.
