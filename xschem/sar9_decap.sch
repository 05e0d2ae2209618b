v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/generate/sar9_dac_cells.tcl, which places each label on its pin} -300 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VREF}
C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}
T {20 plates of 22.24 x 22.24 um, 20.05 pF at tt, so 10 ohm x C is 0.2 ns.
c1 (met3 bottom plate) goes to VSS to keep its substrate parasitic off VREF.} -40 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CD[19:0] model=cap_mim_m3_1 W=22.24 L=22.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VREF}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
