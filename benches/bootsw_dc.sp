sar9 sampler on-resistance, step tracking, injection and drain capacitance

.param swing = 0.45
.param probe = 0.01
.param lsb = '1.8/512'
.csparam supply = {vdd}
.csparam lsb = {lsb}

* SUPPLIES
Vdd vdd 0 {vdd}

* CLOCK
* Tracking windows start at k*50 ns (k >= 1) and last 12.5 ns. Every figure is read on the 2.5 ns grid.
Vclk clk 0 PULSE(0 {vdd} 50n 100p 100p 12.4n 50n)
Xclkbuf clk 0 0 vdd vdd clkd sky130_fd_sc_hd__buf_2

* ON-RESISTANCE
* Seven input levels over the range, one per window. VOUT is held probe below VIN, and Ron is
* read 10 ns into each window from the current through Vforce.
Xronbuf clkd 0 0 vdd vdd ron_sample sky130_fd_sc_hd__buf_4
Xroninv clkd 0 0 vdd vdd ron_sampleb sky130_fd_sc_hd__inv_4
Vron ron_src 0 PWL(0 {vcm-swing} 80n {vcm-swing} 80.1n {vcm-2*swing/3} 130n {vcm-2*swing/3}
+ 130.1n {vcm-swing/3} 180n {vcm-swing/3} 180.1n {vcm} 230n {vcm} 230.1n {vcm+swing/3}
+ 280n {vcm+swing/3} 280.1n {vcm+2*swing/3} 330n {vcm+2*swing/3} 330.1n {vcm+swing})
Bron_out ron_force 0 V = v(ron_src) - {probe}
Rron ron_src ron_in 100
Vforce ron_force ron_out 0
Xron vdd 0 ron_in ron_out ron_sample ron_sampleb sar9_bootsw

* FULL-SCALE STEPS INTO THE TOP PLATES
* -FS for three windows, then +FS, -FS and mid-scale, each set 20 ns before its window.
Xstepbuf clkd 0 0 vdd vdd sample_drv sky130_fd_sc_hd__buf_4
Xstepinv clkd 0 0 vdd vdd sampleb_drv sky130_fd_sc_hd__inv_4
Cwsample sample_drv 0 5f
Cwsampleb sampleb_drv 0 5f
Vmsample sample_drv sample 0
Vmsampleb sampleb_drv sampleb 0
Vstep step 0 PWL(0 {-swing} 180n {-swing} 180.1n {swing} 230n {swing} 230.1n {-swing} 280n {-swing} 280.1n 0)
Bstepp srcp 0 V = {vcm} + v(step)
Bstepn srcn 0 V = {vcm} - v(step)
Rsrcp srcp vinp 100
Rsrcn srcn vinn 100
Xswp vdd 0 vinp voutp sample sampleb sar9_bootsw
Xswn vdd 0 vinn voutn sample sampleb sar9_bootsw
* One MIM plate for arrays A and B with their wiring, 10.6 pF at tt like the extracted pair
XCtp 0 voutp sky130_fd_pr__cap_mim_m3_1 W=72.5 L=72.5 MF=1
XCtn 0 voutn sky130_fd_pr__cap_mim_m3_1 W=72.5 L=72.5 MF=1
Ccompp voutp 0 25f
Ccompn voutn 0 25f

* OFF-STATE CAPACITANCE AT VOUT
* Three held switches at the bottom, middle and top of the range, read by a small-signal run.
Xoffbuf 0 0 0 vdd vdd off_sample sky130_fd_sc_hd__buf_1
Xoffinv 0 0 0 vdd vdd off_sampleb sky130_fd_sc_hd__inv_1
Xofflo vdd 0 offlo_in offlo_out off_sample off_sampleb sar9_bootsw
Xoffmid vdd 0 offmid_in offmid_out off_sample off_sampleb sar9_bootsw
Xoffhi vdd 0 offhi_in offhi_out off_sample off_sampleb sar9_bootsw
Rofflo offlo_src offlo_in 100
Roffmid offmid_src offmid_in 100
Roffhi offhi_src offhi_in 100
Vofflo_src offlo_src 0 {vcm}
Voffmid_src offmid_src 0 {vcm}
Voffhi_src offhi_src 0 {vcm}
Vofflo offlo_out 0 DC {vcm-swing} AC 1
Voffmid offmid_out 0 DC {vcm} AC 1
Voffhi offhi_out 0 DC {vcm+swing} AC 1

.control
set num_threads=1
save ron_in ron_out vforce#branch srcp srcn voutp voutn vmsample#branch vmsampleb#branch
+ xswp.gate xswp.ctop xswp.cbot xswp.pgate xswp.pmid xswp.npull vinp vofflo#branch voffmid#branch voffhi#branch
+ xswn.gate xswn.ctop xswn.cbot xswn.pgate xswn.pmid xswn.npull vinn vdd sample sampleb
tran 2.5n 400n 0 10p

* SWITCH INPUT LOADS
* Charge per switch on each edge of SAMPLE and SAMPLEB, as an equivalent capacitance
meas tran qsample_rise integ vmsample#branch from=149n to=154n
meas tran qsampleb_rise integ vmsampleb#branch from=161n to=166n
let sample_load_ff = qsample_rise/supply/2*1e15
let sampleb_load_ff = qsampleb_rise/supply/2*1e15
echo "sample_load_ff = $&sample_load_ff"
echo "sampleb_load_ff = $&sampleb_load_ff"

