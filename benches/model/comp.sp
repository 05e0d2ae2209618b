* TIMING
.param tper=4.1667n
.param tjump=2.6n
.param lsb={2*vref/512}
.param low=-20m
.param step=4m
.param ncycles=9
.param tstop={(ncycles + 1)*tper}
.csparam tper={tper}
.csparam lsb={lsb}
.csparam supply={vdd}
.csparam coarse_low={low}
.csparam coarse_step={step}
.csparam coarse_cycles={ncycles}
.csparam coarse_stop={tstop}
.csparam search_stop={tper/2 + 0.5n}
.csparam run_stop={1.5*tper + 0.5n}

* SUPPLIES
* The kit cells have their own supply, so vdd carries the comparator alone.
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* CLOCK
* vclkhigh holds CLKC high for .noise and stays at 0 V in transients.
vclk clkpulse 0 pulse(0 {vdd} 0 50p 50p {tper/2-50p} {tper})
vclkhigh clkin clkpulse 0
vconv conv 0 {vdd}
xbuf clkin 0 0 vddd vddd clkbuf sky130_fd_sc_hd__clkbuf_2
xand clkbuf conv 0 0 vddd vddd clkc sky130_fd_sc_hd__and2_2

* INPUT STAIRCASE
* A ramp less a sawtooth holds level low + k*step through decision k and steps it while CLKC
* is low. With low and step at zero, vshiftp and vshiftn set a constant input without a reset.
vinp srcp sawp ac 1 pwl(0 {vcm + (low + step*(1 - tjump/tper))/2} {tstop} {vcm + (low + step*(1 - tjump/tper) + step*tstop/tper)/2})
vinn srcn sawn pwl(0 {vcm - (low + step*(1 - tjump/tper))/2} {tstop} {vcm - (low + step*(1 - tjump/tper) + step*tstop/tper)/2})
vsawp sawp shiftp pulse(0 {-step/2} {tjump} {tper-20p} 20p 0 {tper})
vsawn sawn shiftn pulse(0 {step/2} {tjump} {tper-20p} 20p 0 {tper})
vshiftp shiftp 0 0
vshiftn shiftn 0 0
rsp srcp inp 100
rsn srcn inn 100
* CT of both arrays on each input
ctp inp 0 10.4p
ctn inn 0 10.4p

* COMPARATOR
* OUTP and OUTN are taken after sar9_analog's own output buffers, at the controller's pins,
* because the controller's line delay counts from there.
xdut vdd 0 clkc inp inn decide_p decide_n sar9_comp
xoutp decide_p 0 0 vddd vddd outp sky130_fd_sc_hd__buf_4
xoutn decide_n 0 0 vddd vddd outn sky130_fd_sc_hd__buf_4

* LOADS
* A buf_16 input (13.6 fF) stands for the D pins of the nine latches on each output.
xpinp outp 0 0 vddd vddd pinp sky130_fd_sc_hd__buf_16
xpinn outn 0 0 vddd vddd pinn sky130_fd_sc_hd__buf_16

* NOISE FIXTURE
* Noiseless resistors hold the preamplifier outputs 0.4 V below vdd, in the middle of their
* integration, for .noise. They are opened for transients.
vhold hold 0 {vdd-0.4}
rholdp xdut.fp hold 1e12 noisy=0
rholdn xdut.fn hold 1e12 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* NOISE WHILE INTEGRATING
* The input noise is an estimate: this density at 1 GHz, with CLKC held high and the input
* capacitors taken out, is taken over the integration time of the +0.5 LSB run below.
alter ctp = 1e-18
alter ctn = 1e-18
alter vclkhigh dc = $&supply
alter rholdp = 1k
alter rholdn = 1k
noise v(xdut.fp,xdut.fn) vinp lin 2 1g 2g
setplot previous
let noise_density = inoise_spectrum[0]
print noise_density
alter ctp = 10.4p
alter ctn = 10.4p
alter vclkhigh dc = 0
alter rholdp = 1e12
alter rholdn = 1e12

