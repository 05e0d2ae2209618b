v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC BOTTOM-PLATE DRIVERS} -200 -310 0 0 0.4 0.4 {}
T {Pull-ups are pfet_01v8_lvt at L 0.35 with the n-well at VREF, because a pfet_01v8 has almost no overdrive from a 0.9 V source
when slow and cold. Every inverter is scaled with its capacitor, so all bottom plates share one time constant. The tops couple
every plate to the others, and a slow small line would hold the large step back. The a halves' pull-ups only hold their plates
at VREF while a conversion runs, yet 100 um on the a halves against 160 um on the b halves took 1.61 ns at ss_cold, and 160 um on both 1.26 ns.} -200 -250 0 0 0.25 0.25 {}
T {CWOUT14 to CWOUT1 (3 fF each) are the estimated route from each driver to the DAC array.
The array's own bottom plate to substrate comes from its extraction.} 2880 -250 0 0 0.25 0.25 {}

T {line 14, 64 Cu, half a
pull-up 140/0.35 settles the largest step to
1/4 LSB in 1.28 ns at ss_cold, inside the 1.3 ns
budget (130 um took 1.31 ns). 200/0.35 with a
30/0.15 pull-down took 1.25 ns for 10 % more DAC
power. Fingers near 10 um wide settle 20 ps
sooner than fingers of 5 um.
pull-down 36/0.15 in 6 um fingers holds the plates
against the comparator's kick at ff_cold, where
the tops move 0.198 LSB in the 0.3 ns up to
CLKC's 50 % point (30 um gave 0.216 LSB, and
36 um in 3 um fingers 0.212)} -150 270 0 0 0.25 0.25 {}
T {line 13, 64 Cu, half b
sized as line 14} 330 270 0 0 0.25 0.25 {}
T {line 12, 32 Cu, half a
half of line 14, scaled with its capacitor} 810 270 0 0 0.25 0.25 {}
T {line 11, 32 Cu, half b
sized as line 12} 1290 270 0 0 0.25 0.25 {}
T {line 10, 16 Cu, half a
scaled with its capacitor} 1770 270 0 0 0.25 0.25 {}
T {line 9, 16 Cu, half b
sized as line 10} 2250 270 0 0 0.25 0.25 {}
T {line 8, 8 Cu, half a
scaled with its capacitor} 2730 270 0 0 0.25 0.25 {}
T {line 7, 8 Cu, half b
sized as line 8} 3210 270 0 0 0.25 0.25 {}
T {line 6, 4 Cu, half a
scaled with its capacitor} 3690 270 0 0 0.25 0.25 {}
T {line 5, 4 Cu, half b
sized as line 6} 4170 270 0 0 0.25 0.25 {}
T {line 4, 2 Cu, half a
pull-up scaled, nfet at minimum width} 4650 270 0 0 0.25 0.25 {}
T {line 3, 2 Cu, half b
sized as line 4} 5130 270 0 0 0.25 0.25 {}
T {line 2, 2 Cu, monotonic
sized as line 4} 5610 270 0 0 0.25 0.25 {}
T {line 1, 1 Cu, monotonic
pull-up half of line 2,
nfet at minimum width} 6090 270 0 0 0.25 0.25 {}

N -200 -100 20 -100 {lab=VREF}
N -200 240 20 240 {lab=VSS}

N 20 -100 110 -100 {lab=VREF}
N 110 -100 500 -100 {lab=VREF}
N 20 -100 20 -30 {lab=VREF}
N 20 0 110 0 {lab=VREF}
N 110 -100 110 0 {lab=VREF}
N 20 30 20 70 {lab=OUT[14]}
N 20 70 20 110 {lab=OUT[14]}
N 20 70 150 70 {lab=OUT[14]}
N 150 70 150 110 {lab=OUT[14]}
N 150 70 200 70 {lab=OUT[14]}
N 20 170 20 240 {lab=VSS}
N 20 140 110 140 {lab=VSS}
N 110 140 110 240 {lab=VSS}
N 150 170 150 240 {lab=VSS}
N 20 240 110 240 {lab=VSS}
N 110 240 150 240 {lab=VSS}
N 150 240 500 240 {lab=VSS}
N -20 0 -50 0 {lab=IN[14]}
N -50 0 -50 70 {lab=IN[14]}
N -50 70 -50 140 {lab=IN[14]}
N -50 140 -20 140 {lab=IN[14]}
N -80 70 -50 70 {lab=IN[14]}

