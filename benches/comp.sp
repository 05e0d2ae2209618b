sar9 comparator offset from a slow differential staircase at vcm

.param tper=4.1667n
.param tjump=2.6n
.param low=-14m
.param step=1m
.param ncycles=29
.param tstop={(ncycles + 1)*tper}
.csparam tper={tper}
.csparam coarse_low={low}
.csparam coarse_step={step}
.csparam coarse_cycles={ncycles}
.csparam tstop={tstop}
.csparam supply={vdd}

* SUPPLIES
* The kit cells have their own supply, so vdd carries the comparator alone.
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* CLOCK
vclk clkin 0 pulse(0 {vdd} 0 50p 50p {tper/2-50p} {tper})
xbuf clkin 0 0 vddd vddd clkbuf sky130_fd_sc_hd__clkbuf_2
xand clkbuf vddd 0 0 vddd vddd clkc sky130_fd_sc_hd__and2_2

* INPUT STAIRCASE
* A ramp less a sawtooth holds each level through a decision and steps it while CLKC is low.
* A smooth ramp put the flip up to 1.5 mV away from the threshold found with DC inputs.
vinp srcp sawp pwl(0 {vcm + (low + step*(1 - tjump/tper))/2} {tstop} {vcm + (low + step*(1 - tjump/tper) + step*tstop/tper)/2})
vinn srcn sawn pwl(0 {vcm - (low + step*(1 - tjump/tper))/2} {tstop} {vcm - (low + step*(1 - tjump/tper) + step*tstop/tper)/2})
vsawp sawp 0 pulse(0 {-step/2} {tjump} {tper-20p} 20p 0 {tper})
vsawn sawn 0 pulse(0 {step/2} {tjump} {tper-20p} 20p 0 {tper})
rsp srcp inp 100
rsn srcn inn 100
* CT of both arrays on each input
ctp inp 0 10.4p
ctn inn 0 10.4p

* COMPARATOR
xdut vdd 0 clkc inp inn outp outn sar9_comp

* LOADS
xloadp outp 0 0 vddd vddd loadp sky130_fd_sc_hd__buf_4
xloadn outn 0 0 vddd vddd loadn sky130_fd_sc_hd__buf_4

.control
set num_threads=1
* Decisions near the flip move by 0.3 mV at a 50 ps step, so the step is held at 20 ps.
option trtol=1
save v(inp) v(inn) v(outp) v(outn) v(clkc)

* COARSE STAIRCASE
tran 20p $&tstop 0 20p
linearize v(inp) v(inn) v(outp) v(outn) v(clkc)
wrdata comp_coarse.txt v(inp)-v(inn) v(outp) v(outn) v(clkc)

* FIRST DECISION FOR OUTP
* Reading the linear record by index keeps these lookups out of the printed figures.
let first = 0
let k = 1
while k <= coarse_cycles
  let sample_index = floor((k*tper + 1.8n)/20p + 0.5)
  let level = v(outp)[sample_index]
  if level > supply/2
    let first = k
    break
  end
  let k = k + 1
end

* FINE STAIRCASE
let center = coarse_low + coarse_step*(first - 0.5)
let fine_low = center - 1.2m
alterparam low = $&fine_low
alterparam step = 0.1m
alterparam ncycles = 24
let fine_stop = 25*tper
reset
tran 20p $&fine_stop 0 20p
linearize v(inp) v(inn) v(outp) v(outn) v(clkc)
wrdata comp_fine.txt v(inp)-v(inn) v(outp) v(outn) v(clkc)
.endc
.end
