# osc and loop benches: whole sign-off runs that failed at the corners

First run: `signoff run signoff/kilnpll.toml` with the final ring cells, all corners (osc at tt, ss, ff,
each at -40 and 125 C and with doubled wires; loop at tt, ss, ff).

Failures, each a fault of the benches, not of the blocks:

1. `Transient op failed, timestep too small` at ss -40 C (the osc band sweep) and at ff -40 C (the
   divider run, and the loop's open-loop probe). The decks found their operating point with the
   supply at VDD and every logic input set; at -40 C that did not converge. Fix: the supply is a
   tanh ramp from 0 V (centred at 0.5 ns), so the operating point is found at 0 V; EN follows at
   1.2 ns. Rerun of the band sweep's first and last points at ss -40 C, ss 125 C and tt -40 C: all
   run, 88 s each. The same ramp in the loop bench failed in its turn: with the supply at 0 V the
   operating point could not hold the `.ic` preset of VCTRL (it started at 0.067 V in place of
   0.349 V, and the open-loop probe ran at 4.53 GHz in place of 6.00 GHz), since the junctions to
   VDD clamp it. The loop now runs with the supply up from the start and no operating point (`uic`):
   only VCTRL and the filter's R-C1 node are preset, every other node starts at 0 V. At tt the
   preset then holds (0.3486 V at 0 ns, 0.3495 V at 6 ns); at ff -40 C the first 6 ns stall at a
   3 ps step (bias start-up, 2.2 ns) and run at 2 ps, which the bench's rerun covers.
2. `the ring or the doubler stopped (1 ring and 4 output edges in 1.5 ns)` at band 0 or 1, tap 0, at
   ss 125 C, tt 125 C and the doubled-wire points. The ring was not stopped: at 0.78 GHz (ss 125 C,
   band 0, tap 0) a 1.5 ns window holds one period and may hold one rising edge. Fix: each point is
   measured for 2.2 periods of the slowest ring its band can be at any corner (0.6 GHz at band 0 to
   2.4 GHz at band 31, 1/f linear in the code), at least 1.5 ns; its dwell grows to match.
3. At tt -40 C, band 0 tap 0 passed with VCTRL at 2 mV, and band 1 then failed with VCTRL moving
   23 mV: the bias reaches its tap ~15 ns after EN at -40 C (at ~5 ns at 25 C), and the first
   point's window (8.5-10 ns) closed before that. The settled-VCTRL check passed on a VCTRL that had
   not yet started to rise, so band 0's figure at that point was wrong. Fix: the first dwell is
   20 ns, the loop releases the divider at 20 ns, and every point must now hold VCTRL within 0.1 VDD
   of its tap's voltage (test in tests/test_ring_loop.py). Correction (design review F3,
   bias-10): the 15 ns was not the bias's start-up, whose reference is up about 1 ns after EN, but
   the VPRE buffer, whose nmos_lvt input pair was starved at the low taps; the buffer now has a
   complementary input stage (bias-10, bias-12).
4. The second whole run (fixes 1 to 3) failed the divider runs' operating point at tt and ss
   -40 C (band 31, all bank bits set: `singular matrix` at the bank plates). The bits were driven
   high from 0 s while the ramped supply was still at 0 V, so every bank switch was off and its
   plate floated. Fix: every bench pin is low until 1.2 ns, when the supply is up, and takes its
   first level then.
5. The third whole run (`.ci/run` on a clean clone) failed at ss -40 C on its first point: `VCTRL
   moved 77.6 mV while measured`. At ss -40 C the bias takes 20 ns from EN to its tap (VCTRL 0.11 V
   at 16 ns, 0.199 V at 20 ns). Fix then: the ring benches' first dwell is 35 ns. Correction
   (design review F3): the delay was the VPRE buffer's starved input pair at tap 0..3 at -40 C, not
   the bias's start-up (its reference is up in about 1 ns; bias-10). With the complementary buffer
   VPRE is at its tap within 2-17 ns; the ring benches' first dwell is now set by NBV's filtered start
   (bias-12: the ring within 0.2 % 26 ns after EN at tt, 38.6 ns at ss -40 C).
