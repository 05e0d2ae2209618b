* The path from OUTP or OUTN to a DAC line is the flow bench's slow-corner
* path, 2.554 ns in its routed run at ss_n40C_1v60 with the 5 % derate
* (attempt 5 of 2026-12-21: input buffer, and2_1, dlxtp_1 D to Q, inv_1 and
* the output buffer into buf_16), used at every corner. It is split as
* 0.02 ns in the input bridge, 0.95 ns in the controller, 1.484 ns in the
* line buffers below and 0.1 ns to the 50 % point of the output edge.
*
* SAMPLE, CONV, CODE and DONE leave 0.95 ns after their clock edge. The flow
* has CONV up to about 2.6 ns after CLK falls at ss_n40C_1v60, which would cut
* a CLKC pulse, and that miss is the open flow_setup row.
Ain [clk rst_src outp outn] [clk_d rst_d outp_d outn_d] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)

Actrl [clk_d rst_d outp_d outn_d]
+ [code8 code7 code6 code5 code4 code3 code2 code1 code0 done
+  sample conv dp14_q dp13_q dp12_q dp11_q dp10_q dp9_q dp8_q dp7_q dp6_q dp5_q dp4_q dp3_q dp2_q dp1_q dp0
+  dn14_q dn13_q dn12_q dn11_q dn10_q dn9_q dn8_q dn7_q dn6_q dn5_q dn4_q dn3_q dn2_q dn1_q dn0] controller
.model controller d_cosim(simulation="$ROOT/build/sar_ctrl.so" delay=0.95n)

* LINE PATH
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
.model line_path d_buffer(rise_delay=1.484n fall_delay=1.484n input_load=1f)
