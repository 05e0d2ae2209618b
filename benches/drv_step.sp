drv_step: largest split-pair step and whole-array step of sar9_drv, sar9_cdac and sar9_decap

* SUPPLIES
Vdd vdd 0 {vdd}
Vref vref_ext 0 {vref}
Rref vref_ext vref 10
Vcm vcm 0 {vcm}

* REFERENCE AND ARRAY
Xdecap vref 0 sar9_decap
Xdrvp vref 0 inp14 inp13 inp12 inp11 inp10 inp9 inp8 inp7 inp6 inp5 inp4 inp3 inp2 inp1
+ bp14 bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 sar9_drv
Xdrvn vref 0 inn14 inn13 inn12 inn11 inn10 inn9 inn8 inn7 inn6 inn5 inn4 inn3 inn2 inn1
+ bn14 bn13 bn12 bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 sar9_drv
Xcdac topp topn bp14 bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1
+ bn14 bn13 bn12 bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 0 sar9_cdac

* TOP-PLATE LOADS
Cswp topp 0 12f
Ccompp topp 0 25f
Cswn topn 0 12f
Ccompn topn 0 25f

* TOP HOLD SWITCHES
* Small nfets hold both tops at vcm and open before the step, so the top charge is fixed as after a sample.
Vhold hold_in 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)
Xbufh hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_1
Xswp topp hold vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xswn topn hold vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DRIVER INPUTS
* Sampling state: every cell input low, so the a halves and monotonic lines sit at VREF and
* the b halves, behind their inverting cells, at ground.
* At 2 ns the a half of line 14 falls on the P side and the b half of line 13 rises on the N side.
* At 10.5 ns every P line goes to ground, and at 14 ns every P line goes to VREF.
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
* driver input draws.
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

.control
set num_threads=1
save v(topp) v(topn) v(vref) v(inp14) v(inn13) v(inp12) v(bp14) v(inp13)
+ i(vsp14) i(vsp13) i(vsp12) i(vsp11) i(vsp10) i(vsp9) i(vsp8) i(vsp7) i(vsp6) i(vsp5) i(vsp4) i(vsp3) i(vsp2) i(vsp1)
tran 2p 18.5n 0 5p
wrdata step.txt v(topp) v(topn) v(vref) v(inp14) v(inn13) v(inp12)
wrdata array.txt v(topp) v(bp14) v(inp13)
+ i(vsp14) i(vsp13) i(vsp12) i(vsp11) i(vsp10) i(vsp9) i(vsp8) i(vsp7) i(vsp6) i(vsp5) i(vsp4) i(vsp3) i(vsp2) i(vsp1)
.endc
.end
