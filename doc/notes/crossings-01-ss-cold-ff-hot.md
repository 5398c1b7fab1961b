# crossings: each block's shortest bench at ss -40 C and ff 125 C, 0.665 V, passives crossed

**What.** `make crossings` (outside CI): each block's shortest bench once at two crossed points,

| point | models | temp | VDD | kr = kc | cw, cspine |
|---|---|---|---|---|---|
| ss cold | 7nm_SS | -40 C | 0.665 V | 0.8 | 0.15 fF, 50 fF |
| ff hot | 7nm_FF | 125 C | 0.665 V | 1.2 | 0.15 fF, 50 fF |

against the sign-off's corners (ss 125 C, ff -40 C; ss at 0.665 V and ff at 0.735 V; kr = kc 1.2 at
ss, 0.8 at ff): slow transistors cold and fast ones hot, both at the low supply, with the passives
at the other end of their spread. Blocks and benches: pfd, cp, lpf, bias: pfdcp; vco_stage,
vco_v2i, tapbuf, dbl, outbuf, div, gcnt: osc (its whole run: bands, the divider and counter, and
the drift run at the other end of -40..125 C with the supply 5 % up and down); the loop: the model
bench. `signoff sim signoff/kilnpll.toml BENCH --corner C --at temp=T --at vdd=0.665 --at kr=K --at
kc=K --at cw=1.5e-16 --at cspine=5e-14 -j 1` (the last two make the doubled-wire rows' point the
same as the main one, so each bench runs once), one folder a run, build/crossings-BENCH-C.

Runs: commit b4d74b3's cells and benches (osc's and the model bench's as at 64b1339), ngspice 45, one
thread a run, at most two ngspice of these at a time; the machine was shared (load average 7-11 on
8 cores), so the CPU minutes read high.

## Figures

Rows that fail are in **bold**. tt is the datasheet's (`make` at tt), for scale.

| bench | row (figure) | bar | ss cold | ff hot | tt |
|---|---|---|---|---|---|
| osc | range_low (fout_min_ghz) | <= 4 GHz | 2.630 | 1.542 | 2.034 |
| osc | range_high (fout_max_ghz) | >= 6 GHz | 10.17 | 8.766 | 10.03 |
| osc | band_overlap (overlap_min_pct) | >= 25 % | 326.9 | 814.2 | 645.8 |
| osc | divider_follows (div_err) | 0 | 0 | 0 | 0 |
| osc | search_margin (search_margin_pct) | >= 0 % | 12.32 | 32.99 | 26.8 |
| osc | gain_count (gain_count_err) | 0..1 | 1 | 0 | 0 |
| osc | drift_margin (drift_margin_pct) | >= 0 % | **-4.14** | 22.45 | |
| osc | kvco_min_per_v (no row) | | 0.938 | 2.127 | |
| pfdcp | static_phase (static_phase_err_ps) | <= 20 ps | **no figure** | **22.05** | 3.13 |
| pfdcp | ref_spur (ref_spur_dbc) | <= -35 dBc | **no figure** | -58.3 | -79.2 |
| model | cold_lock (cold_lock_us) | <= 3 us | 2.332 | 2.404 | 2.36 |
| model | relock (relock_us) | <= 1 us | 0.820 | 0.892 | 0.848 |
| model | bw_low (bw_min_mhz) | >= 6 MHz | 8.886 | 9.934 | 10.37 |
| model | bw_high (bw_max_mhz) | <= 14 MHz | 12.27 | 11.05 | 11.88 |
| model | peaking (peaking_db) | <= 1.5 dB | 1.047 | 0.967 | 0.934 |
| model | jitter (jitter_ps; pending at every corner) | <= 5 ps | **7.36** | **12.37** | 9.37 |

The rows' _w2 twins read the same at these points (the same run). osc's drift_margin at tt has no
figure (the drift run is only at -40 and 125 C).

CPU minutes (cpu_min) and steps:

| run | CPU min | steps (Transient timepoints) |
|---|---|---|
| osc ss cold | 13.23 | bands 136,907 (2 ps), div_slow 29,011, div_fast 9,286, gcnt_fast 4,781, drift 35,701 |
| osc ff hot | 12.59 | bands 91,512 (3 ps), div_slow 47,797, div_fast 10,384, gcnt_fast 4,823, drift 53,562 |
| pfdcp ss cold | (stopped) | static decks: operating point failed (below) |
| pfdcp ff hot | 2.16 | ring 866-1,978 a run, static decks 7,544 and 7,592, spur 2,663 |
| model ss cold | 9.23 | of it bias_op 2.20 and noise_fm 3.47 (operating points at -40 C); tune0 16,365, isf 5,051, preset 7,276 (stalled at 100 ps, run at 50 ps), search 2,838 |
| model ff hot | 3.53 | tune0 16,553, isf 5,048, preset 3,669, search 2,838 (no recorded pick at this point) |

