cdac_power: both arrays with their sar9_drv pairs, sar9_refmux at VREF and sar9_decap through two conversions at 20 MS/s

* SUPPLIES
* The drivers' VDD has a source of its own, so their gate inverters are counted.
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vref vref_ext 0 {vref}
Rref vref_ext vref 10
Vrefl vrefl_ext 0 {vref/sqrt(2)}
Rrefl vrefl_ext vrefl 10
Vcm vcm 0 {vcm}

* REFERENCE AND ARRAYS
* 0 dB, where both arrays switch and the power row is held
Xbufsel 0 0 0 vdd vdd sell sky130_fd_sc_hd__buf_2
Xmux vdd 0 vref vrefl vrefd sell sar9_refmux
Xdecap vrefd 0 sar9_decap
Xdrvp vddd vrefd 0 inp14 inp13 inp12 inp11 inp10 inp9 inp8 inp7 inp6 inp5 inp4 inp3 inp2 inp1
+ bp14 bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 sar9_drv
Xdrvn vddd vrefd 0 inn14 inn13 inn12 inn11 inn10 inn9 inn8 inn7 inn6 inn5 inn4 inn3 inn2 inn1
+ bn14 bn13 bn12 bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 sar9_drv
Xcdac topp topn bp14 bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1
+ bn14 bn13 bn12 bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 0 sar9_cdac
* Array B with its own pair of drivers.
Xdrvpb vddd vrefd 0 inpb14 inpb13 inpb12 inpb11 inpb10 inpb9 inpb8 inpb7 inpb6 inpb5 inpb4 inpb3 inpb2 inpb1
+ bpb14 bpb13 bpb12 bpb11 bpb10 bpb9 bpb8 bpb7 bpb6 bpb5 bpb4 bpb3 bpb2 bpb1 sar9_drv
Xdrvnb vddd vrefd 0 innb14 innb13 innb12 innb11 innb10 innb9 innb8 innb7 innb6 innb5 innb4 innb3 innb2 innb1
+ bnb14 bnb13 bnb12 bnb11 bnb10 bnb9 bnb8 bnb7 bnb6 bnb5 bnb4 bnb3 bnb2 bnb1 sar9_drv
Xcdacb topp topn bpb14 bpb13 bpb12 bpb11 bpb10 bpb9 bpb8 bpb7 bpb6 bpb5 bpb4 bpb3 bpb2 bpb1
+ bnb14 bnb13 bnb12 bnb11 bnb10 bnb9 bnb8 bnb7 bnb6 bnb5 bnb4 bnb3 bnb2 bnb1 0 sar9_cdacb

* TOP-PLATE LOADS
Cswp topp 0 24f
Ccompp topp 0 25f
Cswn topn 0 24f
Ccompn topn 0 25f

