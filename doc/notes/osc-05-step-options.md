# osc: no ngspice option lets the ring decks run at a larger step for less CPU

Case: the ring decks (osc's band sweep, and the loop's and the model bench's ring runs) stop with
"timestep too small" at a largest step of 4 ps and above (osc-02), so the sign-off's CPU follows the
simulated time at 2-3 ps and osc costs 15-21 CPU minutes a run against the 6 of the plan.

Study (scratch copies of osc's `bands_tap3` decks at ss 125 C, tt -40 C and ff -40 C, cut to 15-30 ns;
frequencies from CK's rising edges in each window against a 1 ps run):

| at a 6 ps largest step | result |
|---|---|
| no option | stops at 3.147 ns (ss 125 C) |
| itl4 = 3, 5 or 100; gmin = 1e-10; pivrel/pivtol; rshunt = 1e9; reltol = 1e-4; abstol/vntol; klu; xmu = 0.3 | stops (2.1-3.3 ns) |
| method = gear, maxord 1 or 2; the .tran TSTEP at 6 ps | stops |
| chgtol = 1e-16 alone; trtol = 1 alone | stops (4.28, 3.31 ns) |
| chgtol = 1e-16 with trtol = 1 or 2 | runs, at 2.1-2.7 times the CPU of the 2-3 ps runs (a third of the points rejected) |

At the steps that run, trap's frequency error grows about as the square of the step: against 1 ps,
2 ps reads -0.008..-0.024 %, 3 ps -0.023..-0.067 %, 4 ps -0.044..-0.129 % (ss 125 C), so a step
over 3 ps would also miss a 0.05 % accuracy. The cost is in the number of steps (4-5 ms each, few
rejected), not in rejected steps.

Likely cause (from the logs; not confirmed in the installed ngspice's code): a tap buffer's output
swings rail to rail in one large step, Newton diverges on the next, and each retry restarts the
OSDI devices from the failed iterate, so halving the step fourteen times never converges.

Kept: 3 ps warm, 2 ps below 0 C and after a stall. `chgtol=1e-16 trtol=1` is a valid fallback for a
deck that stalls at 2 ps (accurate, about 2.5 times the CPU). The sign-off's CPU budget stays unmet
(doc/ci-time.md; signoff/pending: ci-time).
