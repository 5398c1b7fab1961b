# tb

The logic's self-checking bench (cocotb on Icarus, closed around the model) is not built yet; its
rows stand in `signoff/pending`.

`reset.py` (bench `reset`, row logic_reset) and `reset_cocotb.py`, its cocotb test: kilnpll_ctrl in
Icarus (cocotb 2.1) from 20 fixed seeds of random contents in every flop and memory word (the
variables the rtl's always_ff blocks assign; DIV toggling on even seeds, still on odd ones) and
from Icarus's all-X start; rst_n low for 5 REF cycles with REF running; every output bit read at
the end of the reset and 4 cycles after its release. Prints unknown_outputs, seeds and cpu_min;
exits non-zero when Icarus or cocotb can't run or a run gives no reading.
