* The logic delay is the slow-corner latch path: and3_1 (0.28 ns) plus dlxtp_1
* GATE to Q (0.79 ns), rising, from OpenSTA with the kit's ss_n40C_1v60 Liberty
* at 10 fF. It is split as 0.02 ns in the input bridge, 0.95 ns in the
* controller and 0.1 ns to the 50 % point of the output edge.
Ain [clk rst_src outp outn] [clk_d rst_d outp_d outn_d] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)

Actrl [clk_d rst_d outp_d outn_d]
+ [code8 code7 code6 code5 code4 code3 code2 code1 code0 done
+  sample conv dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+  dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0] controller
.model controller d_cosim(simulation="$ROOT/build/sar_ctrl.so" delay=0.95n)