## Where a block misses or stops

1. **osc, ss cold: drift_margin -4.14 %.** The bands that the search picks at -40 C (N = 8..12:
   bands 14, 17, 20, 22, 24 at tap 3) no longer reach the target at 125 C with the supply 5 % down
   (0.632 V): tap 7 reads 2.2398 GHz for 2.250 (N = 9), 2.4925 for 2.500 (N = 10), 2.6952 for
   2.750 (N = 11) and 2.9237 for 3.000 (N = 12), -2.58 % at worst, less one search count (1.56 %).
   With the supply 5 % up the same bands hold, and the low side (tap 0) keeps 2.8-15.5 %. At the
   sign-off's own corners the row holds (ss 125 C and ff -40 C). The ring, the divider and
   the counter work there (div_err 0, gain_count_err 1, at its bar); what misses is range: at
   125 C and 0.632 V tap 7 of the band picked cold at tap 3 runs only 1.9-2.7 % above that tap-3
   frequency (N = 9..12), less than the drift takes.
   Fix: not decided here (a wider tap range above tap 3, a search that leaves the lock lower, or a
   drift rule that recalibrates): for the team.
2. **pfdcp, ss cold: no figure.** The ring runs, the pump currents (UP 29.58 / DN 29.59 uA at
   T = 31, T = 18 by the law) and the trim were measured; the static-phase decks then stalled at
   their 25 ps limit, and at 2.5 ps failed their operating points by source stepping; in the last
   attempt (2.5 ps, ngspice's default gmin stepping) the transients of two taps of eight (1 and 7)
   ran to their end, and the others failed their operating points ("Transient op failed, timestep
   too small") or started from one that had failed (NaN at REF). The bench stopped, and neither
   static_phase nor ref_spur has a figure. pfd-05-bench-convergence.md met the same at
   ss -40 C (taps 1 and 4, cause not found; an NB from a voltage source converged). known.md: at
   -40 C an operating point with the supply already up may not converge, and ramping the supply
   from 0 and setting the pins after it served elsewhere; the pump decks start with the supply up.
   Fix: not made (the pump decks' start from a ramped supply, as the ring decks do): for the team.
   Whether the pump itself works there is not shown either way by this run.
3. **pfdcp, ff hot: static_phase 22.05 ps (over 20 by 2.05).** The zero-charge offsets are -19.4
   to -22.1 ps over taps 0..7, and the idle pump's leakage predicts -17.2 to -18.4 of it: about
   42 nA into the filter at 125 C on fast devices (at ss 125 C pfdcp-03 and cp-06 found the idle
   pump's leakage in the UP side's off source switches; not split by device here), against an Icp
   of only 9.2 uA, which the trim law sets low because
   the ring's Kvco is high here (7.47 GHz/V at band 30). The spur holds (-58.3 dBc). Fix: not made
   (cp-06 names rvt source switches, not tried): for the team.
4. **model: jitter 7.36 ps (ss cold) and 12.37 ps (ff hot)**, a row already pending at every
   corner (vco_v2i's noise, signoff/pending: jitter; at ff hot vco_v2i's part at 1 MHz reads
   -71.6 dBc against the ring's own -86.9). Every other model row holds at both points: the loop
   with the passives crossed keeps bw 8.9-12.3 MHz, peaking <= 1.05 dB and a phase margin of 54.7
   (ss cold) and 56.5 deg (ff hot) at least, cold lock 2.33 / 2.40 us, relock 0.82 / 0.89 us.

## For signoff/pending (not edited here)

    crossing-drift-ss-cold     make crossings: osc drift_margin -4.14 % at ss -40 C, 0.665 V, kr = kc = 0.8 (bands picked cold fall short at 125 C, 0.632 V; crossings-01)
    crossing-pfdcp-ss-cold     make crossings: pfdcp has no figure at ss -40 C, 0.665 V, kr = kc = 0.8: the static-phase decks' operating points fail at six taps of eight (crossings-01, pfd-05)
    crossing-static-phase-ff-hot  make crossings: static_phase 22.05 ps at ff 125 C, 0.665 V, kr = kc = 1.2 (the idle pump's 42 nA against an Icp of 9.2 uA; crossings-01)

## Not done

The crossed points at the other pairings (ss hot and ff cold at 0.665 V with crossed passives, and
0.735 V), the doubled wires at these points, the loop bench (transistor loop) at them, and any fix
of the three misses above.
