# div: measured, first cut on transistors

Runs: scratch decks on the built netlist `build/cells/div.spice`, ngspice 45, BSIM-CMG through OSDI,
trap. CK: a PULSE with 15 ps edges through {200*kr} into a 4-fin inverter that stands for the tap
buffer. OUT loaded by a 2-fin inverter (the PFD's input buffer) and a 1-fin one (a logic gate), each
C by a 1-fin inverter; every bench node carries {cw}. P0-P2, RSTB and GATE are PWL sources with
20 ps edges; the supply ramps up in 0.2 ns. The cell has its own supply source, so the power below
includes the charge into OUT's and C's loads and excludes the tap buffer.
Corners: tt (7nm_TT, 0.700 V, 25 C, kr = kc = 1.0), ss (7nm_SS, 0.665 V, 125 C, 1.2), ff (7nm_FF,
0.735 V, -40 C, 0.8), cw = 0.15 fF unless named; also tt at -40 and 125 C, ss at -40 C, ff at 125 C,
and cw = 0.3 fF. Max step 5 ps (4 ps or less above 4 GHz, 50 steps per CK cycle); the ff 2 and 3 GHz
ratio runs aborted at 5 ps and were rerun at 2.5 ps; the low-frequency search's 1.4 GHz runs (ss, ff
at 125 C) used 7.1 ps (100 steps per cycle) after aborting at 14.3 ps, and an ss 1.4 GHz run at 5 ps
agreed (div-05-timestep.md).

The cell: 248 transistors and 123 wire-load capacitors, no other R or C.

| part | transistors |
|---|---|
| divider: F0 15, M0 (OUT) 11, F1 14, MB1 12, F2 14, MB2 10, inverters F0B, M1, M2, RST 8 | 84 |
| clock gate: latch on CK low (8), NAND (4), GCK inverter (2) | 14 |
| counter: 10 static toggle bits of 15 | 150 |

## Division (deck `matrix`: the five ratios in turn, each after an RSTB pulse, 3-4 OUT periods)

Every OUT period below is N CK cycles for N = 8, 9, 10, 11, 12 (counted CK rising edges between
OUT falling edges).

| corner | CK frequencies with all five ratios right |
|---|---|
| tt 25 | 2.0, 3.0, 5.0, 6.0, 7.0, 8.0, 9.0 GHz |
| ss 125 | 0.5, 0.7, 1.4, 2.0, 3.0, 5.0, 6.0, 7.0, 8.0, 9.0 GHz |
| ff -40 | 2.0, 3.0, 5.0, 6.0, 7.0, 8.0, 9.0 GHz |
| tt -40, tt 125, ss -40, ff 125 | 5.0 GHz |
| ff 125 | 0.7, 1.4 GHz |
| ss, ff with cw = 0.3 fF | 5.0 GHz |

Highest: 9 GHz at tt, ss and ff, the highest tried (the search stopped there, 1.8x the 5 GHz
target). Lowest, at 125 C where leakage is worst: ss divides all five ratios at 0.5 GHz and fails
N = 12 at 0.35 GHz (divides by 8); ff at 125 C divides all five at 0.7 GHz and none at 0.5 GHz.
In the failing ff run MB1 never went low, that is M2 never rose: most likely cell 2, whose clock F1
stays low for several CK cycles while its flops' outputs float (div-04-dynamic-counter.md gives the
leakage). 1.4 GHz at ss and ff, 125 C, has a margin of 2x or more.

## DIV falling edge (CK rising at the cell's pin, 50 %, to OUT falling, 50 %)

| | tt 25 | tt -40 | tt 125 | ss 125 | ss -40 | ff -40 | ff 125 | ss, cw 0.3 fF | ff, cw 0.3 fF |
|---|---|---|---|---|---|---|---|---|---|
| delay (ps) | 6.4-6.8 | 6.0-6.2 | 6.7-6.9 | 8.2-8.8 | 7.4-7.6 | 5.0-5.5 | 5.6-6.1 | 10.5-10.7 | 6.1-6.2 |

The range covers every frequency run at that corner and the five ratios: odd ratios (P0 set, OUT also drives F0's stage 1)
are 0.1-0.3 ps faster than even ones; within one run the edge-to-edge spread is under 0.1 ps. The
edge is CK through one clocked NMOS stack, whatever the ratio. While low, OUT floats during CK low
and CK's falling edge pulls it to -0.09 V (ss) .. -0.12 V (ff); its high level overshoots VDD by
20-35 mV.

## Phase alignment (deck `relphase`, tt, 3 GHz, N = 8, 16 release phases over one CK period)

The first OUT falling edge comes on the 9th CK rising edge after RSTB rises; on the 10th when RSTB
rises in roughly the last tenth of a CK period before an edge (phases 0.90 and 0.96 of the 16; 0.84
still gave 9). Every ratio run above gave 9 or 10.

## Gain counter

| run | window | count | CK edges inside GATE |
|---|---|---|---|
| `cnt128`, tt, 3 GHz, N = 12: RSTB pulse, GATE 128 ns, read; again | 128 ns, twice | 384, 384 | 384, 384 |
| same deck, RSTB pulse, GATE kept low | - | 0 | 0 |
| `cnt128`, ff at 125 C, 3 GHz: read 1 ns and 150 ns after GATE fell | 20 ns, twice | 60, 60 (both reads) | 60, 60 |
| `cnttest`, 3.75 GHz, tt, ss, ff | 10.07 ns | 38 | 38 |
| `cnttest`, 5 GHz, tt, ss, ff | 10.07 ns | 50 | 51 |
| `gatephase`, tt 3 GHz and ss 3.75 GHz: 16 windows, GATE edges across a CK period | 5.0-5.2 ns | within 1 of the edges | - |

In `gatephase` the count equals the number of GCK pulses in every window, the narrowest GCK pulse is
162.5 ps at tt, 3 GHz (half period 166.7 ps) and 128 ps at ss, 3.75 GHz (133.3 ps), and the longest
time GCK spends between 20 % and 80 % of VDD is 7.9 ps (tt) and 10.0 ps (ss), an ordinary edge: no
runt reaches bit 0. After every RSTB
pulse the count read 0 with GATE low.

## Power (cell supply, N = 12)

| | GATE low | GATE high (counting) |
|---|---|---|
| tt, 3 GHz (`cnt128`) | 4.2 uW | 12.1 uW |
| ff at 125 C, 3 GHz (`cnt128`) | 5.8 uW | 16.0 uW |

CK's 17 fins of gate are charged by the tap buffer, not counted here (about 2 uW at 3 GHz, an
estimate from C*V^2*f, not a run).

## Simulation cost (deck `divtest`, tt, 3 GHz, N = 12, GATE low, same machine load)

Bench with the whole cell (286 transistors with the bench's 38): 6.7 ms per time step; the same
bench with the divider alone (84 of them): 3.0 ms. The idle counter and clock gate cost about
3.7 ms per step: ngspice evaluates them every iteration whether or not they switch. In the other
runs, with the machine shared, 7-12 ms per step.

## Not run

The cell inside the oscillator or loop benches; CK from the tapbuf cell or with a duty cycle other
than 50 %; mismatch; ratios 13-15 (unused); frequencies above 9 GHz; the 128 ns windows at ss or
ff; GATE high during an RSTB pulse (the clock gate blocks it by construction); cw = 0.3 fF for the
counter and at tt; DIV edge jitter.
