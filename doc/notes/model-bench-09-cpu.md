# model bench: no search run at a recorded point, output-path kicks two a cycle, ISF kicks 2.5 cycles apart

**Case.** The model bench (`python3 benches/loop.py model`) cost 4.0-6.9 CPU minutes a run in the last
CI (29.4 for its six runs) against a budget of 3 (doc/ci-time.md). Main's runs at commit ba11d7c,
this note's "before": tt 5.23 (search 0.25, tune 2.00 of which the second tuning run 0.36, isf 1.48,
additive 0.77, the rest 0.73), ff 7.27 (search 0.41, tune 2.22, isf 2.48, additive 1.06, preset 0.51).

## Changed

1. **Recorded picks in place of the search run** (kvco.RECORDED, blocks.ring_tuning). At each point
   of the sign-off (corner, VDD, temperature, kr, kc, cw, cspine) the bench keeps the search run's
   five tap-3 frequencies and the bands that the tuning run settled on. There the tuning run starts
   from those bands with no search run; the recorded frequencies size its windows as the search's
   fit did, so at a point whose picks the fit had right the tuning deck is the one of main. The picks
   are confirmed on the tuning run's own tap-3 frequencies by the search's rule (kvco.confirm: the
   band not faster than the target, the band above faster; band 31 still slow is the top rail, band
   0 already fast the bottom one). A record that does not hold brings the search run, and the bench
   goes on as at a point not recorded. No record sets a figure: every band is measured.
   Why not a better fit: on osc's band table at tt (doc/datasheet.md) the quadratic fit over
   SEARCH_BANDS misses the tap-3 frequency by up to 0.56 % (the step at band 16, the MSB), with bands
   2.4-6.9 % apart, so a target within about 0.5 % of a band's frequency is picked one band off;
   tt's 2.0 GHz (band 19, 0.3 % under it) is one, and cost main's tt run a second tuning run (4,528
   steps). Measuring the likely neighbour in the first run costs 8 points (about 2,700 steps)
   wherever the target is that close, about as often as the second run is needed: no gain.
