# pfdcp: the pump runs stalled at the PFD's first reset, and a 5 ps limit misread the charge

Runs: the pump deck of `benches/pfdcp.py` (bias, pfd, cp, lpf, vco_v2i; REF through 200 ohm, DIV
from the divider-like driver), scratch copies at tt and ss, T = 0 and 16, presets 0.21..0.49 V.

1. Symptom: with a 20 ps (also 10 ps) largest step, every run stopped with "timestep too small ...
   trouble with node ref" at the first event after a quiet stretch: PFDEN rising (0.514 ns) or the
   first reset after REF fell (1.53-1.56 ns at tt, 1.14 ns at ss). The step fell to 1e-23 s and the
   point still did not converge, so it is the step taken into the event, not the step at it. A larger
   capacitance on REF and on the drivers' pins moved the failure from PFDEN to the reset; itl4 = 100,
   rshunt, and gear did not help. With a 5 ps limit the runs went through.
2. Symptom: at a 5 ps limit the charge per cycle read -0.153 / +0.262 fC (offsets -7.7 / +8.1 ps, tt,
   T = 0, tap 0) where a 1 ps run reads -0.171 / +0.235: the zero moved from -0.95 to -1.83 ps.
   2.5 ps read -1.05 ps, and cost 24 s for two taps against 49 s at 1 ps.
3. Fix: a breakpoint every 8 ps over each event (PRE, PFDEN, every REF and DIV edge) and 25 ps
   allowed between them: -0.98 / +0.49 ps at taps 0 / 7 against the 1 ps run's -0.95 / +0.505, in
   14 s for two taps. The window first ran from -20 to +120 ps around each edge; at ss the reset
   comes 142 ps after REF (slower gates) and the run stalled there, so it now runs to +240 ps.
   A 10 ps grid with 50 ps between read 0.2 ps off; an 8 ps grid with 50 ps stalled. After REF's
   and DIV's rising edges (no pulse, no reset) 40 ps of grid gives the same charge as 240 ps to
   1e-7 fC (ss, tap 0) with 26 % fewer steps; no grid there moved it by 0.006 fC.
4. A run that stalls even so is run again at a plain 2.5 ps limit (`ngrun.run_stepped`), which costs
   about twice as much: at ss before the window fix the bench took 5.6 CPU minutes.
