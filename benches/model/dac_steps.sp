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
* the switch's release before the first edge. The pair of conversions runs four times, once
* for each rail and for array B switching or held: both arrays on VREF, array A alone on
* VREF, both on VREFL and array A alone on VREFL.
.param cycle=4.1667n edge=200p track=12.5n slot={cycle} gap={cycle}
.param rise_a=1n hold_a={rise_a+track} first_a={hold_a+gap}
.param back={first_a+8*slot} hold_b={back+track} first_b={hold_b+gap}
.param pair={first_b+8*slot-rise_a}
.param tstop={first_b+3*pair+8*slot+100p}
.param da1={first_a} da2={first_a+slot} da3={first_a+2*slot} da4={first_a+3*slot}
.param da5={first_a+4*slot} da6={first_a+5*slot} da7={first_a+6*slot} da8={first_a+7*slot}
.param db1={first_b} db2={first_b+slot} db3={first_b+2*slot} db4={first_b+3*slot}
.param db5={first_b+4*slot} db6={first_b+5*slot} db7={first_b+6*slot} db8={first_b+7*slot}
.csparam slot={slot}
.csparam edge={edge}
.csparam first_a={first_a}
.csparam first_b={first_b}
.csparam pair={pair}
.csparam tstop={tstop}

* GAIN STEP
* Array B's lines follow A's in the first and third pair and stay in their sampling state
* in the others, as the controller drives them, and SELL puts the rail on VREFL from the
* third pair on. Both change at the start of a pair's first track, with every line low.
.param change={rise_a+track/2}
Vmoves moves 0 PWL(0 1 {change+pair} 1 {change+pair+edge} 0 {change+2*pair} 0
+ {change+2*pair+edge} 1 {change+3*pair} 1 {change+3*pair+edge} 0)
Vsell sell 0 PWL(0 0 {change+2*pair} 0 {change+2*pair+edge} {vdd})

* COMPARATOR CLOCK
* CLKC stays low, so the comparator stays in reset as at every decision instant.
Vclkc clkc_src 0 0
xclkcbuf clkc_src 0 0 vdd_bench vdd_bench clkc sky130_fd_sc_hd__clkbuf_4

* SAMPLE
Vsample sample 0 PWL(0 0 {rise_a} 0 {rise_a+edge} {vdd} {hold_a} {vdd} {hold_a+edge} 0
+ {back} 0 {back+edge} {vdd} {hold_b} {vdd} {hold_b+edge} 0
+ {rise_a+pair} 0 {rise_a+pair+edge} {vdd} {hold_a+pair} {vdd} {hold_a+pair+edge} 0
+ {back+pair} 0 {back+pair+edge} {vdd} {hold_b+pair} {vdd} {hold_b+pair+edge} 0
+ {rise_a+2*pair} 0 {rise_a+2*pair+edge} {vdd} {hold_a+2*pair} {vdd} {hold_a+2*pair+edge} 0
+ {back+2*pair} 0 {back+2*pair+edge} {vdd} {hold_b+2*pair} {vdd} {hold_b+2*pair+edge} 0
+ {rise_a+3*pair} 0 {rise_a+3*pair+edge} {vdd} {hold_a+3*pair} {vdd} {hold_a+3*pair+edge} 0
+ {back+3*pair} 0 {back+3*pair+edge} {vdd} {hold_b+3*pair} {vdd} {hold_b+3*pair+edge} 0)

