v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SPLIT-CAPACITOR DAC ARRAY B, 2 x 255 Cu} -200 -420 0 0 0.4 0.4 {}
T {Every unit is its own cap_mim_m3_1 instance (one instance array per line and side), so each unit draws its own
mismatch as in the drawn array and LVS can match unit for unit. One instance with m would scale the value but not
the kit's mismatch sigma.
Unit 2.95 x 2.95 um: 19.2 fF at tt and 16.1 fF at cap low, about 3 % under array A's 3 x 3 um unit, so the +6 and
+9 dB steps sit under their nominal gains and keep room for the comparator's offset. The scale dummy unit (line 0)
is left out, which buys back one Cu of span at cap low and puts line 1 at the centre of the common-centroid array.
c0 (capm) faces the top plate and c1 (met3 bottom plate) is driven.} -200 -360 0 0 0.25 0.25 {}
T {No wire estimates are kept here. The extraction of the drawn array gives the plate and top-plate
wiring parasitics, and LVS refuses ideal capacitors. The driver-to-array route is CWOUT in sar9_drv.
The benches simulate the extraction, and a run with --schematic has no wiring load on the tops.} 1800 -360 0 0 0.25 0.25 {}
T {P ARRAY} -200 -70 0 0 0.4 0.4 {}
T {N ARRAY} -200 270 0 0 0.4 0.4 {}
T {VSS has no device in the schematic. It stays a port for the
substrate parasitics that the array's extraction adds.} -170 545 0 0 0.25 0.25 {}

T {line 14, 64 Cu, half a} 10 -130 0 0 0.25 0.25 {}
T {line 13, 64 Cu, half b} 250 -130 0 0 0.25 0.25 {}
T {line 12, 32 Cu, half a} 490 -130 0 0 0.25 0.25 {}
T {line 11, 32 Cu, half b} 730 -130 0 0 0.25 0.25 {}
T {line 10, 16 Cu, half a} 970 -130 0 0 0.25 0.25 {}
T {line 9, 16 Cu, half b} 1210 -130 0 0 0.25 0.25 {}
T {line 8, 8 Cu, half a} 1450 -130 0 0 0.25 0.25 {}
T {line 7, 8 Cu, half b} 1690 -130 0 0 0.25 0.25 {}
T {line 6, 4 Cu, half a} 1930 -130 0 0 0.25 0.25 {}
T {line 5, 4 Cu, half b} 2170 -130 0 0 0.25 0.25 {}
T {line 4, 2 Cu, half a} 2410 -130 0 0 0.25 0.25 {}
T {line 3, 2 Cu, half b} 2650 -130 0 0 0.25 0.25 {}
T {line 2, 2 Cu, monotonic} 2890 -130 0 0 0.25 0.25 {}
T {line 1, 1 Cu, monotonic} 3130 -130 0 0 0.25 0.25 {}

T {line 14, 64 Cu, half a} 10 405 0 0 0.25 0.25 {}
T {line 13, 64 Cu, half b} 250 405 0 0 0.25 0.25 {}
T {line 12, 32 Cu, half a} 490 405 0 0 0.25 0.25 {}
T {line 11, 32 Cu, half b} 730 405 0 0 0.25 0.25 {}
T {line 10, 16 Cu, half a} 970 405 0 0 0.25 0.25 {}
T {line 9, 16 Cu, half b} 1210 405 0 0 0.25 0.25 {}
T {line 8, 8 Cu, half a} 1450 405 0 0 0.25 0.25 {}
T {line 7, 8 Cu, half b} 1690 405 0 0 0.25 0.25 {}
T {line 6, 4 Cu, half a} 1930 405 0 0 0.25 0.25 {}
T {line 5, 4 Cu, half b} 2170 405 0 0 0.25 0.25 {}
T {line 4, 2 Cu, half a} 2410 405 0 0 0.25 0.25 {}
T {line 3, 2 Cu, half b} 2650 405 0 0 0.25 0.25 {}
T {line 2, 2 Cu, monotonic} 2890 405 0 0 0.25 0.25 {}
T {line 1, 1 Cu, monotonic} 3130 405 0 0 0.25 0.25 {}

N -200 -150 0 -150 {lab=TOPP}
N 0 -150 240 -150 {lab=TOPP}
N 240 -150 480 -150 {lab=TOPP}
N 480 -150 720 -150 {lab=TOPP}
N 720 -150 960 -150 {lab=TOPP}
N 960 -150 1200 -150 {lab=TOPP}
N 1200 -150 1440 -150 {lab=TOPP}
N 1440 -150 1680 -150 {lab=TOPP}
N 1680 -150 1920 -150 {lab=TOPP}
N 1920 -150 2160 -150 {lab=TOPP}
N 2160 -150 2400 -150 {lab=TOPP}
N 2400 -150 2640 -150 {lab=TOPP}
N 2640 -150 2880 -150 {lab=TOPP}
N 2880 -150 3120 -150 {lab=TOPP}

N 0 -150 0 -30 {lab=TOPP}
N 240 -150 240 -30 {lab=TOPP}
N 480 -150 480 -30 {lab=TOPP}
N 720 -150 720 -30 {lab=TOPP}
N 960 -150 960 -30 {lab=TOPP}
N 1200 -150 1200 -30 {lab=TOPP}
N 1440 -150 1440 -30 {lab=TOPP}
N 1680 -150 1680 -30 {lab=TOPP}
N 1920 -150 1920 -30 {lab=TOPP}
N 2160 -150 2160 -30 {lab=TOPP}
N 2400 -150 2400 -30 {lab=TOPP}
N 2640 -150 2640 -30 {lab=TOPP}
N 2880 -150 2880 -30 {lab=TOPP}
N 3120 -150 3120 -30 {lab=TOPP}

N 0 30 0 80 {lab=BP[14]}
N -60 80 0 80 {lab=BP[14]}
N 240 30 240 80 {lab=BP[13]}
N 180 80 240 80 {lab=BP[13]}
N 480 30 480 80 {lab=BP[12]}
N 420 80 480 80 {lab=BP[12]}
N 720 30 720 80 {lab=BP[11]}
N 660 80 720 80 {lab=BP[11]}
N 960 30 960 80 {lab=BP[10]}
N 900 80 960 80 {lab=BP[10]}
N 1200 30 1200 80 {lab=BP[9]}
N 1140 80 1200 80 {lab=BP[9]}
N 1440 30 1440 80 {lab=BP[8]}
N 1380 80 1440 80 {lab=BP[8]}
N 1680 30 1680 80 {lab=BP[7]}
N 1620 80 1680 80 {lab=BP[7]}
N 1920 30 1920 80 {lab=BP[6]}
N 1860 80 1920 80 {lab=BP[6]}
N 2160 30 2160 80 {lab=BP[5]}
N 2100 80 2160 80 {lab=BP[5]}
N 2400 30 2400 80 {lab=BP[4]}
N 2340 80 2400 80 {lab=BP[4]}
N 2640 30 2640 80 {lab=BP[3]}
N 2580 80 2640 80 {lab=BP[3]}
N 2880 30 2880 80 {lab=BP[2]}
N 2820 80 2880 80 {lab=BP[2]}
N 3120 30 3120 80 {lab=BP[1]}
N 3060 80 3120 80 {lab=BP[1]}

N 0 220 0 270 {lab=BN[14]}
N -60 220 0 220 {lab=BN[14]}
N 240 220 240 270 {lab=BN[13]}
N 180 220 240 220 {lab=BN[13]}
N 480 220 480 270 {lab=BN[12]}
N 420 220 480 220 {lab=BN[12]}
N 720 220 720 270 {lab=BN[11]}
N 660 220 720 220 {lab=BN[11]}
N 960 220 960 270 {lab=BN[10]}
N 900 220 960 220 {lab=BN[10]}
N 1200 220 1200 270 {lab=BN[9]}
N 1140 220 1200 220 {lab=BN[9]}
N 1440 220 1440 270 {lab=BN[8]}
N 1380 220 1440 220 {lab=BN[8]}
N 1680 220 1680 270 {lab=BN[7]}
N 1620 220 1680 220 {lab=BN[7]}
N 1920 220 1920 270 {lab=BN[6]}
N 1860 220 1920 220 {lab=BN[6]}
N 2160 220 2160 270 {lab=BN[5]}
N 2100 220 2160 220 {lab=BN[5]}
N 2400 220 2400 270 {lab=BN[4]}
N 2340 220 2400 220 {lab=BN[4]}
N 2640 220 2640 270 {lab=BN[3]}
N 2580 220 2640 220 {lab=BN[3]}
N 2880 220 2880 270 {lab=BN[2]}
N 2820 220 2880 220 {lab=BN[2]}
N 3120 220 3120 270 {lab=BN[1]}
N 3060 220 3120 220 {lab=BN[1]}

N 0 330 0 450 {lab=TOPN}
N 240 330 240 450 {lab=TOPN}
N 480 330 480 450 {lab=TOPN}
N 720 330 720 450 {lab=TOPN}
N 960 330 960 450 {lab=TOPN}
N 1200 330 1200 450 {lab=TOPN}
N 1440 330 1440 450 {lab=TOPN}
N 1680 330 1680 450 {lab=TOPN}
N 1920 330 1920 450 {lab=TOPN}
N 2160 330 2160 450 {lab=TOPN}
N 2400 330 2400 450 {lab=TOPN}
N 2640 330 2640 450 {lab=TOPN}
N 2880 330 2880 450 {lab=TOPN}
N 3120 330 3120 450 {lab=TOPN}

N -200 450 0 450 {lab=TOPN}
N 0 450 240 450 {lab=TOPN}
N 240 450 480 450 {lab=TOPN}
N 480 450 720 450 {lab=TOPN}
N 720 450 960 450 {lab=TOPN}
N 960 450 1200 450 {lab=TOPN}
N 1200 450 1440 450 {lab=TOPN}
N 1440 450 1680 450 {lab=TOPN}
N 1680 450 1920 450 {lab=TOPN}
N 1920 450 2160 450 {lab=TOPN}
N 2160 450 2400 450 {lab=TOPN}
N 2400 450 2640 450 {lab=TOPN}
N 2640 450 2880 450 {lab=TOPN}
N 2880 450 3120 450 {lab=TOPN}

C {devices/iopin.sym} -200 -150 0 1 {name=p1 lab=TOPP}
C {devices/iopin.sym} -200 450 0 1 {name=p2 lab=TOPN}
C {devices/ipin.sym} -60 80 0 0 {name=p3 lab=BP[14]}
C {devices/ipin.sym} 180 80 0 0 {name=p4 lab=BP[13]}
C {devices/ipin.sym} 420 80 0 0 {name=p5 lab=BP[12]}
C {devices/ipin.sym} 660 80 0 0 {name=p6 lab=BP[11]}
C {devices/ipin.sym} 900 80 0 0 {name=p7 lab=BP[10]}
C {devices/ipin.sym} 1140 80 0 0 {name=p8 lab=BP[9]}
C {devices/ipin.sym} 1380 80 0 0 {name=p9 lab=BP[8]}
C {devices/ipin.sym} 1620 80 0 0 {name=p10 lab=BP[7]}
C {devices/ipin.sym} 1860 80 0 0 {name=p11 lab=BP[6]}
C {devices/ipin.sym} 2100 80 0 0 {name=p12 lab=BP[5]}
C {devices/ipin.sym} 2340 80 0 0 {name=p13 lab=BP[4]}
C {devices/ipin.sym} 2580 80 0 0 {name=p14 lab=BP[3]}
C {devices/ipin.sym} 2820 80 0 0 {name=p15 lab=BP[2]}
C {devices/ipin.sym} 3060 80 0 0 {name=p16 lab=BP[1]}
C {devices/ipin.sym} -60 220 0 0 {name=p18 lab=BN[14]}
C {devices/ipin.sym} 180 220 0 0 {name=p19 lab=BN[13]}
C {devices/ipin.sym} 420 220 0 0 {name=p20 lab=BN[12]}
C {devices/ipin.sym} 660 220 0 0 {name=p21 lab=BN[11]}
C {devices/ipin.sym} 900 220 0 0 {name=p22 lab=BN[10]}
C {devices/ipin.sym} 1140 220 0 0 {name=p23 lab=BN[9]}
C {devices/ipin.sym} 1380 220 0 0 {name=p24 lab=BN[8]}
C {devices/ipin.sym} 1620 220 0 0 {name=p25 lab=BN[7]}
C {devices/ipin.sym} 1860 220 0 0 {name=p26 lab=BN[6]}
C {devices/ipin.sym} 2100 220 0 0 {name=p27 lab=BN[5]}
C {devices/ipin.sym} 2340 220 0 0 {name=p28 lab=BN[4]}
C {devices/ipin.sym} 2580 220 0 0 {name=p29 lab=BN[3]}
C {devices/ipin.sym} 2820 220 0 0 {name=p30 lab=BN[2]}
C {devices/ipin.sym} 3060 220 0 0 {name=p31 lab=BN[1]}
C {devices/iopin.sym} -200 560 0 1 {name=p33 lab=VSS}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CP14[63:0] model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=CP13[63:0] model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=CP12[31:0] model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=CP11[31:0] model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=CP10[15:0] model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CP9[15:0] model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=CP8[7:0] model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 0 0 0 {name=CP7[7:0] model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 0 0 0 {name=CP6[3:0] model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 0 0 0 {name=CP5[3:0] model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=CP4[1:0] model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 0 0 0 {name=CP3[1:0] model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 0 0 0 {name=CP2[1:0] model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 0 0 0 {name=CP1 model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 2 1 {name=CN14[63:0] model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 300 2 1 {name=CN13[63:0] model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 300 2 1 {name=CN12[31:0] model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 300 2 1 {name=CN11[31:0] model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 300 2 1 {name=CN10[15:0] model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 2 1 {name=CN9[15:0] model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 300 2 1 {name=CN8[7:0] model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 300 2 1 {name=CN7[7:0] model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 300 2 1 {name=CN6[3:0] model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2160 300 2 1 {name=CN5[3:0] model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 300 2 1 {name=CN4[1:0] model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 300 2 1 {name=CN3[1:0] model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 300 2 1 {name=CN2[1:0] model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 300 2 1 {name=CN1 model=cap_mim_m3_1 W=2.95 L=2.95 MF=1 spiceprefix=X}
