* CONVERTER
xana vdd 0 vref vrefl vinp vinn clkc sample sell
+ dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1
+ dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1
+ dpb14 dpb13 dpb12 dpb11 dpb10 dpb9 dpb8 dpb7 dpb6 dpb5 dpb4 dpb3 dpb2 dpb1
+ dnb14 dnb13 dnb12 dnb11 dnb10 dnb9 dnb8 dnb7 dnb6 dnb5 dnb4 dnb3 dnb2 dnb1
+ outp outn sar9_analog

* SUPPLIES
Vvdd vdd 0 {vdd}
Vbench vdd_bench 0 {vdd}
Vvref vref_src 0 {vref}
Rref vref_src vref 10
Vvrefl vrefl_src 0 0.636
Rrefl vrefl_src vrefl 10

* GAIN STEP
* The run's wrapper sets low_reference (VREFL on the rail) and b_moves (array B
* switches with array A). Array B's lines follow A's or stay in their sampling
* state, as the controller drives them.
Vsell sell 0 {low_reference*vdd}

* INPUTS AT VCM
Vcm vcm 0 {vcm}
Rinp vcm vinp 100
Rinn vcm vinn 100

* TOP FIXTURE
* The tops float while SAMPLE is low, so 10 Gohm to vcm gives them an operating point for
* the .ac. Over a conversion it moves a top by less than a microvolt.
Rfixp xana.topp vcm 10g
Rfixn xana.topn vcm 10g
Iacp 0 xana.topp DC 0 AC 0
Iacn 0 xana.topn DC 0 AC 0
.csparam ac_frequency=1e6

* OPERATING POINT
* The switches' pull-down node starts at ground, as in hold. Without it the operating
* point at ff_cold falls back on gmin stepping, some 500 iterations each time.
.nodeset v(xana.xswitchp.npull)=0 v(xana.xswitchn.npull)=0

* SCHEDULE
* Two conversions, A with decisions 1,0,1,0,1,0,1,0 and B with 0,1,0,1,0,1,0,1. Between them
* the lines return to their sampling state, so each of the 28 lines moves exactly once.
* A slot and the gap after SAMPLE's fall are a clock cycle each, so the tops have settled from
* the switch's release before the first edge.
.param cycle=4.1667n edge=200p track=12.5n slot={cycle} gap={cycle}
.param rise_a=1n hold_a={rise_a+track} first_a={hold_a+gap}
.param back={first_a+8*slot} hold_b={back+track} first_b={hold_b+gap}
.param tstop={first_b+8*slot+100p}
.param da1={first_a} da2={first_a+slot} da3={first_a+2*slot} da4={first_a+3*slot}
.param da5={first_a+4*slot} da6={first_a+5*slot} da7={first_a+6*slot} da8={first_a+7*slot}
.param db1={first_b} db2={first_b+slot} db3={first_b+2*slot} db4={first_b+3*slot}
.param db5={first_b+4*slot} db6={first_b+5*slot} db7={first_b+6*slot} db8={first_b+7*slot}
.csparam slot={slot}
.csparam edge={edge}
.csparam first_a={first_a}
.csparam first_b={first_b}
.csparam tstop={tstop}

* COMPARATOR CLOCK
* CLKC stays low, so the comparator stays in reset as at every decision instant.
Vclkc clkc_src 0 0
xclkcbuf clkc_src 0 0 vdd_bench vdd_bench clkc sky130_fd_sc_hd__clkbuf_4

* SAMPLE
Vsample sample 0 PWL(0 0 {rise_a} 0 {rise_a+edge} {vdd} {hold_a} {vdd} {hold_a+edge} 0
+ {back} 0 {back+edge} {vdd} {hold_b} {vdd} {hold_b+edge} 0)

* DRIVER LINES
* Every line is low in its sampling state, and the b halves' inverting cells keep their plates
* at ground there.
* Pattern A
Vdp14 dp14 0 PWL(0 0 {da1} 0 {da1+edge} {vdd} {back} {vdd} {back+edge} 0)
Vdn13 dn13 0 PWL(0 0 {da1} 0 {da1+edge} {vdd} {back} {vdd} {back+edge} 0)
Vdn12 dn12 0 PWL(0 0 {da2} 0 {da2+edge} {vdd} {back} {vdd} {back+edge} 0)
Vdp11 dp11 0 PWL(0 0 {da2} 0 {da2+edge} {vdd} {back} {vdd} {back+edge} 0)
Vdp10 dp10 0 PWL(0 0 {da3} 0 {da3+edge} {vdd} {back} {vdd} {back+edge} 0)
Vdn9 dn9 0 PWL(0 0 {da3} 0 {da3+edge} {vdd} {back} {vdd} {back+edge} 0)
Vdn8 dn8 0 PWL(0 0 {da4} 0 {da4+edge} {vdd} {back} {vdd} {back+edge} 0)
Vdp7 dp7 0 PWL(0 0 {da4} 0 {da4+edge} {vdd} {back} {vdd} {back+edge} 0)
Vdp6 dp6 0 PWL(0 0 {da5} 0 {da5+edge} {vdd} {back} {vdd} {back+edge} 0)
Vdn5 dn5 0 PWL(0 0 {da5} 0 {da5+edge} {vdd} {back} {vdd} {back+edge} 0)
Vdn4 dn4 0 PWL(0 0 {da6} 0 {da6+edge} {vdd} {back} {vdd} {back+edge} 0)
Vdp3 dp3 0 PWL(0 0 {da6} 0 {da6+edge} {vdd} {back} {vdd} {back+edge} 0)
Vdp2 dp2 0 PWL(0 0 {da7} 0 {da7+edge} {vdd} {back} {vdd} {back+edge} 0)
Vdn1 dn1 0 PWL(0 0 {da8} 0 {da8+edge} {vdd} {back} {vdd} {back+edge} 0)
* Pattern B
Vdn14 dn14 0 PWL(0 0 {db1} 0 {db1+edge} {vdd})
Vdp13 dp13 0 PWL(0 0 {db1} 0 {db1+edge} {vdd})
Vdp12 dp12 0 PWL(0 0 {db2} 0 {db2+edge} {vdd})
Vdn11 dn11 0 PWL(0 0 {db2} 0 {db2+edge} {vdd})
Vdn10 dn10 0 PWL(0 0 {db3} 0 {db3+edge} {vdd})
Vdp9 dp9 0 PWL(0 0 {db3} 0 {db3+edge} {vdd})
Vdp8 dp8 0 PWL(0 0 {db4} 0 {db4+edge} {vdd})
Vdn7 dn7 0 PWL(0 0 {db4} 0 {db4+edge} {vdd})
Vdn6 dn6 0 PWL(0 0 {db5} 0 {db5+edge} {vdd})
Vdp5 dp5 0 PWL(0 0 {db5} 0 {db5+edge} {vdd})
Vdp4 dp4 0 PWL(0 0 {db6} 0 {db6+edge} {vdd})
Vdn3 dn3 0 PWL(0 0 {db6} 0 {db6+edge} {vdd})
Vdn2 dn2 0 PWL(0 0 {db7} 0 {db7+edge} {vdd})
Vdp1 dp1 0 PWL(0 0 {db8} 0 {db8+edge} {vdd})