N 500 -100 590 -100 {lab=VREF}
N 590 -100 980 -100 {lab=VREF}
N 500 -100 500 -30 {lab=VREF}
N 500 0 590 0 {lab=VREF}
N 590 -100 590 0 {lab=VREF}
N 500 30 500 70 {lab=OUT[13]}
N 500 70 500 110 {lab=OUT[13]}
N 500 70 630 70 {lab=OUT[13]}
N 630 70 630 110 {lab=OUT[13]}
N 630 70 680 70 {lab=OUT[13]}
N 500 170 500 240 {lab=VSS}
N 500 140 590 140 {lab=VSS}
N 590 140 590 240 {lab=VSS}
N 630 170 630 240 {lab=VSS}
N 500 240 590 240 {lab=VSS}
N 590 240 630 240 {lab=VSS}
N 630 240 980 240 {lab=VSS}
N 460 0 430 0 {lab=IN[13]}
N 430 0 430 70 {lab=IN[13]}
N 430 70 430 140 {lab=IN[13]}
N 430 140 460 140 {lab=IN[13]}
N 400 70 430 70 {lab=IN[13]}

N 980 -100 1070 -100 {lab=VREF}
N 1070 -100 1460 -100 {lab=VREF}
N 980 -100 980 -30 {lab=VREF}
N 980 0 1070 0 {lab=VREF}
N 1070 -100 1070 0 {lab=VREF}
N 980 30 980 70 {lab=OUT[12]}
N 980 70 980 110 {lab=OUT[12]}
N 980 70 1110 70 {lab=OUT[12]}
N 1110 70 1110 110 {lab=OUT[12]}
N 1110 70 1160 70 {lab=OUT[12]}
N 980 170 980 240 {lab=VSS}
N 980 140 1070 140 {lab=VSS}
N 1070 140 1070 240 {lab=VSS}
N 1110 170 1110 240 {lab=VSS}
N 980 240 1070 240 {lab=VSS}
N 1070 240 1110 240 {lab=VSS}
N 1110 240 1460 240 {lab=VSS}
N 940 0 910 0 {lab=IN[12]}
N 910 0 910 70 {lab=IN[12]}
N 910 70 910 140 {lab=IN[12]}
N 910 140 940 140 {lab=IN[12]}
N 880 70 910 70 {lab=IN[12]}

N 1460 -100 1550 -100 {lab=VREF}
N 1550 -100 1940 -100 {lab=VREF}
N 1460 -100 1460 -30 {lab=VREF}
N 1460 0 1550 0 {lab=VREF}
N 1550 -100 1550 0 {lab=VREF}
N 1460 30 1460 70 {lab=OUT[11]}
N 1460 70 1460 110 {lab=OUT[11]}
N 1460 70 1590 70 {lab=OUT[11]}
N 1590 70 1590 110 {lab=OUT[11]}
N 1590 70 1640 70 {lab=OUT[11]}
N 1460 170 1460 240 {lab=VSS}
N 1460 140 1550 140 {lab=VSS}
N 1550 140 1550 240 {lab=VSS}
N 1590 170 1590 240 {lab=VSS}
N 1460 240 1550 240 {lab=VSS}
N 1550 240 1590 240 {lab=VSS}
N 1590 240 1940 240 {lab=VSS}
N 1420 0 1390 0 {lab=IN[11]}
N 1390 0 1390 70 {lab=IN[11]}
N 1390 70 1390 140 {lab=IN[11]}
N 1390 140 1420 140 {lab=IN[11]}
N 1360 70 1390 70 {lab=IN[11]}

