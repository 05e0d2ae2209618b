drv_step: largest split-pair step of both arrays from the muxed rail at VREF and at VREFL, and a whole-array step

* SUPPLIES
* The run at VREF comes first. alterparam then sets sel for the run at VREFL.
.param sel = 0
Vdd vdd 0 {vdd}
Vref vref_ext 0 {vref}
Rref vref_ext vref 10
Vrefl vrefl_ext 0 {vref/sqrt(2)}
Rrefl vrefl_ext vrefl 10
Vcm vcm 0 {vcm}

* REFERENCE SELECTION
Vsel sel_in 0 {sel*vdd}
Xbufsel sel_in 0 0 vdd vdd sell sky130_fd_sc_hd__buf_2
Xmux vdd 0 vref vrefl vrefd sell sar9_refmux
Xdecap vrefd 0 sar9_decap

* ARRAY A
Xdrvp vdd vrefd 0 inp14 inp13 inp12 inp11 inp10 inp9 inp8 inp7 inp6 inp5 inp4 inp3 inp2 inp1
+ bp14 bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 sar9_drv
Xdrvn vdd vrefd 0 inn14 inn13 inn12 inn11 inn10 inn9 inn8 inn7 inn6 inn5 inn4 inn3 inn2 inn1
+ bn14 bn13 bn12 bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 sar9_drv
Xcdac topp topn bp14 bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1
+ bn14 bn13 bn12 bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 0 sar9_cdac

* ARRAY B
* Array B, switching with array A as at 0 and +3 dB.
Xdrvpb vdd vrefd 0 inpb14 inpb13 inpb12 inpb11 inpb10 inpb9 inpb8 inpb7 inpb6 inpb5 inpb4 inpb3 inpb2 inpb1
+ bpb14 bpb13 bpb12 bpb11 bpb10 bpb9 bpb8 bpb7 bpb6 bpb5 bpb4 bpb3 bpb2 bpb1 sar9_drv
Xdrvnb vdd vrefd 0 innb14 innb13 innb12 innb11 innb10 innb9 innb8 innb7 innb6 innb5 innb4 innb3 innb2 innb1
+ bnb14 bnb13 bnb12 bnb11 bnb10 bnb9 bnb8 bnb7 bnb6 bnb5 bnb4 bnb3 bnb2 bnb1 sar9_drv
Xcdacb topp topn bpb14 bpb13 bpb12 bpb11 bpb10 bpb9 bpb8 bpb7 bpb6 bpb5 bpb4 bpb3 bpb2 bpb1
+ bnb14 bnb13 bnb12 bnb11 bnb10 bnb9 bnb8 bnb7 bnb6 bnb5 bnb4 bnb3 bnb2 bnb1 0 sar9_cdacb

* TOP-PLATE LOADS
* The switch's drain budget is 12 fF for each array on the tops.
Cswp topp 0 24f
Ccompp topp 0 25f
Cswn topn 0 24f
Ccompn topn 0 25f

* TOP HOLD SWITCHES
* Small nfets hold both tops at vcm and open before the step, so the top charge is fixed as after a sample.
Vhold hold_in 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
Xbufh hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_1
Xswp topp hold vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xswn topn hold vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DRIVER INPUTS
* Sampling state: every cell input low, so the a halves and monotonic lines sit at the rail and
* the b halves, behind their inverting cells, at ground.
* At 2 ns the a half of line 14 falls on the P side and the b half of line 13 rises on the N side.
* At 10.5 ns every P line goes to ground, and at 14 ns every P line goes to the rail.
.param tr = 100p
.param t1 = 2n
.param t2 = 10.5n
.param t3 = 14n
Vap14 ap14 0 PWL(0 0 {t1} 0 {t1+tr} {vdd} {t3} {vdd} {t3+tr} 0)
Vap13 ap13 0 PWL(0 0 {t2} 0 {t3} 0 {t3+tr} {vdd})
Vap12 ap12 0 PWL(0 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0)
Vap11 ap11 0 PWL(0 0 {t2} 0 {t3} 0 {t3+tr} {vdd})
Vap10 ap10 0 PWL(0 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0)
Vap9 ap9 0 PWL(0 0 {t2} 0 {t3} 0 {t3+tr} {vdd})
Vap8 ap8 0 PWL(0 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0)
Vap7 ap7 0 PWL(0 0 {t2} 0 {t3} 0 {t3+tr} {vdd})
Vap6 ap6 0 PWL(0 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0)
Vap5 ap5 0 PWL(0 0 {t2} 0 {t3} 0 {t3+tr} {vdd})
Vap4 ap4 0 PWL(0 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0)
Vap3 ap3 0 PWL(0 0 {t2} 0 {t3} 0 {t3+tr} {vdd})
Vap2 ap2 0 PWL(0 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0)
Vap1 ap1 0 PWL(0 0 {t2} 0 {t2+tr} {vdd} {t3} {vdd} {t3+tr} 0)
Van13 an13 0 PWL(0 0 {t1} 0 {t1+tr} {vdd})
Vlow alow 0 0