* COARSE STAIRCASE
* -16 to +16 mV in 4 mV steps, at a 50 ps step because it only brackets the flip
save v(inp) v(inn) v(outp) v(outn) v(clkc)
tran 20p $&coarse_stop 0 50p
let vdiff = v(inp) - v(inn)
wrdata comp_coarse.txt vdiff v(outp) v(outn) v(clkc)
linearize v(outp)
let first = 0
let k = 1
while k <= coarse_cycles
  let index = floor((k*tper + 1.8n)/20p + 0.5)
  if v(outp)[index] > supply/2
    let first = k
    break
  end
  let k = k + 1
end
let lower = coarse_low + coarse_step*(first - 3)
let upper = coarse_low + coarse_step*(first + 2)
set lower = "$&lower"
set upper = "$&upper"

* FINE SEARCH
* Eight constant inputs, each halving the coarse bracket and two whole steps either side,
* leave the flip within 0.08 mV. The staircase carries each decision into the next, which
* at ff_cold with mismatch moved its flip more than 0.75 mV from that of the constant runs,
* and on both arrays' CT more than a whole step.
* Each run decides once, from a fully reset latch, which in trials decided as a second
* decision at the same input did down to 0.04 mV from the flip. A 50 ps step moves the flip
* by about 0.15 mV, so these runs hold it at 20 ps.
alterparam low = 0
alterparam step = 0
reset
let count = 1
set count = "$&count"
while $count <= 8
  let level = (($lower) + ($upper))/2
  set level = "$&level"
  let half = ($level)/2
  alter vshiftp dc = $&half
  let half = -($level)/2
  alter vshiftn dc = $&half
  tran 20p $&search_stop 0 20p
  let vdiff = v(inp) - v(inn)
  set record = comp_search_{$count}.txt
  wrdata $record vdiff v(outp) v(outn) v(clkc)
  linearize v(outp)
  let index = floor(1.8n/20p + 0.5)
  if v(outp)[index] > supply/2
    set upper = $level
  else
    set lower = $level
  end
  let count = $count + 1
  set count = "$&count"
end
let flip = (($lower) + ($upper))/2
set flip = "$&flip"

* DECISION TIMES
* Constant inputs 0.5 LSB and 0.05 LSB either side of the flip. The second decision of each
* run is timed, because the first, from a fully reset latch, comes about 25 ps later.
save v(inp) v(inn) v(outp) v(outn) v(clkc) v(xdut.xa)
let half = (($flip) + lsb/2)/2
alter vshiftp dc = $&half
let half = -half
alter vshiftn dc = $&half
tran 20p $&run_stop 0 20p
let vdiff = v(inp) - v(inn)
wrdata comp_above_large.txt vdiff v(outp) v(outn) v(clkc) v(xdut.xa)

let half = (($flip) - lsb/2)/2
alter vshiftp dc = $&half
let half = -half
alter vshiftn dc = $&half
tran 20p $&run_stop 0 20p
let vdiff = v(inp) - v(inn)
wrdata comp_below_large.txt vdiff v(outp) v(outn) v(clkc) v(xdut.xa)

let half = (($flip) + lsb/20)/2
alter vshiftp dc = $&half
let half = -half
alter vshiftn dc = $&half
tran 20p $&run_stop 0 20p
let vdiff = v(inp) - v(inn)
wrdata comp_above_small.txt vdiff v(outp) v(outn) v(clkc) v(xdut.xa)

let half = (($flip) - lsb/20)/2
alter vshiftp dc = $&half
let half = -half
alter vshiftn dc = $&half
tran 20p $&run_stop 0 20p
let vdiff = v(inp) - v(inn)
wrdata comp_below_small.txt vdiff v(outp) v(outn) v(clkc) v(xdut.xa)
.endc
