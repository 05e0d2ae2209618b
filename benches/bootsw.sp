sar9 sampler distortion, differential pair of bootstrapped switches at 20 MS/s

.param fin = '31/64*20e6'
.param swing = 0.45
.csparam supply = {vdd}

* SUPPLIES
Vdd vdd 0 {vdd}
Vsw vdd_sw 0 {vdd}

* SAMPLE AND SAMPLEB FROM KIT BUFFERS
* The source rises 2.5 ns after each 50 ns mark, so the grid points at k*50 ns fall at the end of a hold.
Vclk clk 0 PULSE(0 {vdd} 52.5n 100p 100p 12.4n 50n)
Xclkbuf clk 0 0 vdd vdd clkd sky130_fd_sc_hd__buf_2
Xsample clkd 0 0 vdd vdd sample sky130_fd_sc_hd__buf_4
Xsampleb clkd 0 0 vdd vdd sampleb sky130_fd_sc_hd__inv_4
Cwsample sample 0 5f
Cwsampleb sampleb 0 5f

* INPUT THROUGH THE TIA SOURCE IMPEDANCE
Vinp srcp 0 SIN({vcm} {swing} {fin} 0 0 0)
Vinn srcn 0 SIN({vcm} {-swing} {fin} 0 0 0)
Rsrcp srcp vinp 100
Rsrcn srcn vinn 100

* SWITCHES
Xswp vdd_sw 0 vinp voutp sample sampleb sar9_bootsw
Xswn vdd_sw 0 vinn voutn sample sampleb sar9_bootsw

* TOP PLATE LOADS
* One MIM plate stands for arrays A and B with their wiring, 10.6 pF at tt like the extracted pair.
* Ccomp is the comparator input estimate.
XCtp 0 voutp sky130_fd_pr__cap_mim_m3_1 W=72.5 L=72.5 MF=1
XCtn 0 voutn sky130_fd_pr__cap_mim_m3_1 W=72.5 L=72.5 MF=1
Ccompp voutp 0 25f
Ccompn voutn 0 25f

.control
set num_threads=1
save v(voutp) v(voutn) vsw#branch
tran 50n 3.3u 0 20p

meas tran pair_current_a avg vsw#branch from=150n to=3.3u
let power_uw = -pair_current_a*supply*1e6/2
echo "power_uw = $&power_uw"

linearize v(voutp) v(voutn)
let held = v(voutp) - v(voutn)
set wr_vecnames
wrdata bootsw_held.txt held
.endc

.end