2. **Output-path kicks two a ring cycle** (additive.schedule). Each kick comes 17/32 of a cycle after
   the one before (offsets 0, 17, 2, 19, ...), so 160 kicks take 85 cycles instead of 160. A kick moved
   no output crossing later than 83 ps after it by over 0.3 % of its largest move (main's tt run), and
   each is still read over the half cycle after it (177 ps apart, over half a cycle and 3 sigma).
   The schedule of main had one flaw, found here: the last kick of each node came 10.4 ps before the
   next node's first, inside its half cycle, so each node's offset 31 read the next node's offset 0
   (tap buffer output: 1.3e6 against 1.1 (s/C)^2 at offset 31, the identical number at dbl's offset
   0). The new schedule reads every kick alone (tests/test_blocks_isf.py holds both).
3. **ISF kicks 2.5 cycles apart** (isf.KICK_SPACING, READ_AFTER 2.0-2.45, READ_BEFORE 0.5). After a
   kick A's lead settles to the reading's floor (0.3-0.4 % of the step) by 1.75-2.0 cycles (main's tt
   and ff kick runs: 18 % of the step at 0.25 cycle, 1.6 % at 1.5, 0.4 % at 2.0); read again from
   main's records with these windows, Gamma_rms moves +0.2 % (tt) and 0.0 % (ff), Gamma_dc +1.3 % and
   -0.7 %. 3.0 cycles (read 2.0-2.95) was tried first and left: with a whole-cycle spacing the kicks'
   phases step 1/20 a kick less the ring's 0.22 % offset from the guessed period, and at tt they left
   0.18 of the cycle unvisited (Gamma_dc of the run: 1.7e12 against 0.8e12 1/C). With the half-integer
   spacing the phases alternate halves of the cycle; the tt ISF (the 80 points of four kick runs,
   interpolated) sampled at the 20 phases of each spacing, for a ring 0.6 % slow to 0.6 % fast and 8
   starting phases, fits Gamma_rms within 3.1 % rms (17.7 % at worst) at 2.55 cycles, and 12.2 % rms
   (125 % at worst, where the phases bunch) at main's 3.55.

## Runs

`signoff sim signoff/kilnpll.toml model --corner C` (both points at once). Before: main at ba11d7c
(tt: a run of main at 15:18 with the machine lightly loaded, load average about 2; ff: at 15:27, load
3.6-5). After: tt and ff at be78d40 (load 6.4-7.9, other benches' runs beside them); ss at be78d40
(load 5.4; with doubled wires not yet recorded, so through the search run) and at 9879016 (load 6.8,
both points recorded): every figure of the two ss runs is the same. Runs that share the cores read high (ci-time.md), so steps are given beside the minutes;
ms a step of the same deck: tune0 5.3 before and 5.8 after at tt.

| point | CPU min before / after | search steps | tune steps | isf steps | additive steps |
|---|---|---|---|---|---|
| tt | 5.23 / 3.99 | 2,838 / - | 16,553 + 4,528 / 16,340 | 6,733 / 5,101 | 18,546 / 10,139 |
| tt doubled wires | 4.72 / 3.85 | 2,838 / - | 16,465 / 16,465 | 6,714 / 5,048 | 18,546 / 10,138 |
| ff | 7.27 / 6.23 | 4,252 (2 ps) / - | 24,463 (2 ps) / same | 13,418 / 10,084 (2 ps) | 27,821 / 15,206 (2 ps) |
| ff doubled wires | 5.47 / 4.34 | 2,838 / - | 16,274 / 16,274 | 8,949 / 6,726 (3 ps) | 18,558 / 10,145 |
| ss / ss doubled wires (after only: be78d40; 9879016) | 3.34 / 3.43; 3.59 / 3.41 | - / 2,838; - / - | one run each | | |

Parts at tt, before / after: search 0.252 / 0, tune 2.003 / 1.666, isf 1.480 / 1.107, additive 0.766
/ 0.437, the rest 0.73 / 0.78. From the step counts, a quiet machine gives about 0.75-0.81 of main's
minutes: the CI's 4.9 / 4.3 (tt), 4.4 / 4.0 (ss), 6.9 / 4.9 (ff) would be about 3.7 / 3.5, 3.4 /
3.1, 5.5 / 4.0, 23 CPU minutes for the six runs against 29.4 (an estimate, not a CI run).

## Figures (rows and the printed parts that moved)

| point | cold_lock us | relock us | bw_min / bw_max MHz | peaking dB | jitter ps |
|---|---|---|---|---|---|
| tt, main / this | 2.36 / 2.36 | 0.848 / 0.848 | 10.4312 / 11.8168 ; 10.3681 / 11.8797 | 0.929765 ; 0.93436 | 9.39823 ; 9.37475 |
| tt w2, main / this | 2.38 / 2.38 | 0.868 / 0.868 | 10.5048 / 11.8576 ; same | 0.924466 ; same | 9.86349 ; 9.83262 |
| ff, main / this | 2.356 / 2.356 | 0.844 / 0.844 | 10.3693 / 11.6694 ; same | 0.934281 ; same | 9.00279 ; 9.00445 |
| ff w2, main / this | 2.34 / 2.34 | 0.828 / 0.828 | 10.2943 / 11.581 ; same | 0.939815 ; same | 9.02964 ; 9.0253 |
| ss, model-04 / this | 2.30 / 2.296 | 0.784 / 0.784 | 10.74-11.83 ; 10.7435 / 11.8322 | 0.91 ; 0.913983 | 9.00 ; 9.00418 |
| ss w2, model-04 / this | 2.21 / 2.212 | 0.700 / 0.700 | 10.79-13.10 ; 10.7922 / 13.1016 | 1.10 ; 1.10116 | 7.34 ; 7.33805 |

What moved, and why:
- **tt: bw_min -0.60 %, bw_max +0.53 %, peaking +0.49 %, Kvco at 2.0 GHz 4.25303 to 4.22253 GHz/V.**
  Main's tt run picked band 18 for 2.0 GHz by the fit and moved to 19, so band 20 came from a second
  run of its own; here bands 18-20 and 26-28 are one run, as the bench's own comment says the table
  should be. The same band read in runs of other schedules differs by up to 0.14 % at a tap, which
  the Kvco between taps 40 mV apart carries at about 14 times (model-bench-08). model-04's tt run gave
  10.37-11.88 MHz and 0.93 dB, as here. Every other point's tuning deck is main's, and its bands,
  lock voltages and Kvco agree to the printed digits (ss: 2.66673 / 3.87506 GHz/V as in model-bench-08).
- **jitter -0.25 % (tt), -0.31 % (tt w2), +0.02 % (ff), -0.05 % (ff w2).** The ring's white part
  follows the ISF: l1m_ring_white -88.04 to -88.82 dBc/Hz (tt), -88.03 to -89.15 (tt w2), -90.52 to
  -90.42 (ff), -91.86 to -92.23 (ff w2); Gamma_rms 0.686 to 0.605, 0.575 to 0.481, 0.229 to 0.238,
  0.178 to 0.156. That is the sampling scatter of 20 kicks through a 5-harmonic fit of an ISF that
  is sharply peaked near phases 0 and 0.5: main's deck with the kicks moved by 1/40 of a cycle either
  way gave g_rms -3.1 % and +1.9 %, g_dc -11 % and +64 % (tt, same VCTRL); the fit error above is
  12 % rms for main's spacing. At tt's 0.22 % offset this spacing's phases fall in pairs (0.01 cycle
  apart), and its Gamma_rms reads 6.5 % under the 80-point estimate, main's 3 % over. vco_v2i's
  part, which sets 8.9 ps of the jitter, is the same to 0.0001 dB at every point.
- **edge_jitter_tap_out -10.6 % (tt), -20.5 % (tt w2), -25.8 % (ff), -21.3 % (ff w2); the path's
  per-edge jitter -1.0 to -1.8 %.** The overlapping reading of main's schedule (item 2): main's own
  deck with the kicks moved by 1.3 ps gave tap_out 28.8 fs against 28.3 (tt); this schedule 25.4 and
  24.5. The doubler's and output buffer's parts agree within 0.9 %.
- Gamma_dc (printed): 0.028 to -0.006 (tt) and the like: the fit's mean, whose scatter in main's own
  runs spans 0.018-0.046 at tt; the ring's flicker part it feeds is 47-64 dB under vco_v2i's at 1 MHz.

## Tried and not kept

- Three rings in the ISF deck (two kicked, one reference, 10 kick slots): 22.6 ms a step against
  12.6 for two rings (tt, 8 ns, 2,013-2,023 steps): no gain.
- ff at -40 C runs its search, tune, ISF and output-path decks at 2 ps after stalls at 3 ps (4 and 3 ps for the
  ISF), all at 1.16-1.31 ns in the ring's start ("trouble with node nbv / vctrl"), each stall 3-7 CPU s;
  a bank-bit edge of 100 ps in place of 10 ps still stalled at 3 ps (0.99 ns), so did the bits rising
  with the supply (1.16 ns) and a supply ramp of 0.3 ns in place of 0.1 ns (1.44 ns). Left; starting
  cold runs at 2 ps would cost ff with doubled wires, which runs its tuning at 3 ps, 1.5 times the steps.

## Not done

- The bench stays over 3 minutes: the tuning run (16,300-24,500 steps at 3 ps, 2 ps at ff) and the
  ISF run (5,000-10,000 at 4 ps, 2 ps at ff) are 2.7-4.4 of its minutes; the step (model-bench-01,
  osc-05) and the ff stalls set them. The model itself takes 0.15-0.25 CPU minutes (model/discrete.py,
  not this bench's runs) and was not touched.
- The ISF's sampling (20 kicks, a 5-harmonic fit) is left to the ring's noise owner: its Gamma_rms
  error is several percent wherever the ring runs off its guessed period.
- tests/test_blocks.py's test_pick_band_known failed on main: its 2.0 GHz target was band 15's own
  frequency, a tie that rounding decided; its targets are now 2.05 and 3.05 GHz.
- No CI run. `python3 -m pytest -q tests` at 9879016 with this note: 533 passed.
