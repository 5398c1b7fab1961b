# div: a TSPC counter cannot hold its count

Run: scratch deck `hold` (two 9-transistor TSPC toggle flops, lvt, each with a 1-fin inverter load
and {cw} on every node; one clock stops low, the other high, after a few edges), ss at 0.665 V and
125 C.

Symptom: stopped low, the output read 0.01 V at 2 ns, 0.23 V at 20 ns and 0.63 V (flipped) at
100 ns; stopped high, 0.66 V at 2 ns, 0.61 V at 20 ns and 0.07 V (flipped) at 100 ns. Off current
at ss, 125 C: 2.2 nA per nmos_lvt fin and 6.2 nA per pmos_lvt fin (scratch deck `leak`, .op),
against well under 1 fF per node.

Cause: in a TSPC flop the output floats while the clock is low, and the first two stages float while
it is high. The counter's bits stop with their clocks at either level when GATE falls, and the
logic reads the count afterwards, so a TSPC ripple counter's outputs drift by a third of the supply
within 20 ns at ss and 125 C and flip before 100 ns.

Fix: the counter bits are static master-slave toggles (two cross-coupled latches written through
NMOS stacks, 15 transistors with the clear, against 9 for a TSPC bit: 60 more in the cell); bit k is
clocked by C(k-1) and SB(k-1), which are static too. The count read 150 ns after GATE fell equals
the one read after 1 ns at ff, 125 C. The divider keeps its TSPC flops: their clocks run whenever
the loop does, and they divide correctly down to 0.5 GHz at ss and 0.7 GHz at ff, both at 125 C
(div-01-measured.md).
