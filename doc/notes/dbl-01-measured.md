# dbl and outbuf: measured, first cut on transistors

Runs: a scratch deck (not committed) on the built netlists `build/cells/dbl.spice` and
`build/cells/outbuf.spice`. Four PULSE sources (0 to VDD, 20 ps edges, exact quadrature, IN and QN
the complements of IP and QP) each drive a stand-in tap buffer through 200 ohm * kr; the stand-in is
an inverter pair of 8 + 8 then 4 + 4 fins (lvt), the sizes of `cells/tapbuf.sch` at this writing.
The taps drive dbl, dbl drives outbuf, outbuf drives a {cspine} capacitor. Separate supplies for the
taps, dbl and outbuf measure each one's power. ngspice 45, BSIM-CMG through OSDI, trap, maximum step
min(1 ps, output period / 200) (0.83 ps at 6 GHz out). Measurements at the spine, 50 % crossings,
over 12 ring cycles (24 output periods) after 4 ring cycles of settling. Ring frequencies 1.5, 2.0,
3.0 and 3.75 GHz (3.0 to 7.5 GHz out) at each row. Rows: tt 25 C, tt -40 C, tt 125 C, ss 125 C, ss
-40 C, ff -40 C, ff 125 C (kr = kc and VDD of the process corner), and the doubled rows (cw = 0.3 fF,
cspine = 100 fF) at tt 25 C, ss 125 C, ff -40 C. 40 runs, none aborted.

The cells: dbl 8 transistors (static XOR, slvt, PMOS 4 fins, NMOS 3 fins) and 9 wire-load
capacitors; outbuf 4 transistors (lvt, 7 + 5 fins, then 72 + 54 fins) and 3 wire-load capacitors.
The spine is in phase with dbl's OUT = XNOR(I, Q): spine rising edges come from Q edges (the PMOS
stacks), spine falling edges from I edges (the NMOS stacks).

## Output works, edges, duty

All 40 runs: 24 spine periods at the expected period, spine full swing except where noted.
Edges 20-80 % in ps, rising / falling, worst over the four frequencies:

| row | spine, 50 fF | XOR output | spine duty |
|---|---|---|---|
| tt 25 C | 14.3 / 14.2 | 8.7 / 8.9 | 49.6..49.9 % |
| tt -40 C | 12.8 / 13.0 | 7.6 / 8.1 | 49.4..49.8 % |
| tt 125 C | 16.4 / 16.0 | 10.4 / 10.3 | 49.9..50.0 % |
| ss 125 C | 21.1 / 20.3 | 12.4 / 11.7 | 50.0..50.1 % |
| ss -40 C | 16.4 / 16.6 | 8.8 / 9.1 | 49.5..49.8 % |
| ff -40 C | 10.2 / 10.4 | 6.8 / 7.4 | 49.4..49.8 % |
| ff 125 C | 12.9 / 12.9 | 8.9 / 9.4 | 49.9..50.0 % |

With the spine and wires doubled (100 fF, cw = 0.3 fF): tt 24.2 / 24.8 ps, ff -40 C 16.9 / 18.1 ps,
ss 125 C 36.1 / 34.9 ps up to 6 GHz out and 36.9 / 36.3 ps at 7.5 GHz. At ss with 100 fF the spine
no longer settles: it swings 0.021..0.635 V at 6 GHz and 0.053..0.590 V (of 0.665 V) at 7.5 GHz out,
duty 48.8 %; it still crosses mid-rail once per edge at the right period.

## Alternate-period error, systematic (ideal quadrature inputs)

Mean of the even minus mean of the odd periods, rise-to-rise and fall-to-fall: at most 0.0002 ps in
all 40 runs, the numerical floor. The cell is its own image under IP <-> IN, QP <-> QN (one ring
half-period later), so with matched inputs it has no systematic alternate-period error; a run at
0.2 ps maximum step (tt, 6 GHz out) gives the same figures.
What the inputs do to it (tt, 6 GHz out): IP high 2 ps longer than IN (an I duty error of 2 ps)
gives 4.01 ps between alternate fall-to-fall periods and 0.007 ps rise-to-rise; Q 5 ps late on I
leaves both below 0.001 ps and moves the spine duty from 49.8 % to 46.7 %. So fall-to-fall periods
carry twice the I duty error, rise-to-rise periods twice the Q duty error, and the I-Q skew moves
only the duty.

## Alternate-period error from threshold mismatch

`DELVTRAND` = N(0, 15 mV/sqrt(nfin)) on every device of dbl and outbuf, seeds 1..20 (numpy
default_rng), ring 3.0 GHz. "With taps": the four stand-in taps get their own draws too. Per-edge
sigma = RMS / (2*sqrt(2)). With 20 seeds the RMS is known to about +-16 %.

| row | RMS alt. error rise / fall (ps) | per-edge sigma (ps) | worst of 20 (ps) |
|---|---|---|---|
| tt 25 C | 0.40 / 0.38 | 0.14 / 0.14 | 0.77 |
| ss 125 C | 0.59 / 0.56 | 0.21 / 0.20 | 1.17 |
| ff -40 C | 0.27 / 0.28 | 0.10 / 0.10 | 0.50 |
| tt, doubled | 0.53 / 0.51 | 0.19 / 0.18 | 1.00 |
| ss, doubled | 0.82 / 0.82 | 0.29 / 0.29 | 1.60 |
| ff, doubled | 0.35 / 0.35 | 0.12 / 0.12 | 0.63 |
| tt 25 C, with taps | 0.42 / 0.67 | | 1.57 |
| ss 125 C, with taps | 0.50 / 0.80 | | 1.87 |
| ss, doubled, with taps | 0.64 / 1.04 | | 2.56 |

The ring itself was not in these runs; its duty error adds to the last three rows.

## Power (tt, 0.7 V, ring 3.0 GHz, 6 GHz out)

dbl 0.0055 mW from its own supply (its load is the 12 fins of the outbuf input); the gates of dbl
(7 fins on each of IP, IN, QP, QN) are charged by the taps: the four stand-in taps' output stages
took 0.0098 mW. outbuf with the 50 fF spine 0.182 mW (0.328 mW with 100 fF); the largest over the
rows is 0.460 mW (ff -40 C, 100 fF, 7.5 GHz out).

## Cost

The deck holds 28 transistors (16 of them in the stand-in taps): 7218 steps for 5.7 ns at 6 GHz out,
3.1 Newton iterations per step, 0.6..1.2 ms per step on a shared 8-core machine (one thread). dbl and
outbuf add 12 transistors to the PLL.

Not run: the ring and the real tap buffers in the loop (the taps here are stand-ins of the same
sizes), mismatch of the ring, supply noise, noise and jitter, layout.
