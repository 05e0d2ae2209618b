# CLOCK
create_clock -name clk -period 4.1667 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]  ;# the harness's CLK buffer

# COMPARATOR OUTPUTS
# OUTP and OUTN are data on the bit latches, which are open while CLK is high
# and close as it falls. A decision arrives in the high phase that launched
# it, and the latch's closing edge checks the return to zero. The buf_4 after
# the comparator is their driving cell, which OpenSTA times at the routed load.
#   max 0.92 ns after the rise: 0.66 decision at ss_cold (comp_speed t_decide_ns) and 0.26 and2_4 CLK to CLKC
#   min 0.27 ns after the fall: 0.08 and2_4 CLK to CLKC at ff_n40C_1v95 and 0.19 return to zero at ff_cold (comp_speed t_reset_ns)
# The and2_4 figures are its rising delay at ss_n40C_1v60 and ff_n40C_1v95, from OpenSTA
# report_checks -unconstrained on the cell alone, driven by a clkbuf_4 and loaded with the
# comparator's 9.4 fF (comp_speed clkc_load_ff at ss_cold). The hold takes the
# rising figure at ff_n40C_1v95 because it is below the 0.09 ns falling one.
set_input_delay -clock clk -max 0.92 [get_ports {outp outn}]
set_input_delay -clock clk -clock_fall -min -add_delay 0.27 [get_ports {outp outn}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {outp outn}]

# RESET
# RST_N is asynchronous. The first edge after its release changes only
# step[0], and every other register loads its reset value, so a register
# that leaves reset an edge late changes nothing.
set_false_path -from [get_ports rst_n]

# DAC LINES
# A line must reach its buffer in time for the DAC to settle before the next
# CLKC rise: 1.05 ns settling from the driver input at ss_cold with cap high
# (drv_step, drivers of 200 um pull-ups for line 14, decap of 10 plates) and
# 0.56 ns of buf_16 into the line 14 driver (rising, ss_n40C_1v60, 286 fF from
# drv_step cin_ff_14, 50 ps input edge). That rise follows the CLK rise by the
# and2_4's 0.26 ns, the delay that also sits in the decision's input delay,
# so the line has 1.61 - 0.26 ns before the next CLK rise.
# A line changes only after its own decision, so it has no hold requirement.
set_output_delay -clock clk -max 1.35 [get_ports {dp[*] dn[*]}]
set_output_delay -clock clk -min 0 [get_ports {dp[*] dn[*]}]

# The lines clear on the falling edge that ends a conversion, as SAMPLE rises,
# and the DAC then tracks for three cycles.
set_multicycle_path -setup 3 -fall_from [get_clocks clk] -to [get_ports {dp[*] dn[*]}]
set_multicycle_path -hold 2 -fall_from [get_clocks clk] -to [get_ports {dp[*] dn[*]}]

# Input capacitance of the kit buffer on each line (ss_n40C_1v60)
set_load 0.0130 [get_ports {dp[14] dp[13] dn[14] dn[13]}]  ;# buf_16
set_load 0.0067 [get_ports {dp[12] dp[11] dn[12] dn[11]}]  ;# buf_8
set_load 0.0024 [get_ports {dp[10] dp[9] dn[10] dn[9]}]    ;# buf_4
set_load 0.0016 [get_ports {dp[8] dp[7] dn[8] dn[7]}]      ;# buf_2
set_load 0.0020 [get_ports {dp[6] dp[5] dp[4] dp[3] dp[2] dp[1]}]  ;# buf_1
set_load 0.0020 [get_ports {dn[6] dn[5] dn[4] dn[3] dn[2] dn[1]}]  ;# buf_1

# SAMPLE AND CONV
# SAMPLE falls half a cycle before the first CLKC rise of a conversion. The
# last 0.5 ns of that half cycle are set aside for buf_2 and the switch to
# turn off, an allocation that no bench measures yet.
set_output_delay -clock clk 0.5 [get_ports sample]
set_load 0.0059 [get_ports sample]  ;# buf_2 and inv_2

# CONV must settle at the and2_4 before CLK rises and must not change before
# CLK has fallen there, or CLKC gets a runt pulse.
set_output_delay -clock clk -max 0 [get_ports conv]
set_output_delay -clock clk -clock_fall -min -add_delay 0 [get_ports conv]
set_load 0.0024 [get_ports conv]  ;# and2_4

# RESULT
# Decisions 1 to 8 are made at least one and a half cycles before CODE loads.
# Only decision 9, whose latches drive no line, has the half cycle.
set line_latches [get_fanin -to [get_ports {dp[*] dn[*]}] -only_cells -startpoints_only]
set early_latches [lmap latch [all_registers -level_sensitive] {
  if {$latch ni $line_latches} continue
  set latch
}]
set_multicycle_path -setup 2 -from $early_latches -to [all_registers -edge_triggered]
set_multicycle_path -hold 1 -from $early_latches -to [all_registers -edge_triggered]

# The reader of CODE and DONE is not designed yet. It is clocked from CLK
# through a tree of its own, whose delay is left for its setup.
set_output_delay -clock clk 0 [get_ports {code[*] done}]
set_load 0.0020 [get_ports {code[*] done}]  ;# buf_1

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