* KIT BUFFERS
* The cells of sar9_analog, line by line. Zero-volt sources sense the charge that each P-side
* driver input of array A draws.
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
Xbn14 alow 0 0 vdd vdd inn14 sky130_fd_sc_hd__buf_12
Xbn13 an13 0 0 vdd vdd inn13 sky130_fd_sc_hd__bufinv_16
Xbn12 alow 0 0 vdd vdd inn12 sky130_fd_sc_hd__buf_8
Xbn11 alow 0 0 vdd vdd inn11 sky130_fd_sc_hd__bufinv_8
Xbn10 alow 0 0 vdd vdd inn10 sky130_fd_sc_hd__buf_4
Xbn9 alow 0 0 vdd vdd inn9 sky130_fd_sc_hd__bufinv_8
Xbn8 alow 0 0 vdd vdd inn8 sky130_fd_sc_hd__buf_2
Xbn7 alow 0 0 vdd vdd inn7 sky130_fd_sc_hd__inv_2
Xbn6 alow 0 0 vdd vdd inn6 sky130_fd_sc_hd__buf_1
Xbn5 alow 0 0 vdd vdd inn5 sky130_fd_sc_hd__inv_1
Xbn4 alow 0 0 vdd vdd inn4 sky130_fd_sc_hd__buf_1
Xbn3 alow 0 0 vdd vdd inn3 sky130_fd_sc_hd__inv_1
Xbn2 alow 0 0 vdd vdd inn2 sky130_fd_sc_hd__buf_1
Xbn1 alow 0 0 vdd vdd inn1 sky130_fd_sc_hd__buf_1

* Array B's lines have latches and cells of their own, which switch with array A's.
Xbpb14 ap14 0 0 vdd vdd inpb14 sky130_fd_sc_hd__buf_12
Xbpb13 ap13 0 0 vdd vdd inpb13 sky130_fd_sc_hd__bufinv_16
Xbpb12 ap12 0 0 vdd vdd inpb12 sky130_fd_sc_hd__buf_8
Xbpb11 ap11 0 0 vdd vdd inpb11 sky130_fd_sc_hd__bufinv_8
Xbpb10 ap10 0 0 vdd vdd inpb10 sky130_fd_sc_hd__buf_4
Xbpb9 ap9 0 0 vdd vdd inpb9 sky130_fd_sc_hd__bufinv_8
Xbpb8 ap8 0 0 vdd vdd inpb8 sky130_fd_sc_hd__buf_2
Xbpb7 ap7 0 0 vdd vdd inpb7 sky130_fd_sc_hd__inv_2
Xbpb6 ap6 0 0 vdd vdd inpb6 sky130_fd_sc_hd__buf_1
Xbpb5 ap5 0 0 vdd vdd inpb5 sky130_fd_sc_hd__inv_1
Xbpb4 ap4 0 0 vdd vdd inpb4 sky130_fd_sc_hd__buf_1
Xbpb3 ap3 0 0 vdd vdd inpb3 sky130_fd_sc_hd__inv_1
Xbpb2 ap2 0 0 vdd vdd inpb2 sky130_fd_sc_hd__buf_1
Xbpb1 ap1 0 0 vdd vdd inpb1 sky130_fd_sc_hd__buf_1
Xbnb14 alow 0 0 vdd vdd innb14 sky130_fd_sc_hd__buf_12
Xbnb13 an13 0 0 vdd vdd innb13 sky130_fd_sc_hd__bufinv_16
Xbnb12 alow 0 0 vdd vdd innb12 sky130_fd_sc_hd__buf_8
Xbnb11 alow 0 0 vdd vdd innb11 sky130_fd_sc_hd__bufinv_8
Xbnb10 alow 0 0 vdd vdd innb10 sky130_fd_sc_hd__buf_4
Xbnb9 alow 0 0 vdd vdd innb9 sky130_fd_sc_hd__bufinv_8
Xbnb8 alow 0 0 vdd vdd innb8 sky130_fd_sc_hd__buf_2
Xbnb7 alow 0 0 vdd vdd innb7 sky130_fd_sc_hd__inv_2
Xbnb6 alow 0 0 vdd vdd innb6 sky130_fd_sc_hd__buf_1
Xbnb5 alow 0 0 vdd vdd innb5 sky130_fd_sc_hd__inv_1
Xbnb4 alow 0 0 vdd vdd innb4 sky130_fd_sc_hd__buf_1
Xbnb3 alow 0 0 vdd vdd innb3 sky130_fd_sc_hd__inv_1
Xbnb2 alow 0 0 vdd vdd innb2 sky130_fd_sc_hd__buf_1
Xbnb1 alow 0 0 vdd vdd innb1 sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(topp) v(topn) v(vrefd) v(inp14) v(inn13) v(inp12) v(bp14) v(inp13)
+ i(vsp14) i(vsp13) i(vsp12) i(vsp11) i(vsp10) i(vsp9) i(vsp8) i(vsp7) i(vsp6) i(vsp5) i(vsp4) i(vsp3) i(vsp2) i(vsp1)
tran 2p 18.5n 0 5p
wrdata step_vref.txt v(topp) v(topn) v(vrefd) v(inp14) v(inn13) v(inp12)
wrdata array.txt v(topp) v(bp14) v(inp13)
+ i(vsp14) i(vsp13) i(vsp12) i(vsp11) i(vsp10) i(vsp9) i(vsp8) i(vsp7) i(vsp6) i(vsp5) i(vsp4) i(vsp3) i(vsp2) i(vsp1)

* The whole-array step is left out at VREFL, so the run ends once line 12 has started to rise.
alterparam sel = 1
reset
tran 2p 12.5n 0 5p
wrdata step_vrefl.txt v(topp) v(topn) v(vrefd) v(inp14) v(inn13) v(inp12)
.endc
.end
