refmux: sar9_refmux with sar9_decap and both arrays' drivers on VREFD, switch resistance and reference change

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref_ext 0 {vref}
Rref vref_ext vref 10
Vrefl vrefl_ext 0 {vref/sqrt(2)}
Rrefl vrefl_ext vrefl 10
Vcm vcm 0 {vcm}

* SELL
* sel holds SELL for the two small-signal runs. The transient keeps sel at 0, and its PWL
* moves the rail to VREFL at 2 ns and back to VREF at 16 ns, each followed by a whole
* sampling phase.
.param sel = 0
Vselstatic sel_mid 0 {sel*vdd}
Vsel sel_in sel_mid PWL(0 0 2n 0 2.1n {vdd} 16n {vdd} 16.1n 0)
Xbufsel sel_in 0 0 vdd vdd sell sky130_fd_sc_hd__buf_2

* MUX AND RAIL
Xmux vdd 0 vref vrefl vrefd sell sar9_refmux
Xdecap vrefd 0 sar9_decap
Itest 0 vrefd DC 0 AC 1

* DRIVERS AND ARRAYS
* Sampling state: the a halves and monotonic lines on the rail, the b halves at ground.
Xcellon 0 0 0 vdd vdd lines_low sky130_fd_sc_hd__buf_16
Xcelloff vdd 0 0 vdd vdd lines_high sky130_fd_sc_hd__buf_16
Xdrvp vdd vrefd 0 lines_low lines_high lines_low lines_high lines_low lines_high lines_low lines_high
+ lines_low lines_high lines_low lines_high lines_low lines_low
+ bp14 bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 sar9_drv
Xdrvn vdd vrefd 0 lines_low lines_high lines_low lines_high lines_low lines_high lines_low lines_high
+ lines_low lines_high lines_low lines_high lines_low lines_low
+ bn14 bn13 bn12 bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 sar9_drv
Xcdac topp topn bp14 bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1
+ bn14 bn13 bn12 bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 0 sar9_cdac
* Array B with its own pair of drivers.
Xdrvpb vdd vrefd 0 lines_low lines_high lines_low lines_high lines_low lines_high lines_low lines_high
+ lines_low lines_high lines_low lines_high lines_low lines_low
+ bpb14 bpb13 bpb12 bpb11 bpb10 bpb9 bpb8 bpb7 bpb6 bpb5 bpb4 bpb3 bpb2 bpb1 sar9_drv
Xdrvnb vdd vrefd 0 lines_low lines_high lines_low lines_high lines_low lines_high lines_low lines_high
+ lines_low lines_high lines_low lines_high lines_low lines_low
+ bnb14 bnb13 bnb12 bnb11 bnb10 bnb9 bnb8 bnb7 bnb6 bnb5 bnb4 bnb3 bnb2 bnb1 sar9_drv
Xcdacb topp topn bpb14 bpb13 bpb12 bpb11 bpb10 bpb9 bpb8 bpb7 bpb6 bpb5 bpb4 bpb3 bpb2 bpb1
+ bnb14 bnb13 bnb12 bnb11 bnb10 bnb9 bnb8 bnb7 bnb6 bnb5 bnb4 bnb3 bnb2 bnb1 0 sar9_cdacb

* TRACKING TOPS
* The rail moves while the converter samples. An nfet_01v8_lvt of about 32 ohm on each top stands
* in for the two sampling switches, behind the 100 ohm source.
Cswp topp 0 24f
Ccompp topp 0 25f
Cswn topn 0 24f
Ccompn topn 0 25f
Rsrcp vcm srcp 100
Rsrcn vcm srcn 100
Xtrackp srcp vdd topp 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=440 nf=44 ad=66 as=66 pd=528 ps=528
Xtrackn srcn vdd topn 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=440 nf=44 ad=66 as=66 pd=528 ps=528

.control
set num_threads=1

* SWITCH RESISTANCE
* Itest's current returns through the 10 ohm feed, so the feed's voltage gives the switch's current.
ac lin 1 1meg 1meg
let ron_vref_ohm = mag(v(vref) - v(vrefd)) / mag(v(vref) / 10)
print ron_vref_ohm
alterparam sel = 1
reset
ac lin 1 1meg 1meg
let ron_vrefl_ohm = mag(v(vrefl) - v(vrefd)) / mag(v(vrefl) / 10)
print ron_vrefl_ohm

* REFERENCE CHANGE
alterparam sel = 0
reset
save v(sell) v(vrefd) v(xmux.gh) v(xmux.gl) v(vref_ext) v(vrefl_ext)
tran 5p 29.5n 0 10p
wrdata change.txt v(sell) v(vrefd) v(xmux.gh) v(xmux.gl) v(vref_ext) v(vrefl_ext)
.endc
.end