* TERMINAL STRESS
* Largest voltage between two terminals of any device of either step switch over the whole run:
* the six pairs of drain, gate, source and bulk of every MOSFET, and both ends of every capacitor
* and of the well diode. The wire estimates to VSS are not devices of the switch and are left out.
* The lists follow sar9_bootsw.sch and must change with it.
set terminals = ( d g s b )
let stress_max_v = 0
set stress_at = none
foreach side p n
  set vdd = v(vdd)
  set vss = 0
  set vin = v(vin{$side})
  set vout = v(vout{$side})
  set sample = v(sample)
  set sampleb = v(sampleb)
  set gate = v(xsw{$side}.gate)
  set ctop = v(xsw{$side}.ctop)
  set cbot = v(xsw{$side}.cbot)
  set pgate = v(xsw{$side}.pgate)
  set pmid = v(xsw{$side}.pmid)
  set npull = v(xsw{$side}.npull)

  * name, drain, gate, source, bulk
  set mosfets = ( m1 $vout $gate $vin $cbot m10 $cbot $gate $vin $cbot m2 $cbot $sampleb $vss $vss
  + m3 $ctop $gate $vdd $ctop m4 $ctop $pgate $gate $ctop m5 $ctop $gate $pgate $ctop
  + m6 $pgate $gate $cbot $cbot m12 $pgate $ctop $pmid $cbot m7 $pmid $sample $cbot $cbot
  + m9 $gate $vdd $npull $cbot
  + m8 $npull $sampleb $vss $vss m11 $npull $sampleb $vdd $vdd )
  * name and both terminals
  set twos = ( c1 $ctop $cbot c2 $cbot $vss c3 $npull $vss d1 $cbot $vdd )

  let base = 0
  while base < $#mosfets
    foreach first 1 2 3
      foreach second 2 3 4
        if $second > $first
          let one = base + 1 + $first
          let two = base + 1 + $second
          let across = vecmax(abs($mosfets[$&one] - $mosfets[$&two]))
          if across > stress_max_v
            let stress_max_v = across
            let pick = base + 1
            set stress_at = "xsw{$side}.$mosfets[$&pick] $terminals[$first]-$terminals[$second]"
          end
        end
      end
    end
    let base = base + 5
  end

  let base = 0
  while base < $#twos
    let one = base + 2
    let two = base + 3
    let across = vecmax(abs($twos[$&one] - $twos[$&two]))
    if across > stress_max_v
      let stress_max_v = across
      let pick = base + 1
      set stress_at = "xsw{$side}.$twos[$&pick]"
    end
    let base = base + 3
  end
end
echo "stress_max_v = $&stress_max_v"
echo "largest terminal stress at $stress_at"

linearize ron_in ron_out vforce#branch srcp srcn voutp voutn

* ON-RESISTANCE OVER THE RANGE
let ron = vector(7)
let k = 0
while k < 7
  let index = 20*(k+1) + 4
  let ron[k] = (v(ron_in)[index] - v(ron_out)[index]) / -vforce#branch[index]
  let k = k + 1
end
let ron_max_ohm = vecmax(ron)
let ron_min_ohm = vecmin(ron)
let ron_spread_pct = 100*(ron_max_ohm - ron_min_ohm)/(ron_max_ohm + ron_min_ohm)
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_min_ohm = $&ron_min_ohm"
echo "ron_spread_pct = $&ron_spread_pct"
print ron

* TRACKING ERROR, INJECTION AND FEEDTHROUGH
* Windows 4, 5 and 6 end at grid points 85, 105 and 125, and the held value is read 5 ns later.
let error = vector(3)
let inject = vector(6)
let k = 0
while k < 3
  let index = 85 + 20*k
  let error[k] = abs((v(srcp)[index] - v(srcn)[index]) - (v(voutp)[index] - v(voutn)[index]))
  let inject[2*k] = v(voutp)[index+2] - v(voutp)[index]
  let inject[2*k+1] = v(voutn)[index+2] - v(voutn)[index]
  let k = k + 1
end
let track_error_lsb = vecmax(error)/lsb
let inject_mv = mean(inject)*1000
let inject_spread_mv = (vecmax(inject) - vecmin(inject))*1000
let feedthrough_lsb = abs((v(voutp)[99] - v(voutn)[99]) - (v(voutp)[87] - v(voutn)[87]))/lsb
echo "track_error_lsb = $&track_error_lsb"
echo "inject_mv = $&inject_mv"
echo "inject_spread_mv = $&inject_spread_mv"
echo "feedthrough_lsb = $&feedthrough_lsb"
print error inject

* DRAIN CAPACITANCE
ac lin 1 1meg 1meg
let caps = vector(3)
let caps[0] = abs(imag(vofflo#branch))/(2*pi*1e6)*1e15
let caps[1] = abs(imag(voffmid#branch))/(2*pi*1e6)*1e15
let caps[2] = abs(imag(voffhi#branch))/(2*pi*1e6)*1e15
let drain_cap_ff = vecmax(caps)
echo "drain_cap_ff = $&drain_cap_ff"
print caps
.endc

.end
