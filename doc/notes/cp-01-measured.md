# cp: measured, first cut on transistors

Runs: scratch decks on the built netlist `build/cells/cp.spice` (with `build/cells/pfd.spice` as its
driver where named). NB from an ideal 1.5 uA/kr into a diode nmos_lvt l=80n nfin=2 (a fixture for the
bias cell). ngspice 45, BSIM-CMG through OSDI, trap. Corners tt (7nm_TT, 0.700 V, 25 C, kr = kc =
1.0), ss (7nm_SS, 0.665 V, 125 C, 1.2), ff (7nm_FF, 0.735 V, -40 C, 0.8), cw = 0.15 fF.

The cell: 42 transistors, 3 capacitors (CNG 1p*kc, CPB 0.5p*kc, CREP 0.2p*kc), 36 wire-load
capacitors.

## UP and DN current against OUT (deck `cpdc`, .op)

Two pumps, one with UP on and one with DN on, OUT from a source at (0.30 + 0.40*k/7)*VDD, k = 0..7.
Current at k = 0 .. k = 7 and UP - DN worst over the eight taps:

| corner | T | Iup (uA) | Idn (uA) | UP - DN |
|---|---|---|---|---|
| tt | 0 | 25.5 .. 24.3 | 25.4 .. 24.4 | -0.51 .. +0.22 % |
| tt | 16 | 49.6 .. 47.0 | 49.4 .. 47.5 | -0.92 .. +0.57 % |
| tt | 31 | 71.8 .. 67.5 | 71.1 .. 68.5 | -1.39 .. +0.98 % |
| ss | 0 | 21.8 .. 20.5 | 21.7 .. 20.7 | -0.96 .. +0.54 % |
| ss | 16 | 42.0 .. 38.7 | 41.5 .. 39.6 | -2.18 .. +1.20 % |
| ss | 31 | 60.2 .. 54.4 | 59.0 .. 56.4 | -3.57 .. +2.11 % |
| ff | 0 | 31.7 .. 30.4 | 31.7 .. 30.5 | -0.33 .. +0.16 % |
| ff | 16 | 62.0 .. 59.4 | 61.8 .. 59.7 | -0.51 .. +0.35 % |
| ff | 31 | 89.9 .. 86.0 | 89.4 .. 86.6 | -0.72 .. +0.56 % |

Nominal Iu*(16+T)/kr: 24 / 48 / 70.5 uA at tt, 20 / 40 / 58.8 at ss, 30 / 60 / 88.1 at ff; UP is
+1.9..+9.0 % off it at tap 0 and +2.4..-7.4 % at tap 7 (the outputs' own conductance, common to UP
and DN). BOOST high, tap 4: x3.80 / x3.62 / x3.29 (T = 0 / 16 / 31) at tt, x3.68 / x3.26 / x2.66 at
ss, x3.85 / x3.75 / x3.59 at ff; UP - DN boosted is in cp-05-boost-headroom.md.

## Static phase, ripple, power (decks `spe`, `rip`)

Static phase error: pfd-01-measured.md (worst 4.85 ps). Locked, pump into the loop filter
(R 8k*kr, C1 40p*kc, C2 1p*kc, from tap 4) with REF/DIV at the static offset: VCTRL ripple
0.18 mV p-p (tt), 0.29 (ss), 0.21 (ff) per reference cycle, 0.23 mV at T = 31 (tt); drift under
0.02 mV a cycle. Supply power of the pump, locked: 83.1 uW tt (T = 16), 119.3 uW tt (T = 31),
66.0 uW ss, 109.2 uW ff; with the PFD's 1.6 uW, 85 uW at tt (T = 16) and 121 uW (T = 31).

## Replica loop (decks `bt`, `a2`, DN held on, OUT at 0.5*VDD)

DN within 2 % of its final current after the bias fixture's 10 ns ramp ends: 42.5 ns tt, 59.1 ss,
23.4 ff; after BOOST rises: 12.0 / 24.0 / 6.4 ns; after it falls: 20.1 / 33.6 / 11.5 ns. OUT stepped
from 0.3*VDD to 0.7*VDD in 1 ns: R follows within 10 ns (tt) / 20 ns (ss) without overshoot and then
sits 16 / 27 mV below OUT, the loop's finite gain (the residual UP - DN in the table).

## Cost in simulation

Deck `rip` (pfd + cp + fixture, 100 BSIM-CMG devices, 33.9 ns, 2 ps maximum step): 17,237 steps,
42,586 Newton iterations, 27.7..47.3 s on the shared machine, so 1.6..2.7 ms per step and
0.65..1.1 ms per iteration (7..11 us per device and iteration); 99 of the devices are pfd and cp.

## Not run

Noise (.noise; the kit's cards have no flicker parameters, so a pump noise figure would rest on
BSIM-CMG's default), random mismatch (the replica corrects only what UP and DN share: a seeded run of
the mirror pairs was not done), the closed loop on transistors, supply ramps, BOOST static phase at
ss and ff, GEAR and PRE together with the pump.
