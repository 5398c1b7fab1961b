# div: benches aborted with "timestep too small"

Run: scratch decks `cnttest` and a six-transistor test (the bench's CK inverter driving a
cross-coupled pair and a two-NMOS write stack), tt and ff, trap, max step 5 ps.

Symptom: ngspice stopped with "Timestep too small ... trouble with node cki" (the bench's CK input
behind 200 ohm) at a CK edge, and still exited 0; the first counter run stopped at 4.17 ns and an
ff run at 2.06 ns. Raising itl4, changing xmu, trtol, reltol, gmin, rshunt or the solver, or a sine
instead of a PULSE for CK, did not help. The very first deck, with every source at its full value
at t = 0, found no operating point at all (gmin and source stepping failed).

Cause: not found. Nodes with no capacitance but the devices' own make it more frequent: the
six-transistor deck ran once the middle node of its stack had {cw}, and the first counter deck once
the bench's load-inverter outputs had it. With {cw} on every node, ff decks still aborted at 5 ps
(and ran at 2.5 ps), and max steps of 14-57 ps for slow CK aborted within the first nanoseconds.

Fix: the benches ramp the supply from 0 in 0.2 ns; every net of the cell carries {cw} (as the
drawing rules ask) and so does every bench node; the max step stays at 5 ps (7.1 ps in the two
1.4 GHz runs at 125 C). Where a deck still aborts, the scratch bench reruns it once at half
the step and says so; no figure here comes from an aborted log.