N 1940 -100 2030 -100 {lab=VREF}
N 2030 -100 2420 -100 {lab=VREF}
N 1940 -100 1940 -30 {lab=VREF}
N 1940 0 2030 0 {lab=VREF}
N 2030 -100 2030 0 {lab=VREF}
N 1940 30 1940 70 {lab=OUT[10]}
N 1940 70 1940 110 {lab=OUT[10]}
N 1940 70 2070 70 {lab=OUT[10]}
N 2070 70 2070 110 {lab=OUT[10]}
N 2070 70 2120 70 {lab=OUT[10]}
N 1940 170 1940 240 {lab=VSS}
N 1940 140 2030 140 {lab=VSS}
N 2030 140 2030 240 {lab=VSS}
N 2070 170 2070 240 {lab=VSS}
N 1940 240 2030 240 {lab=VSS}
N 2030 240 2070 240 {lab=VSS}
N 2070 240 2420 240 {lab=VSS}
N 1900 0 1870 0 {lab=IN[10]}
N 1870 0 1870 70 {lab=IN[10]}
N 1870 70 1870 140 {lab=IN[10]}
N 1870 140 1900 140 {lab=IN[10]}
N 1840 70 1870 70 {lab=IN[10]}

N 2420 -100 2510 -100 {lab=VREF}
N 2510 -100 2900 -100 {lab=VREF}
N 2420 -100 2420 -30 {lab=VREF}
N 2420 0 2510 0 {lab=VREF}
N 2510 -100 2510 0 {lab=VREF}
N 2420 30 2420 70 {lab=OUT[9]}
N 2420 70 2420 110 {lab=OUT[9]}
N 2420 70 2550 70 {lab=OUT[9]}
N 2550 70 2550 110 {lab=OUT[9]}
N 2550 70 2600 70 {lab=OUT[9]}
N 2420 170 2420 240 {lab=VSS}
N 2420 140 2510 140 {lab=VSS}
N 2510 140 2510 240 {lab=VSS}
N 2550 170 2550 240 {lab=VSS}
N 2420 240 2510 240 {lab=VSS}
N 2510 240 2550 240 {lab=VSS}
N 2550 240 2900 240 {lab=VSS}
N 2380 0 2350 0 {lab=IN[9]}
N 2350 0 2350 70 {lab=IN[9]}
N 2350 70 2350 140 {lab=IN[9]}
N 2350 140 2380 140 {lab=IN[9]}
N 2320 70 2350 70 {lab=IN[9]}

N 2900 -100 2990 -100 {lab=VREF}
N 2990 -100 3380 -100 {lab=VREF}
N 2900 -100 2900 -30 {lab=VREF}
N 2900 0 2990 0 {lab=VREF}
N 2990 -100 2990 0 {lab=VREF}
N 2900 30 2900 70 {lab=OUT[8]}
N 2900 70 2900 110 {lab=OUT[8]}
N 2900 70 3030 70 {lab=OUT[8]}
N 3030 70 3030 110 {lab=OUT[8]}
N 3030 70 3080 70 {lab=OUT[8]}
N 2900 170 2900 240 {lab=VSS}
N 2900 140 2990 140 {lab=VSS}
N 2990 140 2990 240 {lab=VSS}
N 3030 170 3030 240 {lab=VSS}
N 2900 240 2990 240 {lab=VSS}
N 2990 240 3030 240 {lab=VSS}
N 3030 240 3380 240 {lab=VSS}
N 2860 0 2830 0 {lab=IN[8]}
N 2830 0 2830 70 {lab=IN[8]}
N 2830 70 2830 140 {lab=IN[8]}
N 2830 140 2860 140 {lab=IN[8]}
N 2800 70 2830 70 {lab=IN[8]}

N 3380 -100 3470 -100 {lab=VREF}
N 3470 -100 3860 -100 {lab=VREF}
N 3380 -100 3380 -30 {lab=VREF}
N 3380 0 3470 0 {lab=VREF}
N 3470 -100 3470 0 {lab=VREF}
N 3380 30 3380 70 {lab=OUT[7]}
N 3380 70 3380 110 {lab=OUT[7]}
N 3380 70 3510 70 {lab=OUT[7]}
N 3510 70 3510 110 {lab=OUT[7]}
N 3510 70 3560 70 {lab=OUT[7]}
N 3380 170 3380 240 {lab=VSS}
N 3380 140 3470 140 {lab=VSS}
N 3470 140 3470 240 {lab=VSS}
N 3510 170 3510 240 {lab=VSS}
N 3380 240 3470 240 {lab=VSS}
N 3470 240 3510 240 {lab=VSS}
N 3510 240 3860 240 {lab=VSS}
N 3340 0 3310 0 {lab=IN[7]}
N 3310 0 3310 70 {lab=IN[7]}
N 3310 70 3310 140 {lab=IN[7]}
N 3310 140 3340 140 {lab=IN[7]}
N 3280 70 3310 70 {lab=IN[7]}

