# CLOCKS
create_clock -name clk -period 4.1667 [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]  ;# the harness's CLK buffer

# CLKC leaves the controller's clock gate for the comparator. As a generated
# clock at the port it carries the tree and the gate, so the decision and the
# line settling below are timed against the clock the comparator really sees.
create_generated_clock -name clkc -source [get_ports clk] -combinational [get_ports clkc]
set_load 0.0094 [get_ports clkc]  ;# comparator clock input, comp_speed clkc_load_ff at ss_cold

# THE DECISION LOOP
# OUTP and OUTN are D of the line latches of both arrays, which are open
# while CLK is high in their own decision. The decision arrives 0.66 ns after CLKC rises
# (comp_speed t_decide_ns at ss_cold), ahead of the buf_4 that is their
# driving cell, and returns to zero at least 0.19 ns after CLKC falls
# (comp_speed t_reset_ns at ff_cold). The latch closes on the same CLK fall
# through the same tree, so that hold needs no delay.
set_input_delay -clock clkc -max 0.66 [get_ports {outp outn}]
set_input_delay -clock clkc -clock_fall -min -add_delay 0.19 \
  [get_ports {outp outn}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {outp outn}]

# A line must be at its kit buffer early enough for the DAC to settle before
# the next CLKC rise: 0.31 ns of buf_12 into the line 14 driver (dc8
# logic_ns of 1.29 ns at ss_cold less the 0.98 ns line delay that this
# flow's slow corner gave before array B) and 1.28 ns from the driver input
# to 1/4 LSB (drv_step settle_ns at ss_cold, cap high). A line changes only
# after its own decision, so it has no hold requirement. Array B's lines drive the same
# kit cells and drivers as array A's.
set_output_delay -clock clkc -max 1.59 [get_ports {dp[*] dn[*] dpb[*] dnb[*]}]
set_output_delay -clock clkc -min 0 [get_ports {dp[*] dn[*] dpb[*] dnb[*]}]

# Input capacitance of the kit cell on each line (ss_n40C_1v60)
set_load 0.0083 [get_ports {dp[14] dn[14] dpb[14] dnb[14]}]                       ;# buf_12
set_load 0.0063 [get_ports {dp[13] dn[13] dp[12] dn[12]
                            dpb[13] dnb[13] dpb[12] dnb[12]}]                   ;# bufinv_16, buf_8
set_load 0.0022 [get_ports {dp[11] dn[11] dp[10] dn[10] dp[9] dn[9]
                            dpb[11] dnb[11] dpb[10] dnb[10] dpb[9] dnb[9]}]     ;# bufinv_8, buf_4
set_load 0.0041 [get_ports {dp[7] dn[7] dpb[7] dnb[7]}]                         ;# inv_2
set_load 0.0016 [get_ports {dp[8] dn[8] dpb[8] dnb[8]}]                         ;# buf_2
set_load 0.0021 [get_ports {dp[6] dn[6] dp[5] dn[5] dp[4] dn[4]
                            dpb[6] dnb[6] dpb[5] dnb[5] dpb[4] dnb[4]}]         ;# buf_1, inv_1
set_load 0.0021 [get_ports {dp[3] dn[3] dp[2] dn[2] dp[1] dn[1]
                            dpb[3] dnb[3] dpb[2] dnb[2] dpb[1] dnb[1]}]         ;# inv_1, buf_1

# SAMPLE
# SAMPLE falls half a cycle before the first CLKC rise of a conversion, and
# the switch's gate must be down 0.3 ns before it: 0.25 ns of buf_2 falling
# into the two switches' 1.4 fF (OpenSTA report_dcalc at ss_n40C_1v60 with a
# 0.1 ns input edge, bootsw_dc sample_load_ff) and the 0.3 ns lead.
set_output_delay -clock clkc 0.55 [get_ports sample]
set_load 0.0056 [get_ports sample]  ;# buf_2 and inv_2

# RANGE STEP
# GAIN comes from the receiver's gain sequencer, clocked on CLK's rise and not
# designed yet. It may change up to 1 ns after that edge at the clk pin and
# is taken at the next fall.
set_input_delay -clock clk -max 1.0 [get_ports {gain[*]}]
set_input_delay -clock clk -min 0 [get_ports {gain[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {gain[*]}]

# SELL changes as SAMPLE rises, and VREFD must be on the new reference by
# SAMPLE's fall three cycles later, since the a halves sample on it. That
# leaves sar9_refmux its 4 ns from SELL to VREFD and 0.5 ns for the kit buffer
# ahead of it, which is not chosen yet, and gives this path the rest.
set_output_delay -clock clk -clock_fall -max 4.5 [get_ports sell]
set_output_delay -clock clk -clock_fall -min 0 [get_ports sell]
set_multicycle_path -setup 3 -to [get_ports sell]
set_multicycle_path -hold 2 -to [get_ports sell]
set_load 0.0016 [get_ports sell]  ;# buf_2

# RESET
# RST_N is asynchronous. The first edge after its release changes only
# step[0], and every other register loads its reset value, so a register
# that leaves reset an edge late changes nothing.
set_false_path -from [get_ports rst_n]

# RESULT
# Decision 9's pair closes at SAMPLE's rise and the code loads from it at
# the next falling edge, a whole cycle later. The code register's clock is
# gated to that edge, which STA cannot see.
set last_pair [get_cells {u_high_last.u_latch u_low_last.u_latch}]
set_multicycle_path -setup 2 -from $last_pair -to [all_registers -edge_triggered]
set_multicycle_path -hold 1 -from $last_pair -to [all_registers -edge_triggered]

# The reader of CODE, GAINQ and DONE is not designed yet. It is clocked from
# CLK through a tree of its own, whose delay is left for its setup. CODE and
# GAINQ load half a cycle before DONE rises and hold for the whole next
# conversion, and the reader takes them at the edge where it first sees DONE
# high.
set_output_delay -clock clk 0 [get_ports {code[*] gainq[*] done}]
set_multicycle_path -setup 2 -to [get_ports {code[*] gainq[*]}]
set_multicycle_path -hold 1 -to [get_ports {code[*] gainq[*]}]
set_load 0.0020 [get_ports {code[*] gainq[*] done}]  ;# buf_1

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
