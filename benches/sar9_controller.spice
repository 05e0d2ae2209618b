* DELAYS
* Each output reaches its node at CLK's 50 % point at the controller's pin,
* plus the tree's insertion delay of the launching edge, plus the flow's
* figure for its group. A line counts from OUTP or OUTN instead. The fixed
* pieces below are taken out of each buffer so that the sums are exact.
.include $ROOT/benches/ctrl_delays.spice
.param bridge_delay=10p model_delay=10p edge=200p

* CLKC leaves the gate almost with the latches' clock, sooner than the model's
* delay and half an edge allow. The model's clock therefore runs early by the
* shortfall of each edge, and the groups it launches wait that much longer.
* Its latches close up to 0.11 ns early, which can only add undecided decisions.
.param clkc_wait_rise={max(0, ctrl_clkc_rise-model_delay-edge/2)}
.param clkc_wait_fall={max(0, ctrl_clkc_fall-model_delay-edge/2)}
.param early_rise={clkc_wait_rise-(ctrl_clkc_rise-model_delay-edge/2)}
.param early_fall={clkc_wait_fall-(ctrl_clkc_fall-model_delay-edge/2)}

* A remainder below zero turns into the square root of a negative number,
* which XSPICE rejects as a bad value, so the run stops instead of clamping.
.func rest(x) {x >= 0 ? x : sqrt(x)}

* INPUTS
* The bridge acts at the first time point past mid-supply, so an arrival can
* land up to one 20 ps step late.
Ain [clk rst_src outp outn] [clk_d rst_d outp_d outn_d] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={bridge_delay} fall_delay={bridge_delay})

* The Verilated latches have no tree, so their clock takes its delay here
Atree clk_d clk_latch tree_path
.model tree_path d_buffer(rise_delay={rest(ctrl_tree_rise-bridge_delay-early_rise)}
+ fall_delay={rest(ctrl_tree_fall-bridge_delay-early_fall)} input_load=1f)

* CONTROLLER
Actrl [clk_latch rst_d outp_d outn_d]
+ [code8_q code7_q code6_q code5_q code4_q code3_q code2_q code1_q code0_q done_q
+  high9_q low9_q sample_q clkc_q
+  dp14_q dp13_q dp12_q dp11_q dp10_q dp9_q dp8_q dp7_q dp6_q dp5_q dp4_q dp3_q dp2_q dp1_q
+  dn14_q dn13_q dn12_q dn11_q dn10_q dn9_q dn8_q dn7_q dn6_q dn5_q dn4_q dn3_q dn2_q dn1_q] controller
.model controller d_cosim(simulation="$ROOT/build/sar_ctrl.so" delay={model_delay})

* OUTPUT GROUPS
Asample sample_q sample sample_path
Aclkc clkc_q clkc_out clkc_path
Adone done_q done done_path
Acode8 code8_q code8 code_path
Acode7 code7_q code7 code_path
Acode6 code6_q code6 code_path
Acode5 code5_q code5 code_path
Acode4 code4_q code4 code_path
Acode3 code3_q code3 code_path
Acode2 code2_q code2 code_path
Acode1 code1_q code1 code_path
Acode0 code0_q code0 code_path
Ahigh9 high9_q high9 last_path
Alow9 low9_q low9 last_path
Adp14 dp14_q dp14 line_path
Adp13 dp13_q dp13 line_path
Adp12 dp12_q dp12 line_path
Adp11 dp11_q dp11 line_path
Adp10 dp10_q dp10 line_path
Adp9 dp9_q dp9 line_path
Adp8 dp8_q dp8 line_path
Adp7 dp7_q dp7 line_path
Adp6 dp6_q dp6 line_path
Adp5 dp5_q dp5 line_path
Adp4 dp4_q dp4 line_path
Adp3 dp3_q dp3 line_path
Adp2 dp2_q dp2 line_path
Adp1 dp1_q dp1 line_path
Adn14 dn14_q dn14 line_path
Adn13 dn13_q dn13 line_path
Adn12 dn12_q dn12 line_path
Adn11 dn11_q dn11 line_path
Adn10 dn10_q dn10 line_path
Adn9 dn9_q dn9 line_path
Adn8 dn8_q dn8 line_path
Adn7 dn7_q dn7 line_path
Adn6 dn6_q dn6 line_path
Adn5 dn5_q dn5 line_path
Adn4 dn4_q dn4 line_path
Adn3 dn3_q dn3 line_path
Adn2 dn2_q dn2 line_path
Adn1 dn1_q dn1 line_path
.model sample_path d_buffer(rise_delay={rest(ctrl_sample_rise+early_fall-model_delay-edge/2)}
+ fall_delay={rest(ctrl_sample_fall+early_fall-model_delay-edge/2)} input_load=1f)
.model clkc_path d_buffer(rise_delay={clkc_wait_rise} fall_delay={clkc_wait_fall} input_load=1f)
.model line_path d_buffer(rise_delay={rest(ctrl_line_rise-bridge_delay-model_delay-edge/2)}
+ fall_delay={rest(ctrl_line_fall-bridge_delay-model_delay-edge/2)} input_load=1f)

* CODE, DONE and decision 9's pair stay digital, so their events are the 50 % points
.model code_path d_buffer(rise_delay={rest(ctrl_code_rise+early_fall-model_delay)}
+ fall_delay={rest(ctrl_code_fall+early_fall-model_delay)} input_load=1f)
.model done_path d_buffer(rise_delay={rest(ctrl_done_rise+early_rise-model_delay)}
+ fall_delay={rest(ctrl_done_fall+early_rise-model_delay)} input_load=1f)
.model last_path d_buffer(rise_delay={rest(ctrl_line_rise-bridge_delay-model_delay)}
+ fall_delay={rest(ctrl_line_fall-bridge_delay-model_delay)} input_load=1f)

* PORTS
Aout [sample clkc_out dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1
+     dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1]
+    [sample_a clkc_a dp14_a dp13_a dp12_a dp11_a dp10_a dp9_a dp8_a dp7_a dp6_a dp5_a dp4_a dp3_a dp2_a dp1_a
+     dn14_a dn13_a dn12_a dn11_a dn10_a dn9_a dn8_a dn7_a dn6_a dn5_a dn4_a dn3_a dn2_a dn1_a] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise={edge} t_fall={edge})