N 3860 -100 3950 -100 {lab=VREF}
N 3950 -100 4340 -100 {lab=VREF}
N 3860 -100 3860 -30 {lab=VREF}
N 3860 0 3950 0 {lab=VREF}
N 3950 -100 3950 0 {lab=VREF}
N 3860 30 3860 70 {lab=OUT[6]}
N 3860 70 3860 110 {lab=OUT[6]}
N 3860 70 3990 70 {lab=OUT[6]}
N 3990 70 3990 110 {lab=OUT[6]}
N 3990 70 4040 70 {lab=OUT[6]}
N 3860 170 3860 240 {lab=VSS}
N 3860 140 3950 140 {lab=VSS}
N 3950 140 3950 240 {lab=VSS}
N 3990 170 3990 240 {lab=VSS}
N 3860 240 3950 240 {lab=VSS}
N 3950 240 3990 240 {lab=VSS}
N 3990 240 4340 240 {lab=VSS}
N 3820 0 3790 0 {lab=IN[6]}
N 3790 0 3790 70 {lab=IN[6]}
N 3790 70 3790 140 {lab=IN[6]}
N 3790 140 3820 140 {lab=IN[6]}
N 3760 70 3790 70 {lab=IN[6]}

N 4340 -100 4430 -100 {lab=VREF}
N 4430 -100 4820 -100 {lab=VREF}
N 4340 -100 4340 -30 {lab=VREF}
N 4340 0 4430 0 {lab=VREF}
N 4430 -100 4430 0 {lab=VREF}
N 4340 30 4340 70 {lab=OUT[5]}
N 4340 70 4340 110 {lab=OUT[5]}
N 4340 70 4470 70 {lab=OUT[5]}
N 4470 70 4470 110 {lab=OUT[5]}
N 4470 70 4520 70 {lab=OUT[5]}
N 4340 170 4340 240 {lab=VSS}
N 4340 140 4430 140 {lab=VSS}
N 4430 140 4430 240 {lab=VSS}
N 4470 170 4470 240 {lab=VSS}
N 4340 240 4430 240 {lab=VSS}
N 4430 240 4470 240 {lab=VSS}
N 4470 240 4820 240 {lab=VSS}
N 4300 0 4270 0 {lab=IN[5]}
N 4270 0 4270 70 {lab=IN[5]}
N 4270 70 4270 140 {lab=IN[5]}
N 4270 140 4300 140 {lab=IN[5]}
N 4240 70 4270 70 {lab=IN[5]}

N 4820 -100 4910 -100 {lab=VREF}
N 4910 -100 5300 -100 {lab=VREF}
N 4820 -100 4820 -30 {lab=VREF}
N 4820 0 4910 0 {lab=VREF}
N 4910 -100 4910 0 {lab=VREF}
N 4820 30 4820 70 {lab=OUT[4]}
N 4820 70 4820 110 {lab=OUT[4]}
N 4820 70 4950 70 {lab=OUT[4]}
N 4950 70 4950 110 {lab=OUT[4]}
N 4950 70 5000 70 {lab=OUT[4]}
N 4820 170 4820 240 {lab=VSS}
N 4820 140 4910 140 {lab=VSS}
N 4910 140 4910 240 {lab=VSS}
N 4950 170 4950 240 {lab=VSS}
N 4820 240 4910 240 {lab=VSS}
N 4910 240 4950 240 {lab=VSS}
N 4950 240 5300 240 {lab=VSS}
N 4780 0 4750 0 {lab=IN[4]}
N 4750 0 4750 70 {lab=IN[4]}
N 4750 70 4750 140 {lab=IN[4]}
N 4750 140 4780 140 {lab=IN[4]}
N 4720 70 4750 70 {lab=IN[4]}

