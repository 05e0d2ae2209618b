v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/generate/sar9_dac_cells.tcl, which places each label on its pin} -300 -700 0 0 0.3 0.3 {}
T {Each unit is its own cap_mim_m3_1 instance (xschem instance arrays), so every unit draws
its own mismatch exactly as the drawn array will, and LVS can match unit for unit.
One instance per group with m would scale the value but not the kit's mismatch sigma.} -40 -560 0 0 0.3 0.3 {}
T {Unit 3 x 3 um: 19.9 fF at tt, 16.6 fF at cap low, so 256 Cu / CT stays above 0.988 at ff_cold
with 50 fF of top-plate parasitics. c0 (capm, met4 side) faces the top plate, c1 (met3 bottom plate) is driven.} -40 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=TOPP}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=TOPN}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=BP[14:0]}
C {devices/ipin.sym} -300 -210 0 0 {name=p4 lab=BN[14:0]}
C {devices/iopin.sym} -300 -180 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CP14[63:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=TOPP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=BP[14]}
T {line 14, 64 Cu half a} 30 -80 0 0 0.2 0.2 {}
C {devices/capa.sym} 120 0 0 0 {name=CBP14 value=47.8f m=1}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l3 lab=BP[14]}
C {devices/lab_pin.sym} 120 30 0 0 {name=l4 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 130 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CN14[63:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 0 {name=l5 lab=TOPN}
C {devices/lab_pin.sym} 0 530 0 0 {name=l6 lab=BN[14]}
T {line 14, 64 Cu half a} 30 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 120 500 0 0 {name=CBN14 value=47.8f m=1}
C {devices/lab_pin.sym} 120 470 0 0 {name=l7 lab=BN[14]}
C {devices/lab_pin.sym} 120 530 0 0 {name=l8 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 130 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=CP13[63:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l9 lab=TOPP}
C {devices/lab_pin.sym} 260 30 0 0 {name=l10 lab=BP[13]}
T {line 13, 64 Cu half b} 290 -80 0 0 0.2 0.2 {}
C {devices/capa.sym} 380 0 0 0 {name=CBP13 value=47.8f m=1}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l11 lab=BP[13]}
C {devices/lab_pin.sym} 380 30 0 0 {name=l12 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 390 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 500 0 0 {name=CN13[63:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 470 0 0 {name=l13 lab=TOPN}
C {devices/lab_pin.sym} 260 530 0 0 {name=l14 lab=BN[13]}
T {line 13, 64 Cu half b} 290 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 380 500 0 0 {name=CBN13 value=47.8f m=1}
C {devices/lab_pin.sym} 380 470 0 0 {name=l15 lab=BN[13]}
C {devices/lab_pin.sym} 380 530 0 0 {name=l16 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 390 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=CP12[31:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l17 lab=TOPP}
C {devices/lab_pin.sym} 520 30 0 0 {name=l18 lab=BP[12]}
T {line 12, 32 Cu half a} 550 -80 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 0 0 0 {name=CBP12 value=25.4f m=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l19 lab=BP[12]}
C {devices/lab_pin.sym} 640 30 0 0 {name=l20 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 650 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 500 0 0 {name=CN12[31:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 0 {name=l21 lab=TOPN}
C {devices/lab_pin.sym} 520 530 0 0 {name=l22 lab=BN[12]}
T {line 12, 32 Cu half a} 550 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 640 500 0 0 {name=CBN12 value=25.4f m=1}
C {devices/lab_pin.sym} 640 470 0 0 {name=l23 lab=BN[12]}
C {devices/lab_pin.sym} 640 530 0 0 {name=l24 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 650 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=CP11[31:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l25 lab=TOPP}
C {devices/lab_pin.sym} 780 30 0 0 {name=l26 lab=BP[11]}
T {line 11, 32 Cu half b} 810 -80 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 0 0 0 {name=CBP11 value=25.4f m=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l27 lab=BP[11]}
C {devices/lab_pin.sym} 900 30 0 0 {name=l28 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 910 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 500 0 0 {name=CN11[31:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 470 0 0 {name=l29 lab=TOPN}
C {devices/lab_pin.sym} 780 530 0 0 {name=l30 lab=BN[11]}
T {line 11, 32 Cu half b} 810 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 500 0 0 {name=CBN11 value=25.4f m=1}
C {devices/lab_pin.sym} 900 470 0 0 {name=l31 lab=BN[11]}
C {devices/lab_pin.sym} 900 530 0 0 {name=l32 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 910 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=CP10[15:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l33 lab=TOPP}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l34 lab=BP[10]}
T {line 10, 16 Cu half a} 1070 -80 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 0 0 0 {name=CBP10 value=14.2f m=1}
C {devices/lab_pin.sym} 1160 -30 0 0 {name=l35 lab=BP[10]}
C {devices/lab_pin.sym} 1160 30 0 0 {name=l36 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 1170 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 500 0 0 {name=CN10[15:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 470 0 0 {name=l37 lab=TOPN}
C {devices/lab_pin.sym} 1040 530 0 0 {name=l38 lab=BN[10]}
T {line 10, 16 Cu half a} 1070 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1160 500 0 0 {name=CBN10 value=14.2f m=1}
C {devices/lab_pin.sym} 1160 470 0 0 {name=l39 lab=BN[10]}
C {devices/lab_pin.sym} 1160 530 0 0 {name=l40 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 1170 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=CP9[15:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l41 lab=TOPP}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l42 lab=BP[9]}
T {line 9, 16 Cu half b} 1330 -80 0 0 0.2 0.2 {}
C {devices/capa.sym} 1420 0 0 0 {name=CBP9 value=14.2f m=1}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l43 lab=BP[9]}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l44 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 1430 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 500 0 0 {name=CN9[15:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 470 0 0 {name=l45 lab=TOPN}
C {devices/lab_pin.sym} 1300 530 0 0 {name=l46 lab=BN[9]}
T {line 9, 16 Cu half b} 1330 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1420 500 0 0 {name=CBN9 value=14.2f m=1}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l47 lab=BN[9]}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l48 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 1430 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=CP8[7:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l49 lab=TOPP}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l50 lab=BP[8]}
T {line 8, 8 Cu half a} 1590 -80 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 0 0 0 {name=CBP8 value=8.6f m=1}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l51 lab=BP[8]}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l52 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 1690 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 500 0 0 {name=CN8[7:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 470 0 0 {name=l53 lab=TOPN}
C {devices/lab_pin.sym} 1560 530 0 0 {name=l54 lab=BN[8]}
T {line 8, 8 Cu half a} 1590 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 500 0 0 {name=CBN8 value=8.6f m=1}
C {devices/lab_pin.sym} 1680 470 0 0 {name=l55 lab=BN[8]}
C {devices/lab_pin.sym} 1680 530 0 0 {name=l56 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 1690 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 0 0 0 {name=CP7[7:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l57 lab=TOPP}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l58 lab=BP[7]}
T {line 7, 8 Cu half b} 1850 -80 0 0 0.2 0.2 {}
C {devices/capa.sym} 1940 0 0 0 {name=CBP7 value=8.6f m=1}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l59 lab=BP[7]}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l60 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 1950 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 500 0 0 {name=CN7[7:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l61 lab=TOPN}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l62 lab=BN[7]}
T {line 7, 8 Cu half b} 1850 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 1940 500 0 0 {name=CBN7 value=8.6f m=1}
C {devices/lab_pin.sym} 1940 470 0 0 {name=l63 lab=BN[7]}
C {devices/lab_pin.sym} 1940 530 0 0 {name=l64 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 1950 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 0 0 0 {name=CP6[3:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -30 0 0 {name=l65 lab=TOPP}
C {devices/lab_pin.sym} 2080 30 0 0 {name=l66 lab=BP[6]}
T {line 6, 4 Cu half a} 2110 -80 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 0 0 0 {name=CBP6 value=5.8f m=1}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l67 lab=BP[6]}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l68 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 2210 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 500 0 0 {name=CN6[3:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 470 0 0 {name=l69 lab=TOPN}
C {devices/lab_pin.sym} 2080 530 0 0 {name=l70 lab=BN[6]}
T {line 6, 4 Cu half a} 2110 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 500 0 0 {name=CBN6 value=5.8f m=1}
C {devices/lab_pin.sym} 2200 470 0 0 {name=l71 lab=BN[6]}
C {devices/lab_pin.sym} 2200 530 0 0 {name=l72 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 2210 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 0 0 0 {name=CP5[3:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 -30 0 0 {name=l73 lab=TOPP}
C {devices/lab_pin.sym} 2340 30 0 0 {name=l74 lab=BP[5]}
T {line 5, 4 Cu half b} 2370 -80 0 0 0.2 0.2 {}
C {devices/capa.sym} 2460 0 0 0 {name=CBP5 value=5.8f m=1}
C {devices/lab_pin.sym} 2460 -30 0 0 {name=l75 lab=BP[5]}
C {devices/lab_pin.sym} 2460 30 0 0 {name=l76 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 2470 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 500 0 0 {name=CN5[3:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 470 0 0 {name=l77 lab=TOPN}
C {devices/lab_pin.sym} 2340 530 0 0 {name=l78 lab=BN[5]}
T {line 5, 4 Cu half b} 2370 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 2460 500 0 0 {name=CBN5 value=5.8f m=1}
C {devices/lab_pin.sym} 2460 470 0 0 {name=l79 lab=BN[5]}
C {devices/lab_pin.sym} 2460 530 0 0 {name=l80 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 2470 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 0 0 0 {name=CP4[1:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l81 lab=TOPP}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l82 lab=BP[4]}
T {line 4, 2 Cu half a} 2630 -80 0 0 0.2 0.2 {}
C {devices/capa.sym} 2720 0 0 0 {name=CBP4 value=4.4f m=1}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l83 lab=BP[4]}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l84 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 2730 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 500 0 0 {name=CN4[1:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 470 0 0 {name=l85 lab=TOPN}
C {devices/lab_pin.sym} 2600 530 0 0 {name=l86 lab=BN[4]}
T {line 4, 2 Cu half a} 2630 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 2720 500 0 0 {name=CBN4 value=4.4f m=1}
C {devices/lab_pin.sym} 2720 470 0 0 {name=l87 lab=BN[4]}
C {devices/lab_pin.sym} 2720 530 0 0 {name=l88 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 2730 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2860 0 0 0 {name=CP3[1:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2860 -30 0 0 {name=l89 lab=TOPP}
C {devices/lab_pin.sym} 2860 30 0 0 {name=l90 lab=BP[3]}
T {line 3, 2 Cu half b} 2890 -80 0 0 0.2 0.2 {}
C {devices/capa.sym} 2980 0 0 0 {name=CBP3 value=4.4f m=1}
C {devices/lab_pin.sym} 2980 -30 0 0 {name=l91 lab=BP[3]}
C {devices/lab_pin.sym} 2980 30 0 0 {name=l92 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 2990 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2860 500 0 0 {name=CN3[1:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2860 470 0 0 {name=l93 lab=TOPN}
C {devices/lab_pin.sym} 2860 530 0 0 {name=l94 lab=BN[3]}
T {line 3, 2 Cu half b} 2890 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 2980 500 0 0 {name=CBN3 value=4.4f m=1}
C {devices/lab_pin.sym} 2980 470 0 0 {name=l95 lab=BN[3]}
C {devices/lab_pin.sym} 2980 530 0 0 {name=l96 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 2990 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 0 0 0 {name=CP2[1:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -30 0 0 {name=l97 lab=TOPP}
C {devices/lab_pin.sym} 3120 30 0 0 {name=l98 lab=BP[2]}
T {line 2, 2 Cu monotonic} 3150 -80 0 0 0.2 0.2 {}
C {devices/capa.sym} 3240 0 0 0 {name=CBP2 value=4.4f m=1}
C {devices/lab_pin.sym} 3240 -30 0 0 {name=l99 lab=BP[2]}
C {devices/lab_pin.sym} 3240 30 0 0 {name=l100 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 3250 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 500 0 0 {name=CN2[1:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3120 470 0 0 {name=l101 lab=TOPN}
C {devices/lab_pin.sym} 3120 530 0 0 {name=l102 lab=BN[2]}
T {line 2, 2 Cu monotonic} 3150 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 3240 500 0 0 {name=CBN2 value=4.4f m=1}
C {devices/lab_pin.sym} 3240 470 0 0 {name=l103 lab=BN[2]}
C {devices/lab_pin.sym} 3240 530 0 0 {name=l104 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 3250 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3380 0 0 0 {name=CP1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3380 -30 0 0 {name=l105 lab=TOPP}
C {devices/lab_pin.sym} 3380 30 0 0 {name=l106 lab=BP[1]}
T {line 1, 1 Cu monotonic} 3410 -80 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 0 0 0 {name=CBP1 value=3.7f m=1}
C {devices/lab_pin.sym} 3500 -30 0 0 {name=l107 lab=BP[1]}
C {devices/lab_pin.sym} 3500 30 0 0 {name=l108 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 3510 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3380 500 0 0 {name=CN1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3380 470 0 0 {name=l109 lab=TOPN}
C {devices/lab_pin.sym} 3380 530 0 0 {name=l110 lab=BN[1]}
T {line 1, 1 Cu monotonic} 3410 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 500 0 0 {name=CBN1 value=3.7f m=1}
C {devices/lab_pin.sym} 3500 470 0 0 {name=l111 lab=BN[1]}
C {devices/lab_pin.sym} 3500 530 0 0 {name=l112 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 3510 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3640 0 0 0 {name=CP0 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3640 -30 0 0 {name=l113 lab=TOPP}
C {devices/lab_pin.sym} 3640 30 0 0 {name=l114 lab=BP[0]}
T {line 0, 1 Cu dummy} 3670 -80 0 0 0.2 0.2 {}
C {devices/capa.sym} 3760 0 0 0 {name=CBP0 value=3.7f m=1}
C {devices/lab_pin.sym} 3760 -30 0 0 {name=l115 lab=BP[0]}
C {devices/lab_pin.sym} 3760 30 0 0 {name=l116 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 3770 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3640 500 0 0 {name=CN0 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3640 470 0 0 {name=l117 lab=TOPN}
C {devices/lab_pin.sym} 3640 530 0 0 {name=l118 lab=BN[0]}
T {line 0, 1 Cu dummy} 3670 420 0 0 0.2 0.2 {}
C {devices/capa.sym} 3760 500 0 0 {name=CBN0 value=3.7f m=1}
C {devices/lab_pin.sym} 3760 470 0 0 {name=l119 lab=BN[0]}
C {devices/lab_pin.sym} 3760 530 0 0 {name=l120 lab=VSS}
T {met3 plate and route to substrate,
wire estimate (0.7 fF a unit + 3 fF)} 3770 540 0 0 0.15 0.15 {}
C {devices/capa.sym} 4000 -250 0 0 {name=CWTOPP value=13f m=1}
C {devices/lab_pin.sym} 4000 -280 0 0 {name=l121 lab=TOPP}
C {devices/lab_pin.sym} 4000 -220 0 0 {name=l122 lab=VSS}
T {top-plate routing, wire estimate} 4020 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 4000 250 0 0 {name=CWTOPN value=13f m=1}
C {devices/lab_pin.sym} 4000 220 0 0 {name=l123 lab=TOPN}
C {devices/lab_pin.sym} 4000 280 0 0 {name=l124 lab=VSS}
T {top-plate routing, wire estimate} 4020 290 0 0 0.2 0.2 {}
