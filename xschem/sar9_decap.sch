v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE DECOUPLING} 0 -280 0 0 0.4 0.4 {}
T {10 identical plates of 22.24 x 22.24 um give about 10.0 pF at tt, 8.85 pF at cap low and
11.3 pF at cap high (23 plates gave 23.06, 20.35 and 25.93 pF in an AC run at 1 MHz). With the
10 ohm reference feed, RC is 0.11 ns at cap high. The count is set by the decision window: the
controller's real path leaves the drivers about 1 ns, and a larger decap holds its droop longer
(23 plates gave 0.78 LSB of DNL in the model at ss_hot, 10 plates 0.52).} 0 -220 0 0 0.25 0.25 {}
T {c1 (met3 bottom plate) goes to VSS to keep
its substrate parasitic off VREF.} 240 50 0 0 0.25 0.25 {}
N 0 -80 200 -80 {lab=VREF}
N 200 -80 200 -30 {lab=VREF}
N 0 80 200 80 {lab=VSS}
N 200 30 200 80 {lab=VSS}
C {devices/iopin.sym} 0 -80 0 1 {name=p1 lab=VREF}
C {devices/iopin.sym} 0 80 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CD[9:0] model=cap_mim_m3_1 W=22.24 L=22.24 MF=1 spiceprefix=X}
