v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/generate/sar9_bootsw.tcl, which places each label on its pin} -400 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -370 0 0 {name=pVDD lab=VDD}
C {devices/iopin.sym} -400 -340 0 0 {name=pVSS lab=VSS}
C {devices/iopin.sym} -400 -310 0 0 {name=pVIN lab=VIN}
C {devices/iopin.sym} -400 -280 0 0 {name=pVOUT lab=VOUT}
C {devices/ipin.sym} -400 -250 0 0 {name=pSAMPLE lab=SAMPLE}
C {devices/ipin.sym} -400 -220 0 0 {name=pSAMPLEB lab=SAMPLEB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=18 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VOUT}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VIN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {main switch, widest that keeps VOUT under 12 fF at ss_hot, low Vt for Ron, VOUT on the two inner drains} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=CBOT}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=GATE}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=VIN}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {pulls the capacitor bottom to VIN while tracking} 260 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=CBOT}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=SAMPLEB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {discharges the capacitor bottom while holding} 560 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=GATE}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=CTOP}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=CTOP}
T {recharges the capacitor top to VDD, well at CTOP so it stays off above VDD} 860 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=GATE}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=PGATE}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=CTOP}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=CTOP}
T {passes the boosted top onto GATE, sets the gate rise} 1160 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l21 lab=PGATE}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=GATE}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l23 lab=CTOP}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l24 lab=CTOP}
T {holds M4 off during hold} 1460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l25 lab=PGATE}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=GATE}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l27 lab=CBOT}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l28 lab=VSS}
T {keeps M4 fully on at VIN, so its Vgs stays at VDD} 1760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l29 lab=PGATE}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=SAMPLE}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l31 lab=CBOT}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l32 lab=VSS}
T {starts the turn-on before GATE rises} 2060 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M9 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l33 lab=GATE}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l35 lab=NPULL}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l36 lab=VSS}
T {gate at VDD keeps M8 below VDD when GATE is boosted, wide so NPULL stays high at turn-off} 2360 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l37 lab=NPULL}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l38 lab=SAMPLEB}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l40 lab=VSS}
T {GATE pull-down, narrow to spare M9 at turn-off. At 1 um the slower fall cost 16 dB of THD} 2660 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l42 lab=SAMPLEB}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l43 lab=NPULL}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l44 lab=VDD}
T {holds NPULL at VDD while tracking, so M9 sees at most VIN across it} 2960 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l45 lab=CTOP}
C {devices/lab_pin.sym} 0 330 0 0 {name=l46 lab=CBOT}
T {about 1 pF, about twenty times the GATE node, so the boost keeps about 0.9 of VDD} -40 360 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 300 0 0 {name=CwGATE m=1 value=3f}
C {devices/lab_pin.sym} 300 270 0 0 {name=l48 lab=GATE}
C {devices/lab_pin.sym} 300 330 0 0 {name=l49 lab=VSS}
C {devices/capa.sym} 500 300 0 0 {name=CwCTOP m=1 value=2f}
C {devices/lab_pin.sym} 500 270 0 0 {name=l51 lab=CTOP}
C {devices/lab_pin.sym} 500 330 0 0 {name=l52 lab=VSS}
C {devices/capa.sym} 700 300 0 0 {name=CwCBOT m=1 value=2f}
C {devices/lab_pin.sym} 700 270 0 0 {name=l54 lab=CBOT}
C {devices/lab_pin.sym} 700 330 0 0 {name=l55 lab=VSS}
C {devices/capa.sym} 900 300 0 0 {name=CwPGATE m=1 value=1f}
C {devices/lab_pin.sym} 900 270 0 0 {name=l57 lab=PGATE}
C {devices/lab_pin.sym} 900 330 0 0 {name=l58 lab=VSS}
C {devices/capa.sym} 1100 300 0 0 {name=CwVOUT m=1 value=1f}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l60 lab=VOUT}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l61 lab=VSS}
T {wire estimates} 300 380 0 0 0.2 0.2 {}