* ARRAY B LINES
Bdpb14 dpb14 0 V={b_moves}*v(dp14)
Bdpb13 dpb13 0 V={b_moves}*v(dp13)
Bdpb12 dpb12 0 V={b_moves}*v(dp12)
Bdpb11 dpb11 0 V={b_moves}*v(dp11)
Bdpb10 dpb10 0 V={b_moves}*v(dp10)
Bdpb9 dpb9 0 V={b_moves}*v(dp9)
Bdpb8 dpb8 0 V={b_moves}*v(dp8)
Bdpb7 dpb7 0 V={b_moves}*v(dp7)
Bdpb6 dpb6 0 V={b_moves}*v(dp6)
Bdpb5 dpb5 0 V={b_moves}*v(dp5)
Bdpb4 dpb4 0 V={b_moves}*v(dp4)
Bdpb3 dpb3 0 V={b_moves}*v(dp3)
Bdpb2 dpb2 0 V={b_moves}*v(dp2)
Bdpb1 dpb1 0 V={b_moves}*v(dp1)
Bdnb14 dnb14 0 V={b_moves}*v(dn14)
Bdnb13 dnb13 0 V={b_moves}*v(dn13)
Bdnb12 dnb12 0 V={b_moves}*v(dn12)
Bdnb11 dnb11 0 V={b_moves}*v(dn11)
Bdnb10 dnb10 0 V={b_moves}*v(dn10)
Bdnb9 dnb9 0 V={b_moves}*v(dn9)
Bdnb8 dnb8 0 V={b_moves}*v(dn8)
Bdnb7 dnb7 0 V={b_moves}*v(dn7)
Bdnb6 dnb6 0 V={b_moves}*v(dn6)
Bdnb5 dnb5 0 V={b_moves}*v(dn5)
Bdnb4 dnb4 0 V={b_moves}*v(dn4)
Bdnb3 dnb3 0 V={b_moves}*v(dn3)
Bdnb2 dnb2 0 V={b_moves}*v(dn2)
Bdnb1 dnb1 0 V={b_moves}*v(dn1)

.control
set num_threads=1
* Device bypass, KLU and the looser truncation tolerance cut the time of this deck to a
* fifth and move no step or settled share by more than 0.01 LSB against a run at a 20 ps
* step. Gear integration is used because the trapezoidal rule leaves the floating tops
* ringing by 0.4 mV from step to step once nothing switches and the step grows to 1 ns.
option bypass=1 klu trtol=12 method=gear

* LOADED TOP CAPACITANCE
* 1 A into one top while the other is held at vcm, as the array's weight bench holds it
print ac_frequency
alter Rfixn = 1
alter @Iacp[acmag] = 1
ac lin 1 $&ac_frequency $&ac_frequency
let top_p_real = real(v(xana.topp))
let top_p_imag = imag(v(xana.topp))
print top_p_real
print top_p_imag
alter Rfixn = 10g
alter Rfixp = 1
alter @Iacp[acmag] = 0
alter @Iacn[acmag] = 1
ac lin 1 $&ac_frequency $&ac_frequency
let top_n_real = real(v(xana.topn))
let top_n_imag = imag(v(xana.topn))
print top_n_real
print top_n_imag
alter Rfixp = 10g
alter @Iacn[acmag] = 0

* STEPS
* The step is held to 250 ps. With both arrays the rail recovers over about
* 2 ns, and at 1 ns steps the tops' tail between points read as no settling.
print slot
print edge
print first_a
print first_b
save v(xana.topp) v(xana.topn) v(xana.vrefd)
tran 50p $&tstop 0 250p
set wr_singlescale
set wr_vecnames
let topp = v(xana.topp)
let topn = v(xana.topn)
let vref_node = v(xana.vrefd)
wrdata dac_steps.txt topp topn vref_node
.endc