* TOP HOLD SWITCHES
* Both tops are held at vcm while the converter samples, so the bottom plates return against a driven top.
Vhold hold_in 0 PWL(0 {vdd} 10.4n {vdd} 10.5n 0 47.917n 0 48.017n {vdd} 60.4n {vdd} 60.5n 0 97.917n 0 98.017n {vdd})
Xbufh hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_4
Xswp topp hold vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xswn topn hold vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DRIVER INPUTS
* Decision k switches 1.4 ns after its comparator clock rise. The first conversion decides 10101010,
* the second 01100110, and both return to the sampling state at 47.9 ns and 97.9 ns.
* The PWL lines below are written by benches/generate/cdac_power_pwl.tcl.
Vap14 ap14 0 PWL(0 0 13.883n 0 13.983n {vdd} 47.917n {vdd} 48.017n 0)
Vap13 ap13 0 PWL(0 0 63.883n 0 63.983n {vdd} 97.917n {vdd} 98.017n 0)
Vap12 ap12 0 PWL(0 0 68.050n 0 68.150n {vdd} 97.917n {vdd} 98.017n 0)
Vap11 ap11 0 PWL(0 0 18.050n 0 18.150n {vdd} 47.917n {vdd} 48.017n 0)
Vap10 ap10 0 PWL(0 0 22.217n 0 22.317n {vdd} 47.917n {vdd} 48.017n 0 72.217n 0 72.317n {vdd} 97.917n {vdd} 98.017n 0)
Vap9 ap9 0 PWL(0 0)
Vap8 ap8 0 PWL(0 0)
Vap7 ap7 0 PWL(0 0 26.383n 0 26.483n {vdd} 47.917n {vdd} 48.017n 0 76.383n 0 76.483n {vdd} 97.917n {vdd} 98.017n 0)
Vap6 ap6 0 PWL(0 0 30.550n 0 30.650n {vdd} 47.917n {vdd} 48.017n 0)
Vap5 ap5 0 PWL(0 0 80.550n 0 80.650n {vdd} 97.917n {vdd} 98.017n 0)
Vap4 ap4 0 PWL(0 0 84.717n 0 84.817n {vdd} 97.917n {vdd} 98.017n 0)
Vap3 ap3 0 PWL(0 0 34.717n 0 34.817n {vdd} 47.917n {vdd} 48.017n 0)
Vap2 ap2 0 PWL(0 0 38.883n 0 38.983n {vdd} 47.917n {vdd} 48.017n 0)
Vap1 ap1 0 PWL(0 0 93.050n 0 93.150n {vdd} 97.917n {vdd} 98.017n 0)
Van14 an14 0 PWL(0 0 63.883n 0 63.983n {vdd} 97.917n {vdd} 98.017n 0)
Van13 an13 0 PWL(0 0 13.883n 0 13.983n {vdd} 47.917n {vdd} 48.017n 0)
Van12 an12 0 PWL(0 0 18.050n 0 18.150n {vdd} 47.917n {vdd} 48.017n 0)
Van11 an11 0 PWL(0 0 68.050n 0 68.150n {vdd} 97.917n {vdd} 98.017n 0)
Van10 an10 0 PWL(0 0)
Van9 an9 0 PWL(0 0 22.217n 0 22.317n {vdd} 47.917n {vdd} 48.017n 0 72.217n 0 72.317n {vdd} 97.917n {vdd} 98.017n 0)
Van8 an8 0 PWL(0 0 26.383n 0 26.483n {vdd} 47.917n {vdd} 48.017n 0 76.383n 0 76.483n {vdd} 97.917n {vdd} 98.017n 0)
Van7 an7 0 PWL(0 0)
Van6 an6 0 PWL(0 0 80.550n 0 80.650n {vdd} 97.917n {vdd} 98.017n 0)
Van5 an5 0 PWL(0 0 30.550n 0 30.650n {vdd} 47.917n {vdd} 48.017n 0)
Van4 an4 0 PWL(0 0 34.717n 0 34.817n {vdd} 47.917n {vdd} 48.017n 0)
Van3 an3 0 PWL(0 0 84.717n 0 84.817n {vdd} 97.917n {vdd} 98.017n 0)
Van2 an2 0 PWL(0 0 88.883n 0 88.983n {vdd} 97.917n {vdd} 98.017n 0)
Van1 an1 0 PWL(0 0 43.050n 0 43.150n {vdd} 47.917n {vdd} 48.017n 0)

