# ----------------------------------------------------------------------------------------------
# flow/kilnpll_ctrl.sdc: timing constraints of kilnpll_ctrl
# ----------------------------------------------------------------------------------------------
# Units are the asap7 platform's: ps and fF.
current_design kilnpll_ctrl

# clocks
set ref_period 4000                                   ;# REF, 250 MHz
set div_period 1600                                   ;# DIV at its fastest, 625 MHz (ff)
create_clock -name REF -period $ref_period [get_ports clk]
create_clock -name DIV -period $div_period [get_ports div]

# 5 % derate, cells and nets, clock and data
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 5 [all_outputs]                              ;# an input buffer of the analog block and its wire

# register bus (addr, wr, wdata) and the gain counter (gcnt): launched on REF's rising edge outside;
# 30 % of the period for their driver and wire
set_input_delay [expr {0.30 * $ref_period}] -clock REF [get_ports {addr[*] wr wdata[*] gcnt[*]}]

# outputs: taken by the analog blocks and the bus master 40 % of the period before the next REF rise.
# RSTB's early rise (rel_early, REF's falling edge) must so settle 0.4 ns after REF falls.
set_output_delay [expr {0.40 * $ref_period}] -clock REF [all_outputs]

# lockwin (from the PFD) and rst_n: asynchronous to REF, each into two flops on REF inside.
# Any arrival is legal, so no setup or hold against REF; a bound on the wire to the first flop
# keeps the synchronisers' resolution time. The input delay is only the bound's reference.
set async_max 400
set_input_delay 0 -clock REF [get_ports {lockwin rst_n}]
set_max_delay $async_max -ignore_clock_latency -from [get_ports {lockwin rst_n}]
set_false_path -hold -from [get_ports {lockwin rst_n}]

# DIV -> REF: the Gray count (DIV's falling edge) into its first synchroniser flops on REF. Each bit
# within one DIV period of its edge, so a REF sample sees at most one bit in motion.
# Hazard: clock groups and false paths outrank set_max_delay in SDC, and OpenSTA drops the bound
# under set_clock_groups -asynchronous. The two clocks are kept apart by the exceptions below only.
set_max_delay $div_period -ignore_clock_latency -from [get_clocks DIV] -to [get_clocks REF]
set_false_path -hold -from [get_clocks DIV] -to [get_clocks REF]

# REF -> DIV: the synchronised reset into the DIV counter's flops, released asynchronously to DIV
# (it moves the base of the first window only); bounded as above
set_max_delay $div_period -ignore_clock_latency -from [get_clocks REF] -to [get_clocks DIV]
set_false_path -hold -from [get_clocks REF] -to [get_clocks DIV]

# rel_early (kilnpll_seq) takes REF's falling edge: the path into it is a half-cycle path (2 ns),
# timed as such with no exception.
