* cm: comparator input common mode over full-scale conversions
.include $ROOT/spice/sar9_analog.spice
.include $ROOT/benches/sar9_harness.spice

* GAIN
* 0 dB, where both arrays switch
Vgain1 gain1_src 0 0
Vgain0 gain0_src 0 0

* INPUTS
* Ideal codes: a conversion after reset, then +0.97, 0 and -0.97 of full scale.
* Zero is taken a quarter LSB high, because the mismatch-free comparator would
* otherwise sit exactly balanced on every decision.
.param lsb={1.8/512}
.param code0=256.25 code1=504.3 code2=256.25 code3=7.7
VINP inp_src 0 PWL(0 {vcm+(code0-256)*lsb/2}
+ 36.5n {vcm+(code0-256)*lsb/2} 38.5n {vcm+(code1-256)*lsb/2}
+ 86.5n {vcm+(code1-256)*lsb/2} 88.5n {vcm+(code2-256)*lsb/2}
+ 136.5n {vcm+(code2-256)*lsb/2} 138.5n {vcm+(code3-256)*lsb/2})
VINN inn_src 0 PWL(0 {vcm-(code0-256)*lsb/2}
+ 36.5n {vcm-(code0-256)*lsb/2} 38.5n {vcm-(code1-256)*lsb/2}
+ 86.5n {vcm-(code1-256)*lsb/2} 88.5n {vcm-(code2-256)*lsb/2}
+ 136.5n {vcm-(code2-256)*lsb/2} 138.5n {vcm-(code3-256)*lsb/2})

.control
* KLU and device bypass with a 50 ps step give dc8 the same codes and figures
* as the default solver at 20 ps (tt), in 10 CPU minutes instead of 25
option klu bypass=1
save v(xana.topp) v(xana.topn) v(clkc_a)
tran 20p 213n 0 50p
let topp = v(xana.topp)
let topn = v(xana.topn)
let clkc = v(clkc_a)
set wr_singlescale
set wr_vecnames
wrdata cm_tops.txt topp topn clkc
.endc
