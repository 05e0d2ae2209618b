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
at VREF while a conversion runs, yet 100 um on the a halves against 160 um on the b halves took 1.61 ns at ss_cold, and 160 um on both 1.26 ns.
From VREFL (0.636 V) the LVT pull-up has about 80 mV of overdrive at ss_cold, and line 14's step took 5.0 ns instead of 1.28 ns. Each line therefore
carries an nfet_01v8_lvt pull-up (MU) gated from VDD through a small inverter of its own, which gives 17 ohm per 100 um at 0.636 V.} -200 -250 0 0 0.25 0.25 {}
T {CWOUT14 to CWOUT1 (3 fF each) are the estimated route from each driver to the DAC array.
The array's own bottom plate to substrate comes from its extraction.} 2880 -250 0 0 0.25 0.25 {}

T {line 14, 64 Cu, half a
pull-up 140/0.35 settled the largest step of one
array, fed from VREF through 10 ohm alone, to
1/4 LSB in 1.28 ns at ss_cold (130 um took 1.31 ns).
MU14 24/0.15 gives 71 ohm from VREFL at ss_cold,
about the pfet's 105 ohm from VREF. Its gate
inverter MPI14/MNI14 (4/2) adds 10 fF to IN. 200/0.35 with a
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

N 280 -100 280 -30 {lab=VREF}
N 280 30 280 70 {lab=OUT[14]}
N 200 70 280 70 {lab=OUT[14]}
N 280 0 320 0 {lab=VSS}
N 250 155 280 155 {lab=IN[14]}
N 300 110 280 110 {lab=IN[14]}
N 280 110 280 155 {lab=IN[14]}
N 280 155 280 200 {lab=IN[14]}
N 280 200 300 200 {lab=IN[14]}
N 340 80 370 80 {lab=VDD}
N 340 110 370 110 {lab=VDD}
N 370 80 370 110 {lab=VDD}
N 340 140 340 155 {lab=INB14}
N 340 155 340 170 {lab=INB14}
N 340 155 380 155 {lab=INB14}
N 340 230 340 240 {lab=VSS}
N 340 200 370 200 {lab=VSS}
N 370 200 370 240 {lab=VSS}

N 760 -100 760 -30 {lab=VREF}
N 760 30 760 70 {lab=OUT[13]}
N 680 70 760 70 {lab=OUT[13]}
N 760 0 800 0 {lab=VSS}
N 730 155 760 155 {lab=IN[13]}
N 780 110 760 110 {lab=IN[13]}
N 760 110 760 155 {lab=IN[13]}
N 760 155 760 200 {lab=IN[13]}
N 760 200 780 200 {lab=IN[13]}
N 820 80 850 80 {lab=VDD}
N 820 110 850 110 {lab=VDD}
N 850 80 850 110 {lab=VDD}
N 820 140 820 155 {lab=INB13}
N 820 155 820 170 {lab=INB13}
N 820 155 860 155 {lab=INB13}
N 820 230 820 240 {lab=VSS}
N 820 200 850 200 {lab=VSS}
N 850 200 850 240 {lab=VSS}

N 1240 -100 1240 -30 {lab=VREF}
N 1240 30 1240 70 {lab=OUT[12]}
N 1160 70 1240 70 {lab=OUT[12]}
N 1240 0 1280 0 {lab=VSS}
N 1210 155 1240 155 {lab=IN[12]}
N 1260 110 1240 110 {lab=IN[12]}
N 1240 110 1240 155 {lab=IN[12]}
N 1240 155 1240 200 {lab=IN[12]}
N 1240 200 1260 200 {lab=IN[12]}
N 1300 80 1330 80 {lab=VDD}
N 1300 110 1330 110 {lab=VDD}
N 1330 80 1330 110 {lab=VDD}
N 1300 140 1300 155 {lab=INB12}
N 1300 155 1300 170 {lab=INB12}
N 1300 155 1340 155 {lab=INB12}
N 1300 230 1300 240 {lab=VSS}
N 1300 200 1330 200 {lab=VSS}
N 1330 200 1330 240 {lab=VSS}

N 1720 -100 1720 -30 {lab=VREF}
N 1720 30 1720 70 {lab=OUT[11]}
N 1640 70 1720 70 {lab=OUT[11]}
N 1720 0 1760 0 {lab=VSS}
N 1690 155 1720 155 {lab=IN[11]}
N 1740 110 1720 110 {lab=IN[11]}
N 1720 110 1720 155 {lab=IN[11]}
N 1720 155 1720 200 {lab=IN[11]}
N 1720 200 1740 200 {lab=IN[11]}
N 1780 80 1810 80 {lab=VDD}
N 1780 110 1810 110 {lab=VDD}
N 1810 80 1810 110 {lab=VDD}
N 1780 140 1780 155 {lab=INB11}
N 1780 155 1780 170 {lab=INB11}
N 1780 155 1820 155 {lab=INB11}
N 1780 230 1780 240 {lab=VSS}
N 1780 200 1810 200 {lab=VSS}
N 1810 200 1810 240 {lab=VSS}

N 2200 -100 2200 -30 {lab=VREF}
N 2200 30 2200 70 {lab=OUT[10]}
N 2120 70 2200 70 {lab=OUT[10]}
N 2200 0 2240 0 {lab=VSS}
N 2170 155 2200 155 {lab=IN[10]}
N 2220 110 2200 110 {lab=IN[10]}
N 2200 110 2200 155 {lab=IN[10]}
N 2200 155 2200 200 {lab=IN[10]}
N 2200 200 2220 200 {lab=IN[10]}
N 2260 80 2290 80 {lab=VDD}
N 2260 110 2290 110 {lab=VDD}
N 2290 80 2290 110 {lab=VDD}
N 2260 140 2260 155 {lab=INB10}
N 2260 155 2260 170 {lab=INB10}
N 2260 155 2300 155 {lab=INB10}
N 2260 230 2260 240 {lab=VSS}
N 2260 200 2290 200 {lab=VSS}
N 2290 200 2290 240 {lab=VSS}

N 2680 -100 2680 -30 {lab=VREF}
N 2680 30 2680 70 {lab=OUT[9]}
N 2600 70 2680 70 {lab=OUT[9]}
N 2680 0 2720 0 {lab=VSS}
N 2650 155 2680 155 {lab=IN[9]}
N 2700 110 2680 110 {lab=IN[9]}
N 2680 110 2680 155 {lab=IN[9]}
N 2680 155 2680 200 {lab=IN[9]}
N 2680 200 2700 200 {lab=IN[9]}
N 2740 80 2770 80 {lab=VDD}
N 2740 110 2770 110 {lab=VDD}
N 2770 80 2770 110 {lab=VDD}
N 2740 140 2740 155 {lab=INB9}
N 2740 155 2740 170 {lab=INB9}
N 2740 155 2780 155 {lab=INB9}
N 2740 230 2740 240 {lab=VSS}
N 2740 200 2770 200 {lab=VSS}
N 2770 200 2770 240 {lab=VSS}

N 3160 -100 3160 -30 {lab=VREF}
N 3160 30 3160 70 {lab=OUT[8]}
N 3080 70 3160 70 {lab=OUT[8]}
N 3160 0 3200 0 {lab=VSS}
N 3130 155 3160 155 {lab=IN[8]}
N 3180 110 3160 110 {lab=IN[8]}
N 3160 110 3160 155 {lab=IN[8]}
N 3160 155 3160 200 {lab=IN[8]}
N 3160 200 3180 200 {lab=IN[8]}
N 3220 80 3250 80 {lab=VDD}
N 3220 110 3250 110 {lab=VDD}
N 3250 80 3250 110 {lab=VDD}
N 3220 140 3220 155 {lab=INB8}
N 3220 155 3220 170 {lab=INB8}
N 3220 155 3260 155 {lab=INB8}
N 3220 230 3220 240 {lab=VSS}
N 3220 200 3250 200 {lab=VSS}
N 3250 200 3250 240 {lab=VSS}

N 3640 -100 3640 -30 {lab=VREF}
N 3640 30 3640 70 {lab=OUT[7]}
N 3560 70 3640 70 {lab=OUT[7]}
N 3640 0 3680 0 {lab=VSS}
N 3610 155 3640 155 {lab=IN[7]}
N 3660 110 3640 110 {lab=IN[7]}
N 3640 110 3640 155 {lab=IN[7]}
N 3640 155 3640 200 {lab=IN[7]}
N 3640 200 3660 200 {lab=IN[7]}
N 3700 80 3730 80 {lab=VDD}
N 3700 110 3730 110 {lab=VDD}
N 3730 80 3730 110 {lab=VDD}
N 3700 140 3700 155 {lab=INB7}
N 3700 155 3700 170 {lab=INB7}
N 3700 155 3740 155 {lab=INB7}
N 3700 230 3700 240 {lab=VSS}
N 3700 200 3730 200 {lab=VSS}
N 3730 200 3730 240 {lab=VSS}

N 4120 -100 4120 -30 {lab=VREF}
N 4120 30 4120 70 {lab=OUT[6]}
N 4040 70 4120 70 {lab=OUT[6]}
N 4120 0 4160 0 {lab=VSS}
N 4090 155 4120 155 {lab=IN[6]}
N 4140 110 4120 110 {lab=IN[6]}
N 4120 110 4120 155 {lab=IN[6]}
N 4120 155 4120 200 {lab=IN[6]}
N 4120 200 4140 200 {lab=IN[6]}
N 4180 80 4210 80 {lab=VDD}
N 4180 110 4210 110 {lab=VDD}
N 4210 80 4210 110 {lab=VDD}
N 4180 140 4180 155 {lab=INB6}
N 4180 155 4180 170 {lab=INB6}
N 4180 155 4220 155 {lab=INB6}
N 4180 230 4180 240 {lab=VSS}
N 4180 200 4210 200 {lab=VSS}
N 4210 200 4210 240 {lab=VSS}

N 4600 -100 4600 -30 {lab=VREF}
N 4600 30 4600 70 {lab=OUT[5]}
N 4520 70 4600 70 {lab=OUT[5]}
N 4600 0 4640 0 {lab=VSS}
N 4570 155 4600 155 {lab=IN[5]}
N 4620 110 4600 110 {lab=IN[5]}
N 4600 110 4600 155 {lab=IN[5]}
N 4600 155 4600 200 {lab=IN[5]}
N 4600 200 4620 200 {lab=IN[5]}
N 4660 80 4690 80 {lab=VDD}
N 4660 110 4690 110 {lab=VDD}
N 4690 80 4690 110 {lab=VDD}
N 4660 140 4660 155 {lab=INB5}
N 4660 155 4660 170 {lab=INB5}
N 4660 155 4700 155 {lab=INB5}
N 4660 230 4660 240 {lab=VSS}
N 4660 200 4690 200 {lab=VSS}
N 4690 200 4690 240 {lab=VSS}

N 5080 -100 5080 -30 {lab=VREF}
N 5080 30 5080 70 {lab=OUT[4]}
N 5000 70 5080 70 {lab=OUT[4]}
N 5080 0 5120 0 {lab=VSS}
N 5050 155 5080 155 {lab=IN[4]}
N 5100 110 5080 110 {lab=IN[4]}
N 5080 110 5080 155 {lab=IN[4]}
N 5080 155 5080 200 {lab=IN[4]}
N 5080 200 5100 200 {lab=IN[4]}
N 5140 80 5170 80 {lab=VDD}
N 5140 110 5170 110 {lab=VDD}
N 5170 80 5170 110 {lab=VDD}
N 5140 140 5140 155 {lab=INB4}
N 5140 155 5140 170 {lab=INB4}
N 5140 155 5180 155 {lab=INB4}
N 5140 230 5140 240 {lab=VSS}
N 5140 200 5170 200 {lab=VSS}
N 5170 200 5170 240 {lab=VSS}

N 5560 -100 5560 -30 {lab=VREF}
N 5560 30 5560 70 {lab=OUT[3]}
N 5480 70 5560 70 {lab=OUT[3]}
N 5560 0 5600 0 {lab=VSS}
N 5530 155 5560 155 {lab=IN[3]}
N 5580 110 5560 110 {lab=IN[3]}
N 5560 110 5560 155 {lab=IN[3]}
N 5560 155 5560 200 {lab=IN[3]}
N 5560 200 5580 200 {lab=IN[3]}
N 5620 80 5650 80 {lab=VDD}
N 5620 110 5650 110 {lab=VDD}
N 5650 80 5650 110 {lab=VDD}
N 5620 140 5620 155 {lab=INB3}
N 5620 155 5620 170 {lab=INB3}
N 5620 155 5660 155 {lab=INB3}
N 5620 230 5620 240 {lab=VSS}
N 5620 200 5650 200 {lab=VSS}
N 5650 200 5650 240 {lab=VSS}

N 6040 -100 6040 -30 {lab=VREF}
N 6040 30 6040 70 {lab=OUT[2]}
N 5960 70 6040 70 {lab=OUT[2]}
N 6040 0 6080 0 {lab=VSS}
N 6010 155 6040 155 {lab=IN[2]}
N 6060 110 6040 110 {lab=IN[2]}
N 6040 110 6040 155 {lab=IN[2]}
N 6040 155 6040 200 {lab=IN[2]}
N 6040 200 6060 200 {lab=IN[2]}
N 6100 80 6130 80 {lab=VDD}
N 6100 110 6130 110 {lab=VDD}
N 6130 80 6130 110 {lab=VDD}
N 6100 140 6100 155 {lab=INB2}
N 6100 155 6100 170 {lab=INB2}
N 6100 155 6140 155 {lab=INB2}
N 6100 230 6100 240 {lab=VSS}
N 6100 200 6130 200 {lab=VSS}
N 6130 200 6130 240 {lab=VSS}

N 6350 -100 6520 -100 {lab=VREF}
N 6390 240 6610 240 {lab=VSS}
N 6520 -100 6520 -30 {lab=VREF}
N 6520 30 6520 70 {lab=OUT[1]}
N 6440 70 6520 70 {lab=OUT[1]}
N 6520 0 6560 0 {lab=VSS}
N 6490 155 6520 155 {lab=IN[1]}
N 6540 110 6520 110 {lab=IN[1]}
N 6520 110 6520 155 {lab=IN[1]}
N 6520 155 6520 200 {lab=IN[1]}
N 6520 200 6540 200 {lab=IN[1]}
N 6580 80 6610 80 {lab=VDD}
N 6580 110 6610 110 {lab=VDD}
N 6610 80 6610 110 {lab=VDD}
N 6580 140 6580 155 {lab=INB1}
N 6580 155 6580 170 {lab=INB1}
N 6580 155 6620 155 {lab=INB1}
N 6580 230 6580 240 {lab=VSS}
N 6580 200 6610 200 {lab=VSS}
N 6610 200 6610 240 {lab=VSS}


C {devices/iopin.sym} -200 -180 0 1 {name=p0 lab=VDD}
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


C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=MU14 L=0.15 W=24 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 240 0 0 0 {name=lb14 lab=INB14}
C {devices/lab_pin.sym} 320 0 2 0 {name=ls14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 320 110 0 0 {name=MPI14 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 200 0 0 {name=MNI14 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 80 0 0 {name=lv14 lab=VDD}
C {devices/lab_pin.sym} 380 155 2 0 {name=lc14 lab=INB14}
C {devices/lab_pin.sym} 250 155 0 0 {name=li14 lab=IN[14]}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 740 0 0 0 {name=MU13 L=0.15 W=24 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 0 0 0 {name=lb13 lab=INB13}
C {devices/lab_pin.sym} 800 0 2 0 {name=ls13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 110 0 0 {name=MPI13 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNI13 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 80 0 0 {name=lv13 lab=VDD}
C {devices/lab_pin.sym} 860 155 2 0 {name=lc13 lab=INB13}
C {devices/lab_pin.sym} 730 155 0 0 {name=li13 lab=IN[13]}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 0 0 0 {name=MU12 L=0.15 W=12 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1200 0 0 0 {name=lb12 lab=INB12}
C {devices/lab_pin.sym} 1280 0 2 0 {name=ls12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 110 0 0 {name=MPI12 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 0 {name=MNI12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 80 0 0 {name=lv12 lab=VDD}
C {devices/lab_pin.sym} 1340 155 2 0 {name=lc12 lab=INB12}
C {devices/lab_pin.sym} 1210 155 0 0 {name=li12 lab=IN[12]}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 0 0 0 {name=MU11 L=0.15 W=12 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 0 0 0 {name=lb11 lab=INB11}
C {devices/lab_pin.sym} 1760 0 2 0 {name=ls11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1760 110 0 0 {name=MPI11 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 200 0 0 {name=MNI11 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 80 0 0 {name=lv11 lab=VDD}
C {devices/lab_pin.sym} 1820 155 2 0 {name=lc11 lab=INB11}
C {devices/lab_pin.sym} 1690 155 0 0 {name=li11 lab=IN[11]}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 0 0 0 {name=MU10 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2160 0 0 0 {name=lb10 lab=INB10}
C {devices/lab_pin.sym} 2240 0 2 0 {name=ls10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2240 110 0 0 {name=MPI10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2240 200 0 0 {name=MNI10 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 80 0 0 {name=lv10 lab=VDD}
C {devices/lab_pin.sym} 2300 155 2 0 {name=lc10 lab=INB10}
C {devices/lab_pin.sym} 2170 155 0 0 {name=li10 lab=IN[10]}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2660 0 0 0 {name=MU9 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2640 0 0 0 {name=lb9 lab=INB9}
C {devices/lab_pin.sym} 2720 0 2 0 {name=ls9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2720 110 0 0 {name=MPI9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2720 200 0 0 {name=MNI9 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 80 0 0 {name=lv9 lab=VDD}
C {devices/lab_pin.sym} 2780 155 2 0 {name=lc9 lab=INB9}
C {devices/lab_pin.sym} 2650 155 0 0 {name=li9 lab=IN[9]}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 3140 0 0 0 {name=MU8 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3120 0 0 0 {name=lb8 lab=INB8}
C {devices/lab_pin.sym} 3200 0 2 0 {name=ls8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3200 110 0 0 {name=MPI8 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=MNI8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 80 0 0 {name=lv8 lab=VDD}
C {devices/lab_pin.sym} 3260 155 2 0 {name=lc8 lab=INB8}
C {devices/lab_pin.sym} 3130 155 0 0 {name=li8 lab=IN[8]}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 3620 0 0 0 {name=MU7 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3600 0 0 0 {name=lb7 lab=INB7}
C {devices/lab_pin.sym} 3680 0 2 0 {name=ls7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3680 110 0 0 {name=MPI7 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3680 200 0 0 {name=MNI7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3700 80 0 0 {name=lv7 lab=VDD}
C {devices/lab_pin.sym} 3740 155 2 0 {name=lc7 lab=INB7}
C {devices/lab_pin.sym} 3610 155 0 0 {name=li7 lab=IN[7]}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 4100 0 0 0 {name=MU6 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4080 0 0 0 {name=lb6 lab=INB6}
C {devices/lab_pin.sym} 4160 0 2 0 {name=ls6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4160 110 0 0 {name=MPI6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4160 200 0 0 {name=MNI6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4180 80 0 0 {name=lv6 lab=VDD}
C {devices/lab_pin.sym} 4220 155 2 0 {name=lc6 lab=INB6}
C {devices/lab_pin.sym} 4090 155 0 0 {name=li6 lab=IN[6]}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 4580 0 0 0 {name=MU5 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4560 0 0 0 {name=lb5 lab=INB5}
C {devices/lab_pin.sym} 4640 0 2 0 {name=ls5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4640 110 0 0 {name=MPI5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4640 200 0 0 {name=MNI5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4660 80 0 0 {name=lv5 lab=VDD}
C {devices/lab_pin.sym} 4700 155 2 0 {name=lc5 lab=INB5}
C {devices/lab_pin.sym} 4570 155 0 0 {name=li5 lab=IN[5]}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 5060 0 0 0 {name=MU4 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5040 0 0 0 {name=lb4 lab=INB4}
C {devices/lab_pin.sym} 5120 0 2 0 {name=ls4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5120 110 0 0 {name=MPI4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5120 200 0 0 {name=MNI4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5140 80 0 0 {name=lv4 lab=VDD}
C {devices/lab_pin.sym} 5180 155 2 0 {name=lc4 lab=INB4}
C {devices/lab_pin.sym} 5050 155 0 0 {name=li4 lab=IN[4]}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 5540 0 0 0 {name=MU3 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5520 0 0 0 {name=lb3 lab=INB3}
C {devices/lab_pin.sym} 5600 0 2 0 {name=ls3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5600 110 0 0 {name=MPI3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5600 200 0 0 {name=MNI3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 80 0 0 {name=lv3 lab=VDD}
C {devices/lab_pin.sym} 5660 155 2 0 {name=lc3 lab=INB3}
C {devices/lab_pin.sym} 5530 155 0 0 {name=li3 lab=IN[3]}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 6020 0 0 0 {name=MU2 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6000 0 0 0 {name=lb2 lab=INB2}
C {devices/lab_pin.sym} 6080 0 2 0 {name=ls2 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6080 110 0 0 {name=MPI2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6080 200 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6100 80 0 0 {name=lv2 lab=VDD}
C {devices/lab_pin.sym} 6140 155 2 0 {name=lc2 lab=INB2}
C {devices/lab_pin.sym} 6010 155 0 0 {name=li2 lab=IN[2]}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 6500 0 0 0 {name=MU1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 6480 0 0 0 {name=lb1 lab=INB1}
C {devices/lab_pin.sym} 6560 0 2 0 {name=ls1 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6560 110 0 0 {name=MPI1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6560 200 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6580 80 0 0 {name=lv1 lab=VDD}
C {devices/lab_pin.sym} 6620 155 2 0 {name=lc1 lab=INB1}
C {devices/lab_pin.sym} 6490 155 0 0 {name=li1 lab=IN[1]}
