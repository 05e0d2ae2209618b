* dc8: one conversion after reset, then eight DC inputs, through the whole converter
.include $ROOT/spice/sar9_analog.spice
.include $ROOT/benches/sar9_harness.spice

* GAIN
* 0 dB, where both arrays switch
Vgain1 gain1_src 0 0
Vgain0 gain0_src 0 0

* INPUTS
* Ideal codes. The first conversion follows reset and is left out of the line.
* The inner six sit 2.5 to 5.5 LSB on the side of a major transition where a
* late DAC step flips the decision, so an unsettled step moves their codes.
.param lsb={1.8/512}
.param code0=300.5 code1=7.7 code2=69.5 code3=133.5 code4=189.5
.param code5=323.5 code6=379.5 code7=443.5 code8=504.3
VINP inp_src 0 PWL(0 {vcm+(code0-256)*lsb/2}
+ 36.5n {vcm+(code0-256)*lsb/2} 38.5n {vcm+(code1-256)*lsb/2}
+ 86.5n {vcm+(code1-256)*lsb/2} 88.5n {vcm+(code2-256)*lsb/2}
+ 136.5n {vcm+(code2-256)*lsb/2} 138.5n {vcm+(code3-256)*lsb/2}
+ 186.5n {vcm+(code3-256)*lsb/2} 188.5n {vcm+(code4-256)*lsb/2}
+ 236.5n {vcm+(code4-256)*lsb/2} 238.5n {vcm+(code5-256)*lsb/2}
+ 286.5n {vcm+(code5-256)*lsb/2} 288.5n {vcm+(code6-256)*lsb/2}
+ 336.5n {vcm+(code6-256)*lsb/2} 338.5n {vcm+(code7-256)*lsb/2}
+ 386.5n {vcm+(code7-256)*lsb/2} 388.5n {vcm+(code8-256)*lsb/2})
VINN inn_src 0 PWL(0 {vcm-(code0-256)*lsb/2}
+ 36.5n {vcm-(code0-256)*lsb/2} 38.5n {vcm-(code1-256)*lsb/2}
+ 86.5n {vcm-(code1-256)*lsb/2} 88.5n {vcm-(code2-256)*lsb/2}
+ 136.5n {vcm-(code2-256)*lsb/2} 138.5n {vcm-(code3-256)*lsb/2}
+ 186.5n {vcm-(code3-256)*lsb/2} 188.5n {vcm-(code4-256)*lsb/2}
+ 236.5n {vcm-(code4-256)*lsb/2} 238.5n {vcm-(code5-256)*lsb/2}
+ 286.5n {vcm-(code5-256)*lsb/2} 288.5n {vcm-(code6-256)*lsb/2}
+ 336.5n {vcm-(code6-256)*lsb/2} 338.5n {vcm-(code7-256)*lsb/2}
+ 386.5n {vcm-(code7-256)*lsb/2} 388.5n {vcm-(code8-256)*lsb/2})

.control
* KLU and device bypass with a 50 ps step give dc8 the same codes and figures
* as the default solver at 20 ps (tt), in 10 CPU minutes instead of 25
option klu bypass=1
save v(inp_src) v(inn_src) v(vdd) v(vref_src) v(vrefl_src) i(Vvdd) i(Vvref) i(Vvrefl) v(clkc_a) v(outn) v(xana.gn14)
+ v(xana.topp) v(xana.topn) v(xana.sample_buf)
* The ninth DONE rises about 469 ns in, half a cycle after its CODE loads
tran 20p 471n 0 50p

* CYCLE BUDGET
* Decision 1 of the first kept conversion (the tenth CLKC rise) resolves low,
* so OUTN rises and the N side's line 14 gate follows.
let half = v(vdd)[0] / 2
meas tran clkc_rise when v(clkc_a)=$&half rise=10
meas tran outn_rise when v(outn)=$&half rise=1 td=$&clkc_rise
meas tran gate_rise when v(xana.gn14)=$&half rise=1 td=$&clkc_rise
let decision_ns = (outn_rise - clkc_rise) * 1e9
let logic_ns = (gate_rise - outn_rise) * 1e9
print decision_ns
print logic_ns

* POWER
* VDD and both reference sources over the eight conversions, from the first
* track after the discarded one
let supplied = -(v(vdd) * i(Vvdd) + v(vref_src) * i(Vvref) + v(vrefl_src) * i(Vvrefl))
let supplied_vdd = -v(vdd) * i(Vvdd)
let supplied_vref = -v(vref_src) * i(Vvref)
let supplied_vrefl = -v(vrefl_src) * i(Vvrefl)
meas tran power_w avg supplied from=61.5n to=461.5n
meas tran vdd_w avg supplied_vdd from=61.5n to=461.5n
meas tran vref_w avg supplied_vref from=61.5n to=461.5n
meas tran vrefl_w avg supplied_vrefl from=61.5n to=461.5n
let power_mw = power_w * 1e3
let vdd_mw = vdd_w * 1e3
let vref_mw = vref_w * 1e3
let vrefl_mw = vrefl_w * 1e3
print power_mw
print vdd_mw
print vref_mw
print vrefl_mw

* RECORDS
set wr_singlescale
set wr_vecnames
let inp = v(inp_src)
let inn = v(inn_src)
wrdata dc8_inputs.txt inp inn
let topp = v(xana.topp)
let topn = v(xana.topn)
let clkc = v(clkc_a)
let sample_buf = v(xana.sample_buf)
let supply = v(vdd)
wrdata dc8_tops.txt topp topn clkc sample_buf supply
eprint sample done code8 code7 code6 code5 code4 code3 code2 code1 code0 > dc8_events.txt
eprint clk_latch clkc_q dp14_q dn14_q dp12_q dn12_q dp10_q dn10_q dp8_q dn8_q dp6_q dn6_q
+ dp4_q dn4_q dp2_q dn2_q dp1_q dn1_q high9_q low9_q > dc8_latches.txt
.endc
