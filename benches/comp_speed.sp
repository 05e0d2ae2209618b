sar9 comparator decision time, kickback, input capacitance, noise estimate and power

.param tper=4.1667n
.param lsb=3.52m
.param vin={lsb/2}
.csparam tper={tper}
.csparam lsb={lsb}
.csparam vin={vin}
.csparam supply={vdd}
.csparam common={vcm}

* SUPPLIES
* The kit cells have their own supply, so vdd carries the comparator alone.
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* CLOCK
* CONV gates 9 of every 12 cycles, as in a 50 ns conversion, and changes while CLK is low.
* vclkhigh and vconvhigh raise CLKC for the small-signal analyses and stay at 0 V in transients.
vclk clkpulse 0 pulse(0 {vdd} 0 50p 50p {tper/2-50p} {tper})
vclkhigh clkin clkpulse 0
vconv convpulse 0 pulse(0 {vdd} {2.5*tper} 50p 50p {9*tper-50p} {12*tper})
vconvhigh conv convpulse 0
xbuf clkin 0 0 vddd vddd clkbuf sky130_fd_sc_hd__clkbuf_2
xand clkbuf conv 0 0 vddd vddd clkc sky130_fd_sc_hd__and2_2
* CLKC charge meter
vclkm clkc clkc_dut 0

* INPUTS
vinp srcp 0 dc {vcm+vin/2} ac 1
vinn srcn 0 dc {vcm-vin/2}
rsp srcp inp 100
rsn srcn inn 100
* CT of both arrays on each input
ctp inp 0 10.4p
ctn inn 0 10.4p

* COMPARATOR
xdut vdd 0 clkc_dut inp inn outp outn sar9_comp

* LOADS
xloadp outp 0 0 vddd vddd loadp sky130_fd_sc_hd__buf_4
xloadn outn 0 0 vddd vddd loadn sky130_fd_sc_hd__buf_4

* NOISE FIXTURE
* Noiseless resistors hold the preamplifier outputs 0.4 V below vdd, in the middle of their
* integration, for .noise and the evaluation-phase capacitance. They are opened for transients.
vhold hold 0 {vdd-0.4}
rholdp xdut.fp hold 1e12 noisy=0
rholdn xdut.fn hold 1e12 noisy=0

.control
set num_threads=1
option trtol=1
let half = supply/2
let hold_on = 1k
let negligible = 1e-18
set half = "$&half"
set supply = "$&supply"
set lsb = "$&lsb"
set common = "$&common"
set vin = "$&vin"

* INPUT CAPACITANCE IN RESET
alter ctp = $&negligible
alter ctn = $&negligible
ac lin 1 10meg 10meg
let value = abs(imag(i(vinp)))/(2*pi*10meg)*1e15
set cin_reset_ff = "$&value"

* INPUT CAPACITANCE AND NOISE WHILE INTEGRATING
alter vclkhigh dc = $supply
alter vconvhigh dc = $supply
alter rholdp = $&hold_on
alter rholdn = $&hold_on
ac lin 1 10meg 10meg
let value = abs(imag(i(vinp)))/(2*pi*10meg)*1e15
set cin_eval_ff = "$&value"
noise v(xdut.fp,xdut.fn) vinp lin 2 1g 2g
setplot previous
let value = inoise_spectrum[0]*1e9
set noise_density_nv = "$&value"
alter vclkhigh dc = 0
alter vconvhigh dc = 0
alter rholdp = 1e12
alter rholdn = 1e12
alter ctp = 10.4p
alter ctn = 10.4p