* KIT BUFFERS
* The cells of sar9_analog, line by line. Zero-volt sources sense the charge that each driver
* input draws from its cell.
Xbp14 ap14 0 0 vdd vdd yp14 sky130_fd_sc_hd__buf_12
Xbp13 ap13 0 0 vdd vdd yp13 sky130_fd_sc_hd__bufinv_16
Xbp12 ap12 0 0 vdd vdd yp12 sky130_fd_sc_hd__buf_8
Xbp11 ap11 0 0 vdd vdd yp11 sky130_fd_sc_hd__bufinv_8
Xbp10 ap10 0 0 vdd vdd yp10 sky130_fd_sc_hd__buf_4
Xbp9 ap9 0 0 vdd vdd yp9 sky130_fd_sc_hd__bufinv_8
Xbp8 ap8 0 0 vdd vdd yp8 sky130_fd_sc_hd__buf_2
Xbp7 ap7 0 0 vdd vdd yp7 sky130_fd_sc_hd__inv_2
Xbp6 ap6 0 0 vdd vdd yp6 sky130_fd_sc_hd__buf_1
Xbp5 ap5 0 0 vdd vdd yp5 sky130_fd_sc_hd__inv_1
Xbp4 ap4 0 0 vdd vdd yp4 sky130_fd_sc_hd__buf_1
Xbp3 ap3 0 0 vdd vdd yp3 sky130_fd_sc_hd__inv_1
Xbp2 ap2 0 0 vdd vdd yp2 sky130_fd_sc_hd__buf_1
Xbp1 ap1 0 0 vdd vdd yp1 sky130_fd_sc_hd__buf_1
Vsp14 yp14 inp14 0
Vsp13 yp13 inp13 0
Vsp12 yp12 inp12 0
Vsp11 yp11 inp11 0
Vsp10 yp10 inp10 0
Vsp9 yp9 inp9 0
Vsp8 yp8 inp8 0
Vsp7 yp7 inp7 0
Vsp6 yp6 inp6 0
Vsp5 yp5 inp5 0
Vsp4 yp4 inp4 0
Vsp3 yp3 inp3 0
Vsp2 yp2 inp2 0
Vsp1 yp1 inp1 0
Xbn14 an14 0 0 vdd vdd yn14 sky130_fd_sc_hd__buf_12
Xbn13 an13 0 0 vdd vdd yn13 sky130_fd_sc_hd__bufinv_16
Xbn12 an12 0 0 vdd vdd yn12 sky130_fd_sc_hd__buf_8
Xbn11 an11 0 0 vdd vdd yn11 sky130_fd_sc_hd__bufinv_8
Xbn10 an10 0 0 vdd vdd yn10 sky130_fd_sc_hd__buf_4
Xbn9 an9 0 0 vdd vdd yn9 sky130_fd_sc_hd__bufinv_8
Xbn8 an8 0 0 vdd vdd yn8 sky130_fd_sc_hd__buf_2
Xbn7 an7 0 0 vdd vdd yn7 sky130_fd_sc_hd__inv_2
Xbn6 an6 0 0 vdd vdd yn6 sky130_fd_sc_hd__buf_1
Xbn5 an5 0 0 vdd vdd yn5 sky130_fd_sc_hd__inv_1
Xbn4 an4 0 0 vdd vdd yn4 sky130_fd_sc_hd__buf_1
Xbn3 an3 0 0 vdd vdd yn3 sky130_fd_sc_hd__inv_1
Xbn2 an2 0 0 vdd vdd yn2 sky130_fd_sc_hd__buf_1
Xbn1 an1 0 0 vdd vdd yn1 sky130_fd_sc_hd__buf_1
Vsn14 yn14 inn14 0
Vsn13 yn13 inn13 0
Vsn12 yn12 inn12 0
Vsn11 yn11 inn11 0
Vsn10 yn10 inn10 0
Vsn9 yn9 inn9 0
Vsn8 yn8 inn8 0
Vsn7 yn7 inn7 0
Vsn6 yn6 inn6 0
Vsn5 yn5 inn5 0
Vsn4 yn4 inn4 0
Vsn3 yn3 inn3 0
Vsn2 yn2 inn2 0
Vsn1 yn1 inn1 0

