# cp: mirrors alone could not match UP and DN over OUT = 0.21..0.49 V

Run: scratch deck `char` (.dc, single devices at 24 uA), tt, ss, ff.

Symptom: a PMOS mirror (UP) and an NMOS mirror (DN), each copied from its own diode, drift apart as
OUT moves: an nmos_lvt l=80n output rises 8 % from Vds 0.2 to 0.45 V, a pmos_lvt l=80n one 6.5 %, in
opposite directions over the OUT range, so UP - DN would drift by about 15 % across it (estimated
from these curves). Longer devices did not help
on this kit (l = 200n: 9 % over the same span), and there is no room for a cascode: at ss,
OUT = 0.7*VDD leaves 0.2 V for the UP source and its switch.

Cause: the kit's FinFETs keep a large output conductance at every length, and the two outputs sit
at complementary drain voltages.

Fix: a replica branch (NRP from PB into R, NRN on NG, a quarter of the outputs) whose node R the
amplifier holds at OUT by trimming the DN gate: the replica's DN and UP carry equal current at the
present OUT, so the outputs, copies of them at the same drain voltages, do too. Measured (deck `cpdc`,
.op, T = 0, 16, 31): within 1.4 % at tt, 0.7 % at ff and 3.6 % at ss over 0.30..0.70 of VDD
(cp-01-measured.md).
