# rtl-04: the reset bench's random state hid the reset

First version of tb/reset_cocotb.py (not committed): random bits were put into every signal of the
hierarchy that cocotb lists (133 objects), ports and combinational signals included. Seeds 6, 9 and
15 then left 3, 8 and 9 output bits at X after reset (p, trim, rdata).

Cause: in Icarus a value put on a net through VPI holds until the net's driver next changes. The
reset synchroniser's input port was given 1 while the top's rst_n was driven 0 and stayed 0, so the
synchroniser never saw the reset and the sequencer ran from random state with X inputs. No circuit
does this: a port always carries its driver.

Fix (commit 2657f5e): only state gets random bits: the variables that an always_ff block assigns
(tb/reset.py `state_names`, 89 names, 91 objects with the two synchroniser instances), as a
power-up leaves flops and memories. All 21 runs then read 0 unknown output bits.
