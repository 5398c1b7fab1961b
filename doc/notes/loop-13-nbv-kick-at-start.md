# Loop 13: the transistor run's first step kicked NBV

Case: the loop bench at tt on commit 72d76f6 (the ring at 4x, vco_v2i at 20x) stopped in its
transistor run: "open-loop ring at 3.04436 GHz, more than 1 % off 3.000 GHz" (+1.48 %; run
lead-loop-tt). On the first cut the same probe read -0.285 % (the datasheet's loop run at tt).

## What was run

Scratch copies of that run's transistor deck, cut to 3-17 ns, with NBV, VP, VN, CK and VCTRL saved
(tt, 2 ps step; 0.5-1.2 CPU minutes each):

| deck | NBV preset | NBV at the first point | NBV at 1 ns / at 16 ns | ring in the probe (11-16.5 ns) |
|---|---|---|---|---|
| as the bench wrote it | 0.29099 V | 0.29201 V | 0.29246 / 0.29246 V | 3.0444 GHz |
| VP, VN preset to vco_v2i's operating point (0.3657, 0.3111 V) | 0.29099 V | 0.29233 V | 0.29246 / 0.29246 V | 3.0443 GHz |
| and N7's source SB preset (0.0814 V) | 0.29099 V | 0.29233 V | 0.29246 V at 1 ns | (3 ns run) |
| the 1x converter of the first cut in the same deck | 0.29099 V | 0.29105 V | 0.29105 V | (3 ns run) |
| NBV held by a 100 ohm switch for 1 ns | 0.29099 V | 0.29201 V | 0.29154 V at 1 ns, 0.29152 after | (4 ns run) |

## Cause

The run starts with uic: every node but the presets is at 0 V and the supply is up. The first step
moves NBV by +1.0 to +1.5 mV through vco_v2i's gates on it (N1 and N7, 1760 fins at l = 80n since the
converter is 20x), whether or not VP, VN and SB start at their operating points, and CF (10 pF)
holds the kick: NBV's filter has RF * CF = 0.8 ms. At 0.4-1 % of ring frequency a millivolt on NBV
(bias-13), 1.5 mV puts the ring 1.5 % fast. With the first cut's 88 fins the kick was 0.06 mV.

The chip does not start this way: NBV settles with its filter bypassed (the start window, then PRE
during calibration) before PRE falls. What a tap step does to NBV with PRE high is the bias's
case, measured with the model bench (vco-11).

## Fix

The bench holds NBV at its preset through a switch (10 ohm, so 0.1 ns with CF) for the ring's
first 1 ns (loop.NBV_HOLD, well before the release at 10 ns), then lets it go (benches/loop.py,
nbv_hold). tests/test_loop.py checks the hold's lines and that it ends before the release.
