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
* land up to one 50 ps step late.
Ain [clk rst_src outp outn gain1_src gain0_src] [clk_d rst_d outp_d outn_d gain1_d gain0_d] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={bridge_delay} fall_delay={bridge_delay})

* The Verilated latches have no tree, so their clock takes its delay here
Atree clk_d clk_latch tree_path
.model tree_path d_buffer(rise_delay={rest(ctrl_tree_rise-bridge_delay-early_rise)}
+ fall_delay={rest(ctrl_tree_fall-bridge_delay-early_fall)} input_load=1f)

* CONTROLLER
Actrl [clk_latch rst_d outp_d outn_d gain1_d gain0_d]
+ [code8_q code7_q code6_q code5_q code4_q code3_q code2_q code1_q code0_q done_q
+  high9_q low9_q sample_q clkc_q
+  dp14_q dp13_q dp12_q dp11_q dp10_q dp9_q dp8_q dp7_q dp6_q dp5_q dp4_q dp3_q dp2_q dp1_q
+  dn14_q dn13_q dn12_q dn11_q dn10_q dn9_q dn8_q dn7_q dn6_q dn5_q dn4_q dn3_q dn2_q dn1_q
+  sell_q
+  dpb14_q dpb13_q dpb12_q dpb11_q dpb10_q dpb9_q dpb8_q dpb7_q dpb6_q dpb5_q dpb4_q dpb3_q dpb2_q dpb1_q
+  dnb14_q dnb13_q dnb12_q dnb11_q dnb10_q dnb9_q dnb8_q dnb7_q dnb6_q dnb5_q dnb4_q dnb3_q dnb2_q dnb1_q
+  gainq1_q gainq0_q] controller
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
Asell sell_q sell sell_path
Againq1 gainq1_q gainq1 code_path
Againq0 gainq0_q gainq0 code_path
Adpb14 dpb14_q dpb14 line_path
Adpb13 dpb13_q dpb13 line_path
Adpb12 dpb12_q dpb12 line_path
Adpb11 dpb11_q dpb11 line_path
Adpb10 dpb10_q dpb10 line_path
Adpb9 dpb9_q dpb9 line_path
Adpb8 dpb8_q dpb8 line_path
Adpb7 dpb7_q dpb7 line_path
Adpb6 dpb6_q dpb6 line_path
Adpb5 dpb5_q dpb5 line_path
Adpb4 dpb4_q dpb4 line_path
Adpb3 dpb3_q dpb3 line_path
Adpb2 dpb2_q dpb2 line_path
Adpb1 dpb1_q dpb1 line_path
Adnb14 dnb14_q dnb14 line_path
Adnb13 dnb13_q dnb13 line_path
Adnb12 dnb12_q dnb12 line_path
Adnb11 dnb11_q dnb11 line_path
Adnb10 dnb10_q dnb10 line_path
Adnb9 dnb9_q dnb9 line_path
Adnb8 dnb8_q dnb8 line_path
Adnb7 dnb7_q dnb7 line_path
Adnb6 dnb6_q dnb6 line_path
Adnb5 dnb5_q dnb5 line_path
Adnb4 dnb4_q dnb4 line_path
Adnb3 dnb3_q dnb3 line_path
Adnb2 dnb2_q dnb2 line_path
Adnb1 dnb1_q dnb1 line_path
.model sample_path d_buffer(rise_delay={rest(ctrl_sample_rise+early_fall-model_delay-edge/2)}
+ fall_delay={rest(ctrl_sample_fall+early_fall-model_delay-edge/2)} input_load=1f)
.model sell_path d_buffer(rise_delay={rest(ctrl_sell_rise+early_fall-model_delay-edge/2)}
+ fall_delay={rest(ctrl_sell_fall+early_fall-model_delay-edge/2)} input_load=1f)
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
Aout [sample clkc_out sell dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1
+     dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1
+     dpb14 dpb13 dpb12 dpb11 dpb10 dpb9 dpb8 dpb7 dpb6 dpb5 dpb4 dpb3 dpb2 dpb1
+     dnb14 dnb13 dnb12 dnb11 dnb10 dnb9 dnb8 dnb7 dnb6 dnb5 dnb4 dnb3 dnb2 dnb1]
+    [sample_a clkc_a sell_a dp14_a dp13_a dp12_a dp11_a dp10_a dp9_a dp8_a dp7_a dp6_a dp5_a dp4_a dp3_a dp2_a dp1_a
+     dn14_a dn13_a dn12_a dn11_a dn10_a dn9_a dn8_a dn7_a dn6_a dn5_a dn4_a dn3_a dn2_a dn1_a
+     dpb14_a dpb13_a dpb12_a dpb11_a dpb10_a dpb9_a dpb8_a dpb7_a dpb6_a dpb5_a dpb4_a dpb3_a dpb2_a dpb1_a
+     dnb14_a dnb13_a dnb12_a dnb11_a dnb10_a dnb9_a dnb8_a dnb7_a dnb6_a dnb5_a dnb4_a dnb3_a dnb2_a dnb1_a] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise={edge} t_fall={edge})
