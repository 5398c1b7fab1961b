# model bench: where its CPU goes, what was cut, and why it is still over 3 minutes

**Case.** The model bench (`python3 benches/loop.py model`, benches/blocks.py) took 5.0-7.6 CPU minutes
a run in the last whole CI (budget 3, doc/ci-time.md). At tt: tune 3.50 (tune0 112 s, tune1 91 s),
isf 1.39, additive 0.73, pump 0.76, search 0.28, preset 0.24, model 0.35.

Runs of this note: `signoff sim signoff/kilnpll.toml model --corner tt` and `--corner ss` (the
doubled-wire points were stopped unfinished), and the committed bench at the same points, against the CI's logs of the same
corners (commit e8a8e3b). The machine was shared by eight design runs (load average 8-11 on 8 cores):
the same ring deck cost 12.3 ms a step in the CI and 18.8 ms here, so the step counts below compare
the runs better than the minutes do.

## Cut

1. **Operating points (pump, bias, noise decks): 1,700-3,300 Newton iterations each, now ~200.**
   ngspice tries Newton from zero, then dynamic and true gmin stepping, which both fail on the pump
   and bias decks with the supply up, then source stepping, which converges. `spicerun.run_analysis`
   now runs each deck with `option gminsteps=0` first (source stepping straight away) and, if that
   run fails, once more as written. pump_op16 (18 points): 29.8 to 3.8 CPU s; bias_op 4.7 to 1.1 s;
   noise_fm 11.2 to 1.7 s. The currents agree within 5e-6 (relative), NBV and VPRE within 0.3 uV,
   the noise spectra within 0.07 %. Pump part 0.76 to 0.18 CPU min at tt, 0.49 to 0.17 at ss.
2. **A tuning pick moved by one re-measured every band (tune1, 16,340 steps at tt).** Now only the
   band not yet measured is run (8 points): tt's tune1 took 4,528 steps. The dict holds the same
   six bands (the final picks and their neighbours); the band measured once too many is dropped.

## Tried and not kept

- **Additive run with five kicked paths beside the reference** (one node each, all kicked in the
  same 32 cycles, each path behind its own 400 ohm and 2.5 fF): 4,292 steps against 18,547, but
  10.9 ms a step against 2.3 (Matrix load 2.9 ms an iteration against 0.59 with three times the
  devices): 46.6 s against 42.4 s at tt, 42.3 against 34.7 at ss. The tap buffers' shares also moved
  (tap output 29.2 to 25.0 fs, the input network no longer shared with the reference path). Reverted.