* DRIVER LINES
* Every line is low in its sampling state, and the b halves' inverting cells keep their plates
* at ground there. Each pattern repeats with the pair of conversions.
* Pattern A
Vdp14 dp14 0 PULSE(0 {vdd} {da1} {edge} {edge} {back-da1-edge} {pair})
Vdn13 dn13 0 PULSE(0 {vdd} {da1} {edge} {edge} {back-da1-edge} {pair})
Vdn12 dn12 0 PULSE(0 {vdd} {da2} {edge} {edge} {back-da2-edge} {pair})
Vdp11 dp11 0 PULSE(0 {vdd} {da2} {edge} {edge} {back-da2-edge} {pair})
Vdp10 dp10 0 PULSE(0 {vdd} {da3} {edge} {edge} {back-da3-edge} {pair})
Vdn9 dn9 0 PULSE(0 {vdd} {da3} {edge} {edge} {back-da3-edge} {pair})
Vdn8 dn8 0 PULSE(0 {vdd} {da4} {edge} {edge} {back-da4-edge} {pair})
Vdp7 dp7 0 PULSE(0 {vdd} {da4} {edge} {edge} {back-da4-edge} {pair})
Vdp6 dp6 0 PULSE(0 {vdd} {da5} {edge} {edge} {back-da5-edge} {pair})
Vdn5 dn5 0 PULSE(0 {vdd} {da5} {edge} {edge} {back-da5-edge} {pair})
Vdn4 dn4 0 PULSE(0 {vdd} {da6} {edge} {edge} {back-da6-edge} {pair})
Vdp3 dp3 0 PULSE(0 {vdd} {da6} {edge} {edge} {back-da6-edge} {pair})
Vdp2 dp2 0 PULSE(0 {vdd} {da7} {edge} {edge} {back-da7-edge} {pair})
Vdn1 dn1 0 PULSE(0 {vdd} {da8} {edge} {edge} {back-da8-edge} {pair})
* Pattern B
Vdn14 dn14 0 PULSE(0 {vdd} {db1} {edge} {edge} {pair+rise_a-db1-edge} {pair})
Vdp13 dp13 0 PULSE(0 {vdd} {db1} {edge} {edge} {pair+rise_a-db1-edge} {pair})
Vdp12 dp12 0 PULSE(0 {vdd} {db2} {edge} {edge} {pair+rise_a-db2-edge} {pair})
Vdn11 dn11 0 PULSE(0 {vdd} {db2} {edge} {edge} {pair+rise_a-db2-edge} {pair})
Vdn10 dn10 0 PULSE(0 {vdd} {db3} {edge} {edge} {pair+rise_a-db3-edge} {pair})
Vdp9 dp9 0 PULSE(0 {vdd} {db3} {edge} {edge} {pair+rise_a-db3-edge} {pair})
Vdp8 dp8 0 PULSE(0 {vdd} {db4} {edge} {edge} {pair+rise_a-db4-edge} {pair})
Vdn7 dn7 0 PULSE(0 {vdd} {db4} {edge} {edge} {pair+rise_a-db4-edge} {pair})
Vdn6 dn6 0 PULSE(0 {vdd} {db5} {edge} {edge} {pair+rise_a-db5-edge} {pair})
Vdp5 dp5 0 PULSE(0 {vdd} {db5} {edge} {edge} {pair+rise_a-db5-edge} {pair})
Vdp4 dp4 0 PULSE(0 {vdd} {db6} {edge} {edge} {pair+rise_a-db6-edge} {pair})
Vdn3 dn3 0 PULSE(0 {vdd} {db6} {edge} {edge} {pair+rise_a-db6-edge} {pair})
Vdn2 dn2 0 PULSE(0 {vdd} {db7} {edge} {edge} {pair+rise_a-db7-edge} {pair})
Vdp1 dp1 0 PULSE(0 {vdd} {db8} {edge} {edge} {pair+rise_a-db8-edge} {pair})

* ARRAY B LINES
Bdpb14 dpb14 0 V=v(moves)*v(dp14)
Bdpb13 dpb13 0 V=v(moves)*v(dp13)
Bdpb12 dpb12 0 V=v(moves)*v(dp12)
Bdpb11 dpb11 0 V=v(moves)*v(dp11)
Bdpb10 dpb10 0 V=v(moves)*v(dp10)
Bdpb9 dpb9 0 V=v(moves)*v(dp9)
Bdpb8 dpb8 0 V=v(moves)*v(dp8)
Bdpb7 dpb7 0 V=v(moves)*v(dp7)
Bdpb6 dpb6 0 V=v(moves)*v(dp6)
Bdpb5 dpb5 0 V=v(moves)*v(dp5)
Bdpb4 dpb4 0 V=v(moves)*v(dp4)
Bdpb3 dpb3 0 V=v(moves)*v(dp3)
Bdpb2 dpb2 0 V=v(moves)*v(dp2)
Bdpb1 dpb1 0 V=v(moves)*v(dp1)
Bdnb14 dnb14 0 V=v(moves)*v(dn14)
Bdnb13 dnb13 0 V=v(moves)*v(dn13)
Bdnb12 dnb12 0 V=v(moves)*v(dn12)
Bdnb11 dnb11 0 V=v(moves)*v(dn11)
Bdnb10 dnb10 0 V=v(moves)*v(dn10)
Bdnb9 dnb9 0 V=v(moves)*v(dn9)
Bdnb8 dnb8 0 V=v(moves)*v(dn8)
Bdnb7 dnb7 0 V=v(moves)*v(dn7)
Bdnb6 dnb6 0 V=v(moves)*v(dn6)
Bdnb5 dnb5 0 V=v(moves)*v(dn5)
Bdnb4 dnb4 0 V=v(moves)*v(dn4)
Bdnb3 dnb3 0 V=v(moves)*v(dn3)
Bdnb2 dnb2 0 V=v(moves)*v(dn2)
Bdnb1 dnb1 0 V=v(moves)*v(dn1)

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
print pair
save v(xana.topp) v(xana.topn) v(xana.vrefd)
tran 50p $&tstop 0 250p
set wr_singlescale
set wr_vecnames
let topp = v(xana.topp)
let topn = v(xana.topn)
let vref_node = v(xana.vrefd)
wrdata dac_steps.txt topp topn vref_node
.endc
