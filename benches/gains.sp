* gains: the whole converter across changes of gain step, with each step's ends
.include $ROOT/spice/sar9_analog.spice
.include $ROOT/benches/sar9_harness.spice

* CONVERSIONS
* Each conversion's step and its input as a fraction of that step's full scale
* (0.9, 0.636, 0.45 and 0.318 V differential peak). The first follows reset and
* is left out. 0 dB at +0.97 is followed by +9 dB at -0.97 twice, and the
* second of the two is the settled one. The return to 0 dB at +0.97 repeats
* conversion 1. Inputs and GAIN change 24 ns before SAMPLE rises, while the
* tops are held, and GAIN is taken at SAMPLE's rise.
.param fs0=0.9 fs1=0.636 fs2=0.45 fs3=0.318
.param step0=0 level0={0.1*fs0}
.param step1=0 level1={0.97*fs0}
.param step2=3 level2={-0.97*fs3}
.param step3=3 level3={-0.97*fs3}
.param step4=3 level4={0.97*fs3}
.param step5=0 level5={0.97*fs0}
.param step6=0 level6={-0.97*fs0}
.param step7=1 level7={-0.97*fs1}
.param step8=1 level8={0.97*fs1}
.param step9=2 level9={0.97*fs2}
.param step10=2 level10={-0.97*fs2}

* INPUTS
VINP inp_src 0 PWL(0 {vcm+level0/2}
+ 36.5n {vcm+level0/2} 38.5n {vcm+level1/2}
+ 86.5n {vcm+level1/2} 88.5n {vcm+level2/2}
+ 136.5n {vcm+level2/2} 138.5n {vcm+level3/2}
+ 186.5n {vcm+level3/2} 188.5n {vcm+level4/2}
+ 236.5n {vcm+level4/2} 238.5n {vcm+level5/2}
+ 286.5n {vcm+level5/2} 288.5n {vcm+level6/2}
+ 336.5n {vcm+level6/2} 338.5n {vcm+level7/2}
+ 386.5n {vcm+level7/2} 388.5n {vcm+level8/2}
+ 436.5n {vcm+level8/2} 438.5n {vcm+level9/2}
+ 486.5n {vcm+level9/2} 488.5n {vcm+level10/2})
VINN inn_src 0 PWL(0 {vcm-level0/2}
+ 36.5n {vcm-level0/2} 38.5n {vcm-level1/2}
+ 86.5n {vcm-level1/2} 88.5n {vcm-level2/2}
+ 136.5n {vcm-level2/2} 138.5n {vcm-level3/2}
+ 186.5n {vcm-level3/2} 188.5n {vcm-level4/2}
+ 236.5n {vcm-level4/2} 238.5n {vcm-level5/2}
+ 286.5n {vcm-level5/2} 288.5n {vcm-level6/2}
+ 336.5n {vcm-level6/2} 338.5n {vcm-level7/2}
+ 386.5n {vcm-level7/2} 388.5n {vcm-level8/2}
+ 436.5n {vcm-level8/2} 438.5n {vcm-level9/2}
+ 486.5n {vcm-level9/2} 488.5n {vcm-level10/2})

* GAIN
Vgain1 gain1_src 0 PWL(0 {floor(step0/2)*vdd}
+ 36.5n {floor(step0/2)*vdd} 38.5n {floor(step1/2)*vdd}
+ 86.5n {floor(step1/2)*vdd} 88.5n {floor(step2/2)*vdd}
+ 136.5n {floor(step2/2)*vdd} 138.5n {floor(step3/2)*vdd}
+ 186.5n {floor(step3/2)*vdd} 188.5n {floor(step4/2)*vdd}
+ 236.5n {floor(step4/2)*vdd} 238.5n {floor(step5/2)*vdd}
+ 286.5n {floor(step5/2)*vdd} 288.5n {floor(step6/2)*vdd}
+ 336.5n {floor(step6/2)*vdd} 338.5n {floor(step7/2)*vdd}
+ 386.5n {floor(step7/2)*vdd} 388.5n {floor(step8/2)*vdd}
+ 436.5n {floor(step8/2)*vdd} 438.5n {floor(step9/2)*vdd}
+ 486.5n {floor(step9/2)*vdd} 488.5n {floor(step10/2)*vdd})
Vgain0 gain0_src 0 PWL(0 {(step0-2*floor(step0/2))*vdd}
+ 36.5n {(step0-2*floor(step0/2))*vdd} 38.5n {(step1-2*floor(step1/2))*vdd}
+ 86.5n {(step1-2*floor(step1/2))*vdd} 88.5n {(step2-2*floor(step2/2))*vdd}
+ 136.5n {(step2-2*floor(step2/2))*vdd} 138.5n {(step3-2*floor(step3/2))*vdd}
+ 186.5n {(step3-2*floor(step3/2))*vdd} 188.5n {(step4-2*floor(step4/2))*vdd}
+ 236.5n {(step4-2*floor(step4/2))*vdd} 238.5n {(step5-2*floor(step5/2))*vdd}
+ 286.5n {(step5-2*floor(step5/2))*vdd} 288.5n {(step6-2*floor(step6/2))*vdd}
+ 336.5n {(step6-2*floor(step6/2))*vdd} 338.5n {(step7-2*floor(step7/2))*vdd}
+ 386.5n {(step7-2*floor(step7/2))*vdd} 388.5n {(step8-2*floor(step8/2))*vdd}
+ 436.5n {(step8-2*floor(step8/2))*vdd} 438.5n {(step9-2*floor(step9/2))*vdd}
+ 486.5n {(step9-2*floor(step9/2))*vdd} 488.5n {(step10-2*floor(step10/2))*vdd})

.control
* KLU and device bypass with a 50 ps step give dc8 the same codes and figures
* as the default solver at 20 ps (tt), in 10 CPU minutes instead of 25
option klu bypass=1
save v(inp_src) v(inn_src) v(gain1_src) v(gain0_src) v(vdd) v(vref_src) v(vrefl_src)
+ i(Vvdd) i(Vvref) i(Vvrefl)
* The eleventh DONE rises about 569 ns in
tran 20p 571n 0 50p

* POWER OF EACH STEP
* VDD and both references over the conversions of each step: 2 to 4 at +9 dB,
* 5 and 6 at 0 dB, 7 and 8 at +3 dB and 9 and 10 at +6 dB, each from its track
let supplied = -(v(vdd) * i(Vvdd) + v(vref_src) * i(Vvref) + v(vrefl_src) * i(Vvrefl))
meas tran power_w_g3 avg supplied from=111.5n to=261.5n
meas tran power_w_g0 avg supplied from=261.5n to=361.5n
meas tran power_w_g1 avg supplied from=361.5n to=461.5n
meas tran power_w_g2 avg supplied from=461.5n to=561.5n
let power_mw_g0 = power_w_g0 * 1e3
let power_mw_g1 = power_w_g1 * 1e3
let power_mw_g2 = power_w_g2 * 1e3
let power_mw_g3 = power_w_g3 * 1e3
print power_mw_g0
print power_mw_g1
print power_mw_g2
print power_mw_g3

* RECORDS
set wr_singlescale
set wr_vecnames
let inp = v(inp_src)
let inn = v(inn_src)
let gain1 = v(gain1_src)
let gain0 = v(gain0_src)
wrdata gains_inputs.txt inp inn gain1 gain0
eprint sample done code8 code7 code6 code5 code4 code3 code2 code1 code0 gainq1 gainq0 > gains_events.txt
.endc
