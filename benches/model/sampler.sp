* SUPPLIES
Vvdd vdd 0 {vdd}
Vvref vref 0 {vref}

* INPUT
* 7/12 of a cycle a sample, so 12 samples hold at 12 distinct phases, with slopes a little
* beyond those of 9.94 MHz.
.param fin={20meg*7/12} amplitude=0.45 phase=0
.csparam fin={fin}
.csparam amplitude={amplitude}
.csparam phase={phase}
Vinp srcp 0 SIN({vcm} {amplitude} {fin} 0 0 {phase})
Vinn srcn 0 SIN({vcm} {-amplitude} {fin} 0 0 {phase})
Rinp srcp vinp 100
Rinn srcn vinn 100

* SAMPLE AND SWITCHES
* 20 MS/s, 12.5 ns of track and 37.5 ns of hold between the 50 % points, 200 ps edges
.param period=50n track=12.5n edge=200p start=2n samples=12 hold_delay=3n
.csparam samples={samples}
.csparam hold_delay={hold_delay}
.param tstop={start + track + edge/2 + (samples - 1)*period + 4n}
.csparam tstop={tstop}
Vsample sample 0 PULSE(0 {vdd} {start} {edge} {edge} {track-edge} {period})
xsample sample 0 0 vdd vdd sample_buf sky130_fd_sc_hd__buf_2
xsampleb sample 0 0 vdd vdd sampleb_buf sky130_fd_sc_hd__inv_2
xswitchp vdd 0 vinp topp sample_buf sampleb_buf sar9_bootsw
xswitchn vdd 0 vinn topn sample_buf sampleb_buf sar9_bootsw

* The switches' pull-down node starts at ground, as in hold, so the operating point at
* ff_cold needs no gmin stepping.
.nodeset v(xswitchp.npull)=0 v(xswitchn.npull)=0

* ARRAY IN ITS SAMPLING STATE
* a halves and lines 2 and 1 at VREF, b halves at ground
xdac topp topn vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref vref
+ vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref vref 0 sar9_cdac

* COMPARATOR IN RESET
xcomp vdd 0 0 topp topn outp outn sar9_comp

.control
set num_threads=1
* Device bypass and KLU halve the run time. The tight truncation tolerance resolves the
* switch's release, keeping every held value within 0.1 mV of a run at a 20 ps step.
option bypass=1 klu trtol=0.3
print fin
print amplitude
print phase
print samples
print hold_delay
save v(sample) v(topp) v(topn)
tran 50p $&tstop 0 1n
set wr_singlescale
set wr_vecnames
let held = v(topp) - v(topn)
let sample_in = v(sample)
wrdata sampler.txt sample_in held
.endc