* DECISION FOR +0.5 LSB
save v(clkc) v(outp) v(outn) v(xdut.xa) i(vdd) i(vclkm)
tran 20p 100n 0 20p
meas tran t_rise when v(clkc)=$half rise=5
meas tran t_fall when v(clkc)=$half fall=5
meas tran t_outp when v(outp)=$half rise=5
meas tran t_outp_reset when v(outp)=$half fall=5
meas tran t_wake when v(xdut.xa)=0.2 rise=5
meas tran t_rise_10 when v(outp)=$&half*0.2 rise=5
meas tran t_rise_90 when v(outp)=$&half*1.8 rise=5
meas tran t_fall_90 when v(outp)=$&half*1.8 fall=5
meas tran t_fall_10 when v(outp)=$&half*0.2 fall=5
* The and-gate glitches slightly as CONV rises, so the clock edge is timed from just before t_rise.
let edge_start = t_rise - 0.4n
meas tran t_clkc_10 when v(clkc)=$&half*0.2 rise=1 td=$&edge_start
meas tran t_clkc_90 when v(clkc)=$&half*1.8 rise=1 td=$&edge_start
meas tran loser_peak max v(outn) from=$&t_rise to=$&t_fall
meas tran vdd_current avg i(vdd) from=50n to=100n
let window_start = t_rise - 0.3n
let window_stop = t_rise + 0.7n
meas tran clkc_charge integ i(vclkm) from=$&window_start to=$&window_stop
let value = (t_outp - t_rise)*1e9
set t_decide_p_ns = "$&value"
let value = (t_outp_reset - t_fall)*1e9
set t_reset_ns = "$&value"
let value = (t_wake - t_rise)*1e9
set t_integrate_ns = "$&value"
let value = (t_rise_90 - t_rise_10)*1e12
set out_rise_ps = "$&value"
let value = (t_fall_10 - t_fall_90)*1e12
set out_fall_ps = "$&value"
let value = (t_clkc_90 - t_clkc_10)*1e12
set clkc_rise_ps = "$&value"
set loser_peak_v = "$&loser_peak"
let value = -vdd_current*supply*1e3
set power_mw = "$&value"
let value = clkc_charge/supply*1e15
set clkc_load_ff = "$&value"

* DECISION FOR -0.5 LSB
let low_p = common - vin/2
let high_n = common + vin/2
alter vinp dc = $&low_p
alter vinn dc = $&high_n
save v(clkc) v(outn)
tran 20p 40n 0 20p
meas tran t_rise when v(clkc)=$half rise=5
meas tran t_outn when v(outn)=$half rise=5
let value = (t_outn - t_rise)*1e9
set t_decide_n_ns = "$&value"

* KICKBACK ON FLOATING TOPS
* The tops float on CT as they do after sampling, held at their level through 10 Gohm.
alter rsp = 10g
alter rsn = 10g
save v(clkc) v(inp) v(inn)
tran 20p 40n 0 20p
meas tran t_rise when v(clkc)=$half rise=5
meas tran t_next when v(clkc)=$half rise=6
let t_before = t_rise - 0.1n
let t_after = t_next - 0.1n
meas tran p_before find v(inp) at=$&t_before
meas tran n_before find v(inn) at=$&t_before
meas tran p_after find v(inp) at=$&t_after
meas tran n_after find v(inn) at=$&t_after
meas tran p_low min v(inp) from=$&t_before to=$&t_after
meas tran p_high max v(inp) from=$&t_before to=$&t_after
let value = max(abs(p_low - p_before), abs(p_high - p_before))*1e3
set kick_peak_mv = "$&value"
let value = abs((p_after - n_after) - (p_before - n_before))/lsb
set kick_residual_lsb = "$&value"
let value = abs((p_after + n_after) - (p_before + n_before))/2*1e3
set kick_cm_residual_mv = "$&value"

* FIGURES
let value = max($t_decide_p_ns, $t_decide_n_ns)
set t_decide_ns = "$&value"
let value = max($cin_reset_ff, $cin_eval_ff)
set cin_ff = "$&value"
let value = $noise_density_nv*1e-9*sqrt(1/(2*$t_integrate_ns*1e-9))*1e3
set noise_estimate_mv = "$&value"
echo "t_decide_ns = $t_decide_ns"
echo "t_decide_p_ns = $t_decide_p_ns"
echo "t_decide_n_ns = $t_decide_n_ns"
echo "t_reset_ns = $t_reset_ns"
echo "out_rise_ps = $out_rise_ps"
echo "out_fall_ps = $out_fall_ps"
echo "loser_peak_v = $loser_peak_v"
echo "kick_peak_mv = $kick_peak_mv"
echo "kick_residual_lsb = $kick_residual_lsb"
echo "kick_cm_residual_mv = $kick_cm_residual_mv"
echo "cin_reset_ff = $cin_reset_ff"
echo "cin_eval_ff = $cin_eval_ff"
echo "cin_ff = $cin_ff"
echo "noise_density_nv = $noise_density_nv"
echo "t_integrate_ns = $t_integrate_ns"
echo "noise_estimate_mv = $noise_estimate_mv"
echo "clkc_load_ff = $clkc_load_ff"
echo "clkc_rise_ps = $clkc_rise_ps"
echo "power_mw = $power_mw"
.endc
.end
