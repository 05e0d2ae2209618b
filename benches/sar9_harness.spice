* SUPPLIES
* VREFL is VREF over the root of two, for the +3 and +9 dB steps
.param vrefl=0.636
Vvdd vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}
Vvref vref_src 0 {vref}
Rref vref_src vref 10
Vvrefl vrefl_src 0 {vrefl}
Rrefl vrefl_src vrefl 10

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

* CONTROLLER INPUT LOAD
* The routed net from each comparator output to its 15 latches, pins and
* wire, from the flow, so that the comparator's buf_4 drives what it will
Coutp outp 0 {ctrl_input_load}
Coutn outn 0 {ctrl_input_load}

* CONVERTER
xana vdd 0 vref vrefl vinp vinn clkc_a sample_a sell_a
+ dp14_a dp13_a dp12_a dp11_a dp10_a dp9_a dp8_a dp7_a dp6_a dp5_a dp4_a dp3_a dp2_a dp1_a
+ dn14_a dn13_a dn12_a dn11_a dn10_a dn9_a dn8_a dn7_a dn6_a dn5_a dn4_a dn3_a dn2_a dn1_a
+ dpb14_a dpb13_a dpb12_a dpb11_a dpb10_a dpb9_a dpb8_a dpb7_a dpb6_a dpb5_a dpb4_a dpb3_a dpb2_a dpb1_a
+ dnb14_a dnb13_a dnb12_a dnb11_a dnb10_a dnb9_a dnb8_a dnb7_a dnb6_a dnb5_a dnb4_a dnb3_a dnb2_a dnb1_a
+ outp outn sar9_analog