* Array B's lines have latches and cells of their own, which switch with array A's at 0 dB.
Xbpb14 ap14 0 0 vdd vdd ypb14 sky130_fd_sc_hd__buf_12
Xbpb13 ap13 0 0 vdd vdd ypb13 sky130_fd_sc_hd__bufinv_16
Xbpb12 ap12 0 0 vdd vdd ypb12 sky130_fd_sc_hd__buf_8
Xbpb11 ap11 0 0 vdd vdd ypb11 sky130_fd_sc_hd__bufinv_8
Xbpb10 ap10 0 0 vdd vdd ypb10 sky130_fd_sc_hd__buf_4
Xbpb9 ap9 0 0 vdd vdd ypb9 sky130_fd_sc_hd__bufinv_8
Xbpb8 ap8 0 0 vdd vdd ypb8 sky130_fd_sc_hd__buf_2
Xbpb7 ap7 0 0 vdd vdd ypb7 sky130_fd_sc_hd__inv_2
Xbpb6 ap6 0 0 vdd vdd ypb6 sky130_fd_sc_hd__buf_1
Xbpb5 ap5 0 0 vdd vdd ypb5 sky130_fd_sc_hd__inv_1
Xbpb4 ap4 0 0 vdd vdd ypb4 sky130_fd_sc_hd__buf_1
Xbpb3 ap3 0 0 vdd vdd ypb3 sky130_fd_sc_hd__inv_1
Xbpb2 ap2 0 0 vdd vdd ypb2 sky130_fd_sc_hd__buf_1
Xbpb1 ap1 0 0 vdd vdd ypb1 sky130_fd_sc_hd__buf_1
Vspb14 ypb14 inpb14 0
Vspb13 ypb13 inpb13 0
Vspb12 ypb12 inpb12 0
Vspb11 ypb11 inpb11 0
Vspb10 ypb10 inpb10 0
Vspb9 ypb9 inpb9 0
Vspb8 ypb8 inpb8 0
Vspb7 ypb7 inpb7 0
Vspb6 ypb6 inpb6 0
Vspb5 ypb5 inpb5 0
Vspb4 ypb4 inpb4 0
Vspb3 ypb3 inpb3 0
Vspb2 ypb2 inpb2 0
Vspb1 ypb1 inpb1 0
Xbnb14 an14 0 0 vdd vdd ynb14 sky130_fd_sc_hd__buf_12
Xbnb13 an13 0 0 vdd vdd ynb13 sky130_fd_sc_hd__bufinv_16
Xbnb12 an12 0 0 vdd vdd ynb12 sky130_fd_sc_hd__buf_8
Xbnb11 an11 0 0 vdd vdd ynb11 sky130_fd_sc_hd__bufinv_8
Xbnb10 an10 0 0 vdd vdd ynb10 sky130_fd_sc_hd__buf_4
Xbnb9 an9 0 0 vdd vdd ynb9 sky130_fd_sc_hd__bufinv_8
Xbnb8 an8 0 0 vdd vdd ynb8 sky130_fd_sc_hd__buf_2
Xbnb7 an7 0 0 vdd vdd ynb7 sky130_fd_sc_hd__inv_2
Xbnb6 an6 0 0 vdd vdd ynb6 sky130_fd_sc_hd__buf_1
Xbnb5 an5 0 0 vdd vdd ynb5 sky130_fd_sc_hd__inv_1
Xbnb4 an4 0 0 vdd vdd ynb4 sky130_fd_sc_hd__buf_1
Xbnb3 an3 0 0 vdd vdd ynb3 sky130_fd_sc_hd__inv_1
Xbnb2 an2 0 0 vdd vdd ynb2 sky130_fd_sc_hd__buf_1
Xbnb1 an1 0 0 vdd vdd ynb1 sky130_fd_sc_hd__buf_1
Vsnb14 ynb14 innb14 0
Vsnb13 ynb13 innb13 0
Vsnb12 ynb12 innb12 0
Vsnb11 ynb11 innb11 0
Vsnb10 ynb10 innb10 0
Vsnb9 ynb9 innb9 0
Vsnb8 ynb8 innb8 0
Vsnb7 ynb7 innb7 0
Vsnb6 ynb6 innb6 0
Vsnb5 ynb5 innb5 0
Vsnb4 ynb4 innb4 0
Vsnb3 ynb3 innb3 0
Vsnb2 ynb2 innb2 0
Vsnb1 ynb1 innb1 0

