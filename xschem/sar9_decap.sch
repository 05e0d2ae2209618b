v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE DECOUPLING} 0 -280 0 0 0.4 0.4 {}
T {23 identical plates of 22.24 x 22.24 um keep at least 20 pF at cap low (ff_cold), so the
charge that a decision draws from the rail dips it little, and the 10 ohm feed restores it well
inside the decision window. An AC run of the netlisted cell at 1 MHz gives 23.06 pF at tt,
20.35 pF at cap low and 25.93 pF at cap high, so RC with the feed is at most 0.26 ns.} 0 -220 0 0 0.25 0.25 {}
T {c1 (met3 bottom plate) goes to VSS to keep
its substrate parasitic off VREF.} 240 50 0 0 0.25 0.25 {}
N 0 -80 200 -80 {lab=VREF}
N 200 -80 200 -30 {lab=VREF}
N 0 80 200 80 {lab=VSS}
N 200 30 200 80 {lab=VSS}
C {devices/iopin.sym} 0 -80 0 1 {name=p1 lab=VREF}
C {devices/iopin.sym} 0 80 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CD[22:0] model=cap_mim_m3_1 W=22.24 L=22.24 MF=1 spiceprefix=X}
