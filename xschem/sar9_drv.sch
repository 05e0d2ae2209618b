v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/generate/sar9_dac_cells.tcl, which places each label on its pin} -300 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VREF}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=IN[14:0]}
C {devices/opin.sym} -300 -210 0 0 {name=p4 lab=OUT[14:0]}
T {Pull-ups are pfet_01v8_lvt at L 0.35 with the n-well at VREF, because a pfet_01v8 has almost no overdrive
from a 0.9 V source when slow and cold. Every inverter is scaled with its capacitor, so all bottom plates
share one time constant: the tops couple every plate to the others, and a slow small line would hold the
large step back.} -40 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP14 L=0.35 W=80 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VREF}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 lab=VREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=IN[14]}
C {devices/lab_pin.sym} 20 30 0 1 {name=l4 lab=OUT[14]}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN14 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=l5 lab=OUT[14]}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=IN[14]}
C {devices/lab_pin.sym} 20 150 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 120 0 1 {name=l8 lab=VSS}
T {line 14, 64 Cu half a
pull-up 80/0.35 settles the tops to 1/4 LSB
in 1.65 ns at ss_cold, cap high (40 um gave 2.78 ns).
Pull-down 12 um has its gate at vdd and is not the limit} -40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MP13 L=0.35 W=80 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 lab=VREF}
C {devices/lab_pin.sym} 320 0 0 1 {name=l10 lab=VREF}
C {devices/lab_pin.sym} 280 0 0 0 {name=l11 lab=IN[13]}
C {devices/lab_pin.sym} 320 30 0 1 {name=l12 lab=OUT[13]}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=MN13 L=0.15 W=12 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 90 0 1 {name=l13 lab=OUT[13]}
C {devices/lab_pin.sym} 280 120 0 0 {name=l14 lab=IN[13]}
C {devices/lab_pin.sym} 320 150 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 120 0 1 {name=l16 lab=VSS}
T {line 13, 64 Cu half b
same as line 14} 260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MP12 L=0.35 W=40 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l17 lab=VREF}
C {devices/lab_pin.sym} 620 0 0 1 {name=l18 lab=VREF}
C {devices/lab_pin.sym} 580 0 0 0 {name=l19 lab=IN[12]}
C {devices/lab_pin.sym} 620 30 0 1 {name=l20 lab=OUT[12]}
C {sky130_fd_pr/nfet_01v8.sym} 600 120 0 0 {name=MN12 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 90 0 1 {name=l21 lab=OUT[12]}
C {devices/lab_pin.sym} 580 120 0 0 {name=l22 lab=IN[12]}
C {devices/lab_pin.sym} 620 150 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 120 0 1 {name=l24 lab=VSS}
T {line 12, 32 Cu half a
scaled with its capacitor} 560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MP11 L=0.35 W=40 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l25 lab=VREF}
C {devices/lab_pin.sym} 920 0 0 1 {name=l26 lab=VREF}
C {devices/lab_pin.sym} 880 0 0 0 {name=l27 lab=IN[11]}
C {devices/lab_pin.sym} 920 30 0 1 {name=l28 lab=OUT[11]}
C {sky130_fd_pr/nfet_01v8.sym} 900 120 0 0 {name=MN11 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 90 0 1 {name=l29 lab=OUT[11]}
C {devices/lab_pin.sym} 880 120 0 0 {name=l30 lab=IN[11]}
C {devices/lab_pin.sym} 920 150 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 920 120 0 1 {name=l32 lab=VSS}
T {line 11, 32 Cu half b
scaled with its capacitor} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MP10 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l33 lab=VREF}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l34 lab=VREF}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l35 lab=IN[10]}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l36 lab=OUT[10]}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=MN10 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 90 0 1 {name=l37 lab=OUT[10]}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l38 lab=IN[10]}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l40 lab=VSS}
T {line 10, 16 Cu half a
scaled with its capacitor} 1160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MP9 L=0.35 W=20 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l41 lab=VREF}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l42 lab=VREF}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l43 lab=IN[9]}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l44 lab=OUT[9]}
C {sky130_fd_pr/nfet_01v8.sym} 1500 120 0 0 {name=MN9 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 90 0 1 {name=l45 lab=OUT[9]}
C {devices/lab_pin.sym} 1480 120 0 0 {name=l46 lab=IN[9]}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l48 lab=VSS}
T {line 9, 16 Cu half b
scaled with its capacitor} 1460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MP8 L=0.35 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l49 lab=VREF}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l50 lab=VREF}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l51 lab=IN[8]}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l52 lab=OUT[8]}
C {sky130_fd_pr/nfet_01v8.sym} 1800 120 0 0 {name=MN8 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l53 lab=OUT[8]}
C {devices/lab_pin.sym} 1780 120 0 0 {name=l54 lab=IN[8]}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l56 lab=VSS}
T {line 8, 8 Cu half a
scaled with its capacitor} 1760 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MP7 L=0.35 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l57 lab=VREF}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l58 lab=VREF}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l59 lab=IN[7]}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l60 lab=OUT[7]}
C {sky130_fd_pr/nfet_01v8.sym} 2100 120 0 0 {name=MN7 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 90 0 1 {name=l61 lab=OUT[7]}
C {devices/lab_pin.sym} 2080 120 0 0 {name=l62 lab=IN[7]}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l64 lab=VSS}
T {line 7, 8 Cu half b
scaled with its capacitor} 2060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MP6 L=0.35 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l65 lab=VREF}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l66 lab=VREF}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l67 lab=IN[6]}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l68 lab=OUT[6]}
C {sky130_fd_pr/nfet_01v8.sym} 2400 120 0 0 {name=MN6 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 90 0 1 {name=l69 lab=OUT[6]}
C {devices/lab_pin.sym} 2380 120 0 0 {name=l70 lab=IN[6]}
C {devices/lab_pin.sym} 2420 150 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 2420 120 0 1 {name=l72 lab=VSS}
T {line 6, 4 Cu half a
scaled with its capacitor} 2360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 0 0 0 {name=MP5 L=0.35 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l73 lab=VREF}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l74 lab=VREF}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l75 lab=IN[5]}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l76 lab=OUT[5]}
C {sky130_fd_pr/nfet_01v8.sym} 2700 120 0 0 {name=MN5 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 90 0 1 {name=l77 lab=OUT[5]}
C {devices/lab_pin.sym} 2680 120 0 0 {name=l78 lab=IN[5]}
C {devices/lab_pin.sym} 2720 150 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2720 120 0 1 {name=l80 lab=VSS}
T {line 5, 4 Cu half b
scaled, nfet at minimum width} 2660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 0 0 0 {name=MP4 L=0.35 W=2.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l81 lab=VREF}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l82 lab=VREF}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l83 lab=IN[4]}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l84 lab=OUT[4]}
C {sky130_fd_pr/nfet_01v8.sym} 3000 120 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 90 0 1 {name=l85 lab=OUT[4]}
C {devices/lab_pin.sym} 2980 120 0 0 {name=l86 lab=IN[4]}
C {devices/lab_pin.sym} 3020 150 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 3020 120 0 1 {name=l88 lab=VSS}
T {line 4, 2 Cu half a
scaled, nfet at minimum width} 2960 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 0 0 0 {name=MP3 L=0.35 W=2.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -30 0 0 {name=l89 lab=VREF}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l90 lab=VREF}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l91 lab=IN[3]}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l92 lab=OUT[3]}
C {sky130_fd_pr/nfet_01v8.sym} 3300 120 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 90 0 1 {name=l93 lab=OUT[3]}
C {devices/lab_pin.sym} 3280 120 0 0 {name=l94 lab=IN[3]}
C {devices/lab_pin.sym} 3320 150 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 3320 120 0 1 {name=l96 lab=VSS}
T {line 3, 2 Cu half b
scaled, nfet at minimum width} 3260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 0 0 0 {name=MP2 L=0.35 W=2.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l97 lab=VREF}
C {devices/lab_pin.sym} 3620 0 0 1 {name=l98 lab=VREF}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l99 lab=IN[2]}
C {devices/lab_pin.sym} 3620 30 0 1 {name=l100 lab=OUT[2]}
C {sky130_fd_pr/nfet_01v8.sym} 3600 120 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 90 0 1 {name=l101 lab=OUT[2]}
C {devices/lab_pin.sym} 3580 120 0 0 {name=l102 lab=IN[2]}
C {devices/lab_pin.sym} 3620 150 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 3620 120 0 1 {name=l104 lab=VSS}
T {line 2, 2 Cu monotonic
scaled, nfet at minimum width} 3560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3900 0 0 0 {name=MP1 L=0.35 W=1.25 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3920 -30 0 0 {name=l105 lab=VREF}
C {devices/lab_pin.sym} 3920 0 0 1 {name=l106 lab=VREF}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l107 lab=IN[1]}
C {devices/lab_pin.sym} 3920 30 0 1 {name=l108 lab=OUT[1]}
C {sky130_fd_pr/nfet_01v8.sym} 3900 120 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 90 0 1 {name=l109 lab=OUT[1]}
C {devices/lab_pin.sym} 3880 120 0 0 {name=l110 lab=IN[1]}
C {devices/lab_pin.sym} 3920 150 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 3920 120 0 1 {name=l112 lab=VSS}
T {line 1, 1 Cu monotonic
half of line 2, nfet at minimum width} 3860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 0 0 0 {name=MP0 L=0.35 W=1.25 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4220 -30 0 0 {name=l113 lab=VREF}
C {devices/lab_pin.sym} 4220 0 0 1 {name=l114 lab=VREF}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l115 lab=IN[0]}
C {devices/lab_pin.sym} 4220 30 0 1 {name=l116 lab=OUT[0]}
C {sky130_fd_pr/nfet_01v8.sym} 4200 120 0 0 {name=MN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 90 0 1 {name=l117 lab=OUT[0]}
C {devices/lab_pin.sym} 4180 120 0 0 {name=l118 lab=IN[0]}
C {devices/lab_pin.sym} 4220 150 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 4220 120 0 1 {name=l120 lab=VSS}
T {line 0, 1 Cu dummy
half of line 2, nfet at minimum width} 4160 180 0 0 0.2 0.2 {}