- **16 kick offsets a node instead of 32** (either half of the CI's tt record): the tap buffer
  output's share read 6.0 or 40.9 fs against 29.2 fs, the doubler's within 2 %: the sensitivity is
  too narrow for a 21 ps grid. Kept at 32.
- **ISF read 1.5-2.45 cycles after each kick (spacing 2.5 cycles, 29 % shorter run):** Gamma_rms
  within 0.2 %, Gamma_dc 10 % lower at tt (the amplitude's decay is still in the phase then).
  Spacing 3.0 with the read at 2.5-2.95 moved Gamma_dc by 1 %, but the reference before each kick
  would then start 1.55 cycles after the previous one; read over the last 1.0 cycle instead of 1.5 it
  moved Gamma_rms 1.8 % and Gamma_dc 20 % (tt), so the read windows are part of the figure's
  accuracy. Kept at 3.5 cycles.
- **Shorter settling in the tuning run** (0.3 ns after a band change): the ring's period, four
  periods after the change, is within 0.05-0.15 % of its final value at 0.2 ns and 0.02 % at 0.3 ns;
  0.1 % at one tap moves that band's Kvco by about 1.4 %. Kept.

- **The preset run at ss at 100 ps** (it stalls at 1.35 ns, "trouble with node en", 2 CPU s, and
  reruns at 50 ps: 7,276 steps against tt's 3,669): EN and PRE as smooth tanh sources still stalled,
  at 1.18 ns (the bias's start, as in model-bench-01). Left as it is.

## Figures (the runs of this note against the CI's)

Runs: the committed bench at the corners' own points (tt: 0.70 V, 25 C; ss: 0.665 V, 125 C, kr = kc =
1.2), started with signoff's environment for those points.

| figure | tt CI | tt | ss CI | ss |
|---|---|---|---|---|
| band 2g / 3g | 19 / 27 | 19 / 27 | 25 / 31 (rail) | 25 / 31 (rail) |
| vlock 2g / 3g (V) | 0.331321 / 0.354223 | 0.331311 / 0.354229 | 0.336632 / 0.343311 | same |
| Kvco 2g / 3g (GHz/V) | 4.2228 / 5.9811 | 4.2530 / 5.9791 | 2.66673 / 3.87504 | 2.66673 / 3.87506 |
| Gamma_rms / Gamma_dc | 0.600 / 0.0198 | 0.686 / 0.0284 | 0.5620 / 0.0400 | same |
| Icp at code 16 (uA), BOOST | 13.6924, 3.9564 | 13.6922, 3.9564 | 10.8879 | 10.8877 |
| output path, per edge (fs) | 105.66 | 105.55 | 168.99 | 168.99 |
| cold_lock / relock (us) | 2.848 / 1.336 | 2.844 / 1.332 | 2.728 / 1.212 | same |
| bw_min / bw_max (MHz), peaking (dB) | 9.425 / 10.900, 0.748 | 9.498 / 10.845, 0.744 | 9.4427 / 10.2649, 0.7466 | 9.4425 / 10.2647, 0.7466 |
| jitter_ps | 9.2567 | 9.2628 | 8.95154 | 8.95163 |
| tune steps | 16,553 + 16,340 | 16,553 + 4,528 | 16,553 (one run) | same |
| CPU minutes | 7.63 | 5.54 | 5.16 | 4.70 |

CPU minutes by part, tt / ss: bias_op 0.018 / 0.017, search 0.245 / 0.236, tune 2.050 / 1.335, isf
1.489 / 1.237, additive 0.778 / 0.707, noise_ring 0.051 / 0.048, noise_fm 0.028 / 0.022, pump 0.178 /
0.173, preset 0.256 / 0.537 (at ss it stalls at 100 ps and reruns at 50 ps, as in the CI), model 0.369
/ 0.317. The first runs of this change (with the five-path additive deck, reverted) took 5.79 / 4.86.

What moved, and why:
- Kvco at 2.0 GHz at tt, +0.7 %: band 19's taps came from tune0 here and from the CI's tune1; band 20
  (run alone here, each point after a tap change) read up to 0.14 % off the CI's tune1 at a tap. The
  same band read in runs of different schedules differs by that much; the Kvco between taps 40 mV
  apart carries it at about 14 times.
- Gamma_rms and Gamma_dc at tt, +14 % and +43 %: the isf deck is the CI's but for VCTRL, 6 uV higher
  (the lock voltage from the tuning table). Two runs of this deck gave the same figures to six
  digits, so the run is repeatable but not smooth in its inputs: the kicks land at other phases of
  the two rings' cycle, the five-harmonic fit of a sharply peaked ISF through 20 points follows them
  (the points agree where both runs sampled), and the node capacitance behind q_max read 48.7
  against 43.8 fF. The phase noise, made from g and not from q_max, moved 0.26 dB (ring white,
  -88.04 against -88.30 dBc/Hz), jitter_ps 0.07 %. At ss, VCTRL the same, every figure the same.
  This is the ISF run's own accuracy, left to the ring's noise owner.

## What stands in the way of 3 minutes

The ring transients at 3-4 ps: tuning (48 points, 16,553 steps), ISF (two rings, 6,733-6,786 steps),
additive (18,547 steps) and search (2,838) are 4.6 of the 5.5 CPU minutes at tt (3.5 of 4.7 at ss)
on this shared machine, about 2.4 on an idle one (4.6 ms a ring step, ci-time.md). A larger step
stalls (model-bench-01, osc-05) and costs accuracy (osc-05: 4 ps reads 0.04-0.13 % slow); fewer
tuning points or shorter windows cost the Kvco's accuracy (above). The phase-domain model takes
0.33-0.39 CPU minutes of every run (model/, not this bench's runs).
