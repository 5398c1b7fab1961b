# pfd: measured, first cut on transistors

Runs: scratch decks on the built netlists `build/cells/pfd.spice` and `build/cells/cp.spice`
together (the pump is the PFD's load; LOCKWIN loaded by a 1-fin inverter and {cw}). REF and DIV
from PULSE sources, 250 MHz, 20 ps edges, through 200 ohm; they start high and EN rises at 0.5 ns.
NB from an ideal 1.5 uA/kr into a diode nmos_lvt l=80n nfin=2 (a fixture for the bias cell).
ngspice 45, BSIM-CMG through OSDI, trap, 2 ps maximum step. Corners tt (7nm_TT, 0.700 V, 25 C,
kr = kc = 1.0), ss (7nm_SS, 0.665 V, 125 C, 1.2), ff (7nm_FF, 0.735 V, -40 C, 0.8), cw = 0.15 fF;
where named also cw = 0.3 fF and other temperatures. Pump at T = 16, BOOST low unless named.

The cell: 57 transistors, 1 capacitor (CH), 33 wire-load capacitors.

## Static phase error (deck `spe`, OUT held at each tap by a source)

REF/DIV offset (DIV falling minus REF falling) at which the charge into OUT over one reference
cycle is zero, from the charge at -10 and +10 ps (third cycle):

| run | tap 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | +0.13 | +0.76 | +1.01 | +1.08 | +1.13 | +1.29 | +1.80 | +2.61 |
| ss | -4.31 | -3.36 | -2.71 | -2.26 | -1.84 | -1.23 | -0.26 | +1.42 |
| ff | +0.69 | +0.84 | +0.86 | +0.86 | +0.85 | +0.84 | +0.87 | +1.15 |

Taps 0 / 4 / 7 only (ps): cw = 0.3 fF: tt +1.04 / +2.19 / +3.89, ss -3.29 / -0.31 / +3.60,
ff +1.46 / +1.67 / +2.03. Other temperatures (the fixture's Iu does not follow temperature): tt at
-40 C +1.04 / +1.35 / +1.86, tt at 125 C -3.90 / -2.24 / +0.23, ff at 125 C -3.33 / -2.19 / -0.34,
ss at -40 C +1.57 / +2.15 / +2.99 (NB from a 0.3159 V source there: pfd-05-bench-convergence.md).
Trim and BOOST at tt: T = 0 -1.01 / -0.30 / +0.94, T = 31 +0.52 / +1.67 / +3.22, BOOST high
+0.39 / +2.05 / +4.85. Worst of all: 4.85 ps (target 20 ps). The spread over the taps is the
pump's residual mismatch times the pulse width and its leakage at 125 C; REF and DIV pass identical
buffers, and DN's set edge follows UP's by 9.2 ps for a 10 ps offset (tt).

## Transfer and dead zone (deck `ptc`, tap 4)

Charge per cycle (fC) against offset (ps), tt: -100: -4.93, -50: -2.50, -20: -1.03, -10: -0.547,
-5.3: -0.316, -2: -0.151, 0: -0.052, +2: +0.041, +5.3: +0.208, +10: +0.436, +20: +0.927,
+50: +2.38, +100: +4.81. Slope 0.048 fC/ps through zero, as at 100 ps: no dead zone. ss: -20: -0.749,
-5.3: -0.143, -2: -0.005, 0: +0.077, +2: +0.159, +5.3: +0.297, +20: +0.899 (0.041 fC/ps).

## Pulses and edges (deck `spe`, tap 4, +10 ps offset)

Late (shortest) output at half swing: 54.5 ps tt, 72.9 ps ss, 42.0 ps ff (53.5..97.1 ps with
cw = 0.3 fF); peaks 0.708 / 0.671 / 0.744 V, the rail. Complement skew, UPB against UP and DNB
against DN, rising and falling: tt 0.9, 0.0, 1.2, 1.8 ps; ss 2.4, -1.1, 1.1, 3.5 ps; ff 0.0, 0.5,
1.1, 1.0 ps.

## State machine (deck `facq`, OUT at tap 4)

- DIV at 4.4 ns (ss): UP widens by 400 ps a cycle, DN stays at the reset width (72-76 ps); DIV at
  3.6 ns (ff): the mirror case, and after nine cycles the expected cycle slip.
- DIV held high for 40 ns (ss, 125 C): UP stays at 0.664 V of 0.665 V for the whole run; the
  dynamic nodes hold.
- EN low (ss, ff): UP = DN = 0, LOCKWIN = 0; the pump then leaks 0.18 fC per cycle (45 nA) into OUT
  at ss, 125 C, and nothing measurable at ff.

## LOCKWIN (deck `lws`, offset stepped 10 ps a cycle from -130 to +130 ps and back)

Sets at |offset| <= 60 ps and clears at >= 70..80 ps (tt); 90..100 / 110..120 ps (ss); 40 / 50 ps
(ff). It follows the transistors' speed and kc; the design is in pfd-04-lockwin.md.

## Power and cost

PFD supply at 250 MHz, locked (deck `rip`, tap 4): 1.6 uW tt, 1.5 uW ss, 2.0 uW ff. Simulation
cost: see cp-01-measured.md (the two cells run together).

## Not run

Random mismatch of the two paths (the 2 ps path-match target rests on identical drawing; the
seeded run was not done), REF and DIV from the real divider and clock source, the closed loop on
transistors, supply ramps, sf/fs corners (not in the kit), LOCKWIN at cw = 0.3 fF.
