* SUPPLIES
Vvdd vdd 0 {vdd}
Vvref vref 0 {vref}

* SAMPLE AND SWITCHES
* 20 MS/s, 12.5 ns of track and 37.5 ns of hold between the 50 % points, 200 ps edges
.param period=50n track=12.5n edge=200p start=2n hold_delay=3n
.param levels=8 samples=20
.csparam period={period}
.csparam levels={levels}
.csparam samples={samples}
.csparam hold_delay={hold_delay}
.param tstop={start + track + edge/2 + (samples - 1)*period + 4n}
.csparam tstop={tstop}
Vsample sample 0 PULSE(0 {vdd} {start} {edge} {edge} {track-edge} {period})
xsample sample 0 0 vdd vdd sample_buf sky130_fd_sc_hd__buf_2
xsampleb sample 0 0 vdd vdd sampleb_buf sky130_fd_sc_hd__inv_2

* INPUT
* Eight DC levels first, then a sine of 7/12 of a cycle a sample, so 12 samples hold at 12
* distinct phases with slopes a little beyond those of 9.94 MHz. The sine's tracking loses
* (omega tau)^2 of its amplitude, about 0.25 % at tt, which a DC input never does. The DC
* samples set the static transfer, so that loss shows as the curvature term and not as gain.
* Each level changes in the middle of a hold, and the sine starts there after the last.
.param dc0=-0.875 dc1=0.625 dc2=-0.375 dc3=0.125 dc4=-0.125 dc5=0.375 dc6=-0.625 dc7=0.875
.csparam dc0={dc0}
.csparam dc1={dc1}
.csparam dc2={dc2}
.csparam dc3={dc3}
.csparam dc4={dc4}
.csparam dc5={dc5}
.csparam dc6={dc6}
.csparam dc7={dc7}
.param move={start + track + 25n} ramp=1n
.param fin={20meg*7/12} amplitude=0.45 phase=0 sine_start={move + 7*period}
.csparam fin={fin}
.csparam amplitude={amplitude}
.csparam phase={phase}
.csparam sine_start={sine_start}
Vlevelp levelp 0 PWL(0 {vcm+dc0/2}
+ {move} {vcm+dc0/2} {move+ramp} {vcm+dc1/2}
+ {move+period} {vcm+dc1/2} {move+period+ramp} {vcm+dc2/2}
+ {move+2*period} {vcm+dc2/2} {move+2*period+ramp} {vcm+dc3/2}
+ {move+3*period} {vcm+dc3/2} {move+3*period+ramp} {vcm+dc4/2}
+ {move+4*period} {vcm+dc4/2} {move+4*period+ramp} {vcm+dc5/2}
+ {move+5*period} {vcm+dc5/2} {move+5*period+ramp} {vcm+dc6/2}
+ {move+6*period} {vcm+dc6/2} {move+6*period+ramp} {vcm+dc7/2}
+ {move+7*period} {vcm+dc7/2} {move+7*period+ramp} {vcm})
Vleveln leveln 0 PWL(0 {vcm-dc0/2}
+ {move} {vcm-dc0/2} {move+ramp} {vcm-dc1/2}
+ {move+period} {vcm-dc1/2} {move+period+ramp} {vcm-dc2/2}
+ {move+2*period} {vcm-dc2/2} {move+2*period+ramp} {vcm-dc3/2}
+ {move+3*period} {vcm-dc3/2} {move+3*period+ramp} {vcm-dc4/2}
+ {move+4*period} {vcm-dc4/2} {move+4*period+ramp} {vcm-dc5/2}
+ {move+5*period} {vcm-dc5/2} {move+5*period+ramp} {vcm-dc6/2}
+ {move+6*period} {vcm-dc6/2} {move+6*period+ramp} {vcm-dc7/2}
+ {move+7*period} {vcm-dc7/2} {move+7*period+ramp} {vcm})
Vsinep srcp levelp SIN(0 {amplitude} {fin} {sine_start} 0 {phase})
Vsinen srcn leveln SIN(0 {-amplitude} {fin} {sine_start} 0 {phase})
Rinp srcp vinp 100
Rinn srcn vinn 100
xswitchp vdd 0 vinp topp sample_buf sampleb_buf sar9_bootsw
xswitchn vdd 0 vinn topn sample_buf sampleb_buf sar9_bootsw

* The switches' pull-down node starts at ground, as in hold, so the operating point at
* ff_cold needs no gmin stepping.
.nodeset v(xswitchp.npull)=0 v(xswitchn.npull)=0

* ARRAYS IN THEIR SAMPLING STATE
* a halves and lines 2 and 1 at VREF, b halves at ground
xdac topp topn vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref vref
+ vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref vref 0 sar9_cdac
xdacb topp topn vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref vref
+ vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref vref 0 sar9_cdacb

* COMPARATOR IN RESET
xcomp vdd 0 0 topp topn outp outn sar9_comp

.control
set num_threads=1
* Device bypass and KLU halve the run time. The tight truncation tolerance resolves the
* switch's release, keeping every held value within 0.1 mV of a run at a 20 ps step.
option bypass=1 klu trtol=0.3
print period
print levels
print samples
print hold_delay
print dc0
print dc1
print dc2
print dc3
print dc4
print dc5
print dc6
print dc7
print fin
print amplitude
print phase
print sine_start
save v(sample) v(topp) v(topn) v(srcp) v(srcn)
tran 50p $&tstop 0 1n
set wr_singlescale
set wr_vecnames
let held = v(topp) - v(topn)
let sample_in = v(sample)
let source = v(srcp) - v(srcn)
wrdata sampler.txt sample_in held source
.endc