.control
set num_threads=1
save v(vref_ext) v(vrefl_ext) i(vref) i(vrefl) i(vddd) v(vdd) i(vsp14) i(vsp13) i(vsp12) i(vsp11) i(vsp10) i(vsp9) i(vsp8) i(vsp7) i(vsp6) i(vsp5) i(vsp4) i(vsp3) i(vsp2) i(vsp1) i(vsn14) i(vsn13) i(vsn12) i(vsn11) i(vsn10) i(vsn9) i(vsn8) i(vsn7) i(vsn6) i(vsn5) i(vsn4) i(vsn3) i(vsn2) i(vsn1)
+ i(vspb14) i(vspb13) i(vspb12) i(vspb11) i(vspb10) i(vspb9) i(vspb8) i(vspb7) i(vspb6) i(vspb5) i(vspb4) i(vspb3) i(vspb2) i(vspb1) i(vsnb14) i(vsnb13) i(vsnb12) i(vsnb11) i(vsnb10) i(vsnb9) i(vsnb8) i(vsnb7) i(vsnb6) i(vsnb5) i(vsnb4) i(vsnb3) i(vsnb2) i(vsnb1)
tran 10p 100n 0 20p
let gate = 0
let gate = gate + (i(vsp14) + abs(i(vsp14))) / 2
let gate = gate + (i(vsp13) + abs(i(vsp13))) / 2
let gate = gate + (i(vsp12) + abs(i(vsp12))) / 2
let gate = gate + (i(vsp11) + abs(i(vsp11))) / 2
let gate = gate + (i(vsp10) + abs(i(vsp10))) / 2
let gate = gate + (i(vsp9) + abs(i(vsp9))) / 2
let gate = gate + (i(vsp8) + abs(i(vsp8))) / 2
let gate = gate + (i(vsp7) + abs(i(vsp7))) / 2
let gate = gate + (i(vsp6) + abs(i(vsp6))) / 2
let gate = gate + (i(vsp5) + abs(i(vsp5))) / 2
let gate = gate + (i(vsp4) + abs(i(vsp4))) / 2
let gate = gate + (i(vsp3) + abs(i(vsp3))) / 2
let gate = gate + (i(vsp2) + abs(i(vsp2))) / 2
let gate = gate + (i(vsp1) + abs(i(vsp1))) / 2
let gate = gate + (i(vsn14) + abs(i(vsn14))) / 2
let gate = gate + (i(vsn13) + abs(i(vsn13))) / 2
let gate = gate + (i(vsn12) + abs(i(vsn12))) / 2
let gate = gate + (i(vsn11) + abs(i(vsn11))) / 2
let gate = gate + (i(vsn10) + abs(i(vsn10))) / 2
let gate = gate + (i(vsn9) + abs(i(vsn9))) / 2
let gate = gate + (i(vsn8) + abs(i(vsn8))) / 2
let gate = gate + (i(vsn7) + abs(i(vsn7))) / 2
let gate = gate + (i(vsn6) + abs(i(vsn6))) / 2
let gate = gate + (i(vsn5) + abs(i(vsn5))) / 2
let gate = gate + (i(vsn4) + abs(i(vsn4))) / 2
let gate = gate + (i(vsn3) + abs(i(vsn3))) / 2
let gate = gate + (i(vsn2) + abs(i(vsn2))) / 2
let gate = gate + (i(vsn1) + abs(i(vsn1))) / 2
let gate = gate + (i(vspb14) + abs(i(vspb14))) / 2
let gate = gate + (i(vspb13) + abs(i(vspb13))) / 2
let gate = gate + (i(vspb12) + abs(i(vspb12))) / 2
let gate = gate + (i(vspb11) + abs(i(vspb11))) / 2
let gate = gate + (i(vspb10) + abs(i(vspb10))) / 2
let gate = gate + (i(vspb9) + abs(i(vspb9))) / 2
let gate = gate + (i(vspb8) + abs(i(vspb8))) / 2
let gate = gate + (i(vspb7) + abs(i(vspb7))) / 2
let gate = gate + (i(vspb6) + abs(i(vspb6))) / 2
let gate = gate + (i(vspb5) + abs(i(vspb5))) / 2
let gate = gate + (i(vspb4) + abs(i(vspb4))) / 2
let gate = gate + (i(vspb3) + abs(i(vspb3))) / 2
let gate = gate + (i(vspb2) + abs(i(vspb2))) / 2
let gate = gate + (i(vspb1) + abs(i(vspb1))) / 2
let gate = gate + (i(vsnb14) + abs(i(vsnb14))) / 2
let gate = gate + (i(vsnb13) + abs(i(vsnb13))) / 2
let gate = gate + (i(vsnb12) + abs(i(vsnb12))) / 2
let gate = gate + (i(vsnb11) + abs(i(vsnb11))) / 2
let gate = gate + (i(vsnb10) + abs(i(vsnb10))) / 2
let gate = gate + (i(vsnb9) + abs(i(vsnb9))) / 2
let gate = gate + (i(vsnb8) + abs(i(vsnb8))) / 2
let gate = gate + (i(vsnb7) + abs(i(vsnb7))) / 2
let gate = gate + (i(vsnb6) + abs(i(vsnb6))) / 2
let gate = gate + (i(vsnb5) + abs(i(vsnb5))) / 2
let gate = gate + (i(vsnb4) + abs(i(vsnb4))) / 2
let gate = gate + (i(vsnb3) + abs(i(vsnb3))) / 2
let gate = gate + (i(vsnb2) + abs(i(vsnb2))) / 2
let gate = gate + (i(vsnb1) + abs(i(vsnb1))) / 2
meas tran iref avg i(vref) from=0 to=100n
meas tran irefl avg i(vrefl) from=0 to=100n
meas tran iddd avg i(vddd) from=0 to=100n
meas tran vrefavg avg v(vref_ext) from=0 to=100n
meas tran vreflavg avg v(vrefl_ext) from=0 to=100n
meas tran vddavg avg v(vdd) from=0 to=100n
meas tran qgate integ gate from=0 to=100n
let power_vref_uw = -(iref * vrefavg + irefl * vreflavg) * 1e6
let power_drv_vdd_uw = -iddd * vddavg * 1e6
let power_gate_uw = qgate * vddavg / 100e-9 * 1e6
let power_dac_uw = power_vref_uw + power_drv_vdd_uw + power_gate_uw
print power_vref_uw power_drv_vdd_uw power_gate_uw power_dac_uw
.endc
.end