N 5300 -100 5390 -100 {lab=VREF}
N 5390 -100 5780 -100 {lab=VREF}
N 5300 -100 5300 -30 {lab=VREF}
N 5300 0 5390 0 {lab=VREF}
N 5390 -100 5390 0 {lab=VREF}
N 5300 30 5300 70 {lab=OUT[3]}
N 5300 70 5300 110 {lab=OUT[3]}
N 5300 70 5430 70 {lab=OUT[3]}
N 5430 70 5430 110 {lab=OUT[3]}
N 5430 70 5480 70 {lab=OUT[3]}
N 5300 170 5300 240 {lab=VSS}
N 5300 140 5390 140 {lab=VSS}
N 5390 140 5390 240 {lab=VSS}
N 5430 170 5430 240 {lab=VSS}
N 5300 240 5390 240 {lab=VSS}
N 5390 240 5430 240 {lab=VSS}
N 5430 240 5780 240 {lab=VSS}
N 5260 0 5230 0 {lab=IN[3]}
N 5230 0 5230 70 {lab=IN[3]}
N 5230 70 5230 140 {lab=IN[3]}
N 5230 140 5260 140 {lab=IN[3]}
N 5200 70 5230 70 {lab=IN[3]}

N 5780 -100 5870 -100 {lab=VREF}
N 5870 -100 6260 -100 {lab=VREF}
N 5780 -100 5780 -30 {lab=VREF}
N 5780 0 5870 0 {lab=VREF}
N 5870 -100 5870 0 {lab=VREF}
N 5780 30 5780 70 {lab=OUT[2]}
N 5780 70 5780 110 {lab=OUT[2]}
N 5780 70 5910 70 {lab=OUT[2]}
N 5910 70 5910 110 {lab=OUT[2]}
N 5910 70 5960 70 {lab=OUT[2]}
N 5780 170 5780 240 {lab=VSS}
N 5780 140 5870 140 {lab=VSS}
N 5870 140 5870 240 {lab=VSS}
N 5910 170 5910 240 {lab=VSS}
N 5780 240 5870 240 {lab=VSS}
N 5870 240 5910 240 {lab=VSS}
N 5910 240 6260 240 {lab=VSS}
N 5740 0 5710 0 {lab=IN[2]}
N 5710 0 5710 70 {lab=IN[2]}
N 5710 70 5710 140 {lab=IN[2]}
N 5710 140 5740 140 {lab=IN[2]}
N 5680 70 5710 70 {lab=IN[2]}

N 6260 -100 6350 -100 {lab=VREF}
N 6260 -100 6260 -30 {lab=VREF}
N 6260 0 6350 0 {lab=VREF}
N 6350 -100 6350 0 {lab=VREF}
N 6260 30 6260 70 {lab=OUT[1]}
N 6260 70 6260 110 {lab=OUT[1]}
N 6260 70 6390 70 {lab=OUT[1]}
N 6390 70 6390 110 {lab=OUT[1]}
N 6390 70 6440 70 {lab=OUT[1]}
N 6260 170 6260 240 {lab=VSS}
N 6260 140 6350 140 {lab=VSS}
N 6350 140 6350 240 {lab=VSS}
N 6390 170 6390 240 {lab=VSS}
N 6260 240 6350 240 {lab=VSS}
N 6350 240 6390 240 {lab=VSS}
N 6220 0 6190 0 {lab=IN[1]}
N 6190 0 6190 70 {lab=IN[1]}
N 6190 70 6190 140 {lab=IN[1]}
N 6190 140 6220 140 {lab=IN[1]}
N 6160 70 6190 70 {lab=IN[1]}


