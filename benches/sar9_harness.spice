* SUPPLIES
Vvdd vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}
Vvref vref_src 0 {vref}
Rref vref_src vref 10

* INPUT SOURCE IMPEDANCE
Rinp inp_src vinp 100
Rinn inn_src vinn 100

* CLOCK
* 240 MHz with 100 ps edges, through a kit buffer on the bench's own supply
Vclk clk_src 0 PULSE(0 {vdd} 1n 100p 100p 1.9833n 4.1667n)
xclkbuf clk_src 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4
Vrst rst_src 0 PWL(0 0 5n 0 5.2n {vdd})

* CONTROLLER
.include $ROOT/benches/sar9_controller.spice

* DP0 and DN0 of the controller stay unconnected, because the scale dummy unit
* they drove is left out of the array.
Aout [sample conv dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1
+     dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1]
+    [sample_a conv_a dp14_a dp13_a dp12_a dp11_a dp10_a dp9_a dp8_a dp7_a dp6_a dp5_a dp4_a dp3_a dp2_a dp1_a
+     dn14_a dn13_a dn12_a dn11_a dn10_a dn9_a dn8_a dn7_a dn6_a dn5_a dn4_a dn3_a dn2_a dn1_a] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p)

* CONVERTER
xana vdd 0 vref vinp vinn clk sample_a conv_a
+ dp14_a dp13_a dp12_a dp11_a dp10_a dp9_a dp8_a dp7_a dp6_a dp5_a dp4_a dp3_a dp2_a dp1_a
+ dn14_a dn13_a dn12_a dn11_a dn10_a dn9_a dn8_a dn7_a dn6_a dn5_a dn4_a dn3_a dn2_a dn1_a
+ outp outn sar9_analog
