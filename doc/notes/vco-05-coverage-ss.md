# vco: taps 3..7 covered one band step with only 14 % to spare at ss 125 C

**Design.** vco_v2i with floor 20 units and 16-fin diodes (footers 8x); ring as committed.

**Failure (thin margin).** Scratch band sweep, ss (0.665 V, 125 C, kr = kc = 1.2), 32 bands x 8 taps,
transistor level. Band 30 covered ln(f7/f3) = 0.112 against the need of one step to band 31 plus
2.6 % = 0.098 (ratio 1.14). At 125 C the ring starves less (d ln f / d ln I is 0.35..0.5 against
0.5..0.75 at tt), and its top step is the largest (7.5 %, since kc = 1.2 enlarges the ideal bank
against the device capacitance). The doubled-wire case would have had even less margin.

**Fix.** Floor 20 -> 16 units and diodes 16 -> 13 fins. The ring current at the centre tap stays the
same (footers now 9.8x), and d ln I / dVCTRL rises by ~20 %. The rerun at ss gave a coverage ratio
of 1.29. The tt Kvco/f rose from 0.86-1.31 to ~0.97-1.57 /V (vco-01-measured.md has the final
figures).