C {devices/iopin.sym} -200 -100 0 1 {name=p1 lab=VREF}
C {devices/iopin.sym} -200 240 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -80 70 0 0 {name=p3 lab=IN[14]}
C {devices/ipin.sym} 400 70 0 0 {name=p4 lab=IN[13]}
C {devices/ipin.sym} 880 70 0 0 {name=p5 lab=IN[12]}
C {devices/ipin.sym} 1360 70 0 0 {name=p6 lab=IN[11]}
C {devices/ipin.sym} 1840 70 0 0 {name=p7 lab=IN[10]}
C {devices/ipin.sym} 2320 70 0 0 {name=p8 lab=IN[9]}
C {devices/ipin.sym} 2800 70 0 0 {name=p9 lab=IN[8]}
C {devices/ipin.sym} 3280 70 0 0 {name=p10 lab=IN[7]}
C {devices/ipin.sym} 3760 70 0 0 {name=p11 lab=IN[6]}
C {devices/ipin.sym} 4240 70 0 0 {name=p12 lab=IN[5]}
C {devices/ipin.sym} 4720 70 0 0 {name=p13 lab=IN[4]}
C {devices/ipin.sym} 5200 70 0 0 {name=p14 lab=IN[3]}
C {devices/ipin.sym} 5680 70 0 0 {name=p15 lab=IN[2]}
C {devices/ipin.sym} 6160 70 0 0 {name=p16 lab=IN[1]}
C {devices/opin.sym} 200 70 0 0 {name=p18 lab=OUT[14]}
C {devices/opin.sym} 680 70 0 0 {name=p19 lab=OUT[13]}
C {devices/opin.sym} 1160 70 0 0 {name=p20 lab=OUT[12]}
C {devices/opin.sym} 1640 70 0 0 {name=p21 lab=OUT[11]}
C {devices/opin.sym} 2120 70 0 0 {name=p22 lab=OUT[10]}
C {devices/opin.sym} 2600 70 0 0 {name=p23 lab=OUT[9]}
C {devices/opin.sym} 3080 70 0 0 {name=p24 lab=OUT[8]}
C {devices/opin.sym} 3560 70 0 0 {name=p25 lab=OUT[7]}
C {devices/opin.sym} 4040 70 0 0 {name=p26 lab=OUT[6]}
C {devices/opin.sym} 4520 70 0 0 {name=p27 lab=OUT[5]}
C {devices/opin.sym} 5000 70 0 0 {name=p28 lab=OUT[4]}
C {devices/opin.sym} 5480 70 0 0 {name=p29 lab=OUT[3]}
C {devices/opin.sym} 5960 70 0 0 {name=p30 lab=OUT[2]}
C {devices/opin.sym} 6440 70 0 0 {name=p31 lab=OUT[1]}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP14 L=0.35 W=140 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MN14 L=0.15 W=36 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 150 140 0 0 {name=CWOUT14 value=3f m=1}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 0 0 {name=MP13 L=0.35 W=140 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 140 0 0 {name=MN13 L=0.15 W=36 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 630 140 0 0 {name=CWOUT13 value=3f m=1}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=MP12 L=0.35 W=70 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 960 140 0 0 {name=MN12 L=0.15 W=18 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 1110 140 0 0 {name=CWOUT12 value=3f m=1}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 0 0 0 {name=MP11 L=0.35 W=70 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 140 0 0 {name=MN11 L=0.15 W=18 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 1590 140 0 0 {name=CWOUT11 value=3f m=1}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 0 0 0 {name=MP10 L=0.35 W=35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 140 0 0 {name=MN10 L=0.15 W=9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 2070 140 0 0 {name=CWOUT10 value=3f m=1}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MP9 L=0.35 W=35 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 140 0 0 {name=MN9 L=0.15 W=9 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 2550 140 0 0 {name=CWOUT9 value=3f m=1}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 0 0 0 {name=MP8 L=0.35 W=17.6 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2880 140 0 0 {name=MN8 L=0.15 W=4.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 3030 140 0 0 {name=CWOUT8 value=3f m=1}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 0 0 0 {name=MP7 L=0.35 W=17.6 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3360 140 0 0 {name=MN7 L=0.15 W=4.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 3510 140 0 0 {name=CWOUT7 value=3f m=1}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 3840 0 0 0 {name=MP6 L=0.35 W=8.8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3840 140 0 0 {name=MN6 L=0.15 W=2.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 3990 140 0 0 {name=CWOUT6 value=3f m=1}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 4320 0 0 0 {name=MP5 L=0.35 W=8.8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4320 140 0 0 {name=MN5 L=0.15 W=2.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 4470 140 0 0 {name=CWOUT5 value=3f m=1}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 0 0 0 {name=MP4 L=0.35 W=4.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4800 140 0 0 {name=MN4 L=0.15 W=1.05 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 4950 140 0 0 {name=CWOUT4 value=3f m=1}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 5280 0 0 0 {name=MP3 L=0.35 W=4.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5280 140 0 0 {name=MN3 L=0.15 W=1.05 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 5430 140 0 0 {name=CWOUT3 value=3f m=1}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 5760 0 0 0 {name=MP2 L=0.35 W=4.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5760 140 0 0 {name=MN2 L=0.15 W=1.05 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 5910 140 0 0 {name=CWOUT2 value=3f m=1}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 6240 0 0 0 {name=MP1 L=0.35 W=2.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6240 140 0 0 {name=MN1 L=0.15 W=1.05 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/capa.sym} 6390 140 0 0 {name=CWOUT1 value=3f m=1}

