v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE SELECTION} -150 -560 0 0 0.4 0.4 {}
T {Both switches are nfet_01v8_lvt gated from VDD. At ss_cold a 100 um nfet_01v8_lvt passes 0.9 V with 141 ohm
and a 100 um pfet_01v8_lvt at L 0.35 with 147 ohm, so the nfet gives the same resistance for less than half the gate
area, and both sides then take one gate polarity. The pair of NOR gates makes the change break-before-make: each side
turns on only once the other side's switch gate has fallen below the NOR threshold, because both on at once would
join VREF to VREFL through the two 10 ohm feeds.} -150 -500 0 0 0.25 0.25 {}

T {SELLB for the
VREFL side's NOR} -80 60 0 0 0.2 0.2 {}
T {XH high while SELL is low
and GL has fallen. The series
pfets are 3x wider than the nfets,
so the threshold sits low and GL
is well off before XH rises} 260 60 0 0 0.2 0.2 {}
T {taper of about 4
into the switch gate} 680 60 0 0 0.2 0.2 {}
T {GH drives about 6 pF,
falls in about 0.3 ns} 830 60 0 0 0.2 0.2 {}
T {XL high while SELL is high
and GH has fallen} 1060 60 0 0 0.2 0.2 {}
T {GL drives about
1 pF} 1480 60 0 0 0.2 0.2 {}
T {MSWH 3200 um: 4.4 ohm at ss_cold, 3.2 at ss_hot
(141 and 102 ohm per 100 um at 0.9 V). Under 5 ohm,
so (10 ohm + switch) x C_decap stays near 0.35 ns.} 1880 300 0 0 0.2 0.2 {}
T {MSWL 500 um: 3.4 ohm at ss_cold, 4.6 at ss_hot
(17 and 23 ohm per 100 um at 0.636 V). Bodies at VSS,
so neither source junction forward biases.} 2250 -120 0 0 0.2 0.2 {}

N -150 -300 20 -300 {lab=VDD}
N 20 -300 60 -300 {lab=VDD}
N 60 -300 360 -300 {lab=VDD}
N 360 -300 420 -300 {lab=VDD}
N 420 -300 460 -300 {lab=VDD}
N 460 -300 720 -300 {lab=VDD}
N 720 -300 760 -300 {lab=VDD}
N 760 -300 870 -300 {lab=VDD}
N 870 -300 910 -300 {lab=VDD}
N 910 -300 1220 -300 {lab=VDD}
N 1220 -300 1260 -300 {lab=VDD}
N 1260 -300 1520 -300 {lab=VDD}
N 1520 -300 1560 -300 {lab=VDD}
N 1560 -300 1670 -300 {lab=VDD}
N 1670 -300 1710 -300 {lab=VDD}

N -150 400 20 400 {lab=VSS}
N 20 400 60 400 {lab=VSS}
N 60 400 420 400 {lab=VSS}
N 420 400 460 400 {lab=VSS}
N 460 400 560 400 {lab=VSS}
N 560 400 600 400 {lab=VSS}
N 600 400 720 400 {lab=VSS}
N 720 400 760 400 {lab=VSS}
N 760 400 870 400 {lab=VSS}
N 870 400 910 400 {lab=VSS}
N 910 400 1220 400 {lab=VSS}
N 1220 400 1260 400 {lab=VSS}
N 1260 400 1360 400 {lab=VSS}
N 1360 400 1400 400 {lab=VSS}
N 1400 400 1520 400 {lab=VSS}
N 1520 400 1560 400 {lab=VSS}
N 1560 400 1670 400 {lab=VSS}
N 1670 400 1710 400 {lab=VSS}

N -150 -90 -50 -90 {lab=SELL}
N -20 -150 -50 -150 {lab=SELL}
N -50 -150 -50 -90 {lab=SELL}
N -50 -90 -50 -30 {lab=SELL}
N -50 -30 -20 -30 {lab=SELL}
N 20 -300 20 -180 {lab=VDD}
N 20 -150 60 -150 {lab=VDD}
N 60 -300 60 -150 {lab=VDD}
N 20 -120 20 -90 {lab=SELLB}
N 20 -90 20 -60 {lab=SELLB}
N 20 -90 100 -90 {lab=SELLB}
N 20 0 20 400 {lab=VSS}
N 20 -30 60 -30 {lab=VSS}
N 60 -30 60 400 {lab=VSS}

N 270 -100 320 -100 {lab=SELL}
N 380 -200 320 -200 {lab=SELL}
N 320 -200 320 -100 {lab=SELL}
N 320 -100 320 0 {lab=SELL}
N 320 0 380 0 {lab=SELL}
N 420 -300 420 -230 {lab=VDD}
N 420 -170 420 -140 {lab=XH_MID}
N 420 -200 460 -200 {lab=VDD}
N 420 -110 460 -110 {lab=VDD}
N 460 -300 460 -200 {lab=VDD}
N 460 -200 460 -110 {lab=VDD}
N 420 -80 420 -55 {lab=XH}
N 420 -55 420 -30 {lab=XH}
N 420 -55 560 -55 {lab=XH}
N 560 -55 560 -30 {lab=XH}
N 560 -55 650 -55 {lab=XH}
N 420 30 420 400 {lab=VSS}
N 560 30 560 400 {lab=VSS}
N 420 0 460 0 {lab=VSS}
N 460 0 460 400 {lab=VSS}
N 560 0 600 0 {lab=VSS}
N 600 0 600 400 {lab=VSS}

N 680 -150 650 -150 {lab=XH}
N 650 -150 650 -55 {lab=XH}
N 650 -55 650 -30 {lab=XH}
N 650 -30 680 -30 {lab=XH}
N 720 -300 720 -180 {lab=VDD}
N 720 -150 760 -150 {lab=VDD}
N 760 -300 760 -150 {lab=VDD}
N 720 -120 720 -90 {lab=YH}
N 720 -90 720 -60 {lab=YH}
N 720 -90 800 -90 {lab=YH}
N 720 0 720 400 {lab=VSS}
N 720 -30 760 -30 {lab=VSS}
N 760 -30 760 400 {lab=VSS}

N 830 -150 800 -150 {lab=YH}
N 800 -150 800 -90 {lab=YH}
N 800 -90 800 -30 {lab=YH}
N 800 -30 830 -30 {lab=YH}
N 870 -300 870 -180 {lab=VDD}
N 870 -150 910 -150 {lab=VDD}
N 910 -300 910 -150 {lab=VDD}
N 870 -120 870 -90 {lab=GH}
N 870 -90 870 -60 {lab=GH}
N 870 -90 950 -90 {lab=GH}
N 870 0 870 400 {lab=VSS}
N 870 -30 910 -30 {lab=VSS}
N 910 -30 910 400 {lab=VSS}

N 1070 -100 1120 -100 {lab=SELLB}
N 1180 -200 1120 -200 {lab=SELLB}
N 1120 -200 1120 -100 {lab=SELLB}
N 1120 -100 1120 0 {lab=SELLB}
N 1120 0 1180 0 {lab=SELLB}
N 1220 -300 1220 -230 {lab=VDD}
N 1220 -170 1220 -140 {lab=XL_MID}
N 1220 -200 1260 -200 {lab=VDD}
N 1220 -110 1260 -110 {lab=VDD}
N 1260 -300 1260 -200 {lab=VDD}
N 1260 -200 1260 -110 {lab=VDD}
N 1220 -80 1220 -55 {lab=XL}
N 1220 -55 1220 -30 {lab=XL}
N 1220 -55 1360 -55 {lab=XL}
N 1360 -55 1360 -30 {lab=XL}
N 1360 -55 1450 -55 {lab=XL}
N 1220 30 1220 400 {lab=VSS}
N 1360 30 1360 400 {lab=VSS}
N 1220 0 1260 0 {lab=VSS}
N 1260 0 1260 400 {lab=VSS}
N 1360 0 1400 0 {lab=VSS}
N 1400 0 1400 400 {lab=VSS}

N 1480 -150 1450 -150 {lab=XL}
N 1450 -150 1450 -55 {lab=XL}
N 1450 -55 1450 -30 {lab=XL}
N 1450 -30 1480 -30 {lab=XL}
N 1520 -300 1520 -180 {lab=VDD}
N 1520 -150 1560 -150 {lab=VDD}
N 1560 -300 1560 -150 {lab=VDD}
N 1520 -120 1520 -90 {lab=YL}
N 1520 -90 1520 -60 {lab=YL}
N 1520 -90 1600 -90 {lab=YL}
N 1520 0 1520 400 {lab=VSS}
N 1520 -30 1560 -30 {lab=VSS}
N 1560 -30 1560 400 {lab=VSS}

N 1630 -150 1600 -150 {lab=YL}
N 1600 -150 1600 -90 {lab=YL}
N 1600 -90 1600 -30 {lab=YL}
N 1600 -30 1630 -30 {lab=YL}
N 1670 -300 1670 -180 {lab=VDD}
N 1670 -150 1710 -150 {lab=VDD}
N 1710 -300 1710 -150 {lab=VDD}
N 1670 -120 1670 -90 {lab=GL}
N 1670 -90 1670 -60 {lab=GL}
N 1670 -90 1750 -90 {lab=GL}
N 1670 0 1670 400 {lab=VSS}
N 1670 -30 1710 -30 {lab=VSS}
N 1710 -30 1710 400 {lab=VSS}

N 1900 60 2020 60 {lab=VREF}
N 2020 60 2020 120 {lab=VREF}
N 2020 150 2060 150 {lab=VSS}
N 2200 60 2320 60 {lab=VREFL}
N 2320 60 2320 120 {lab=VREFL}
N 2320 150 2360 150 {lab=VSS}
N 2020 180 2020 250 {lab=VREFD}
N 2020 250 2320 250 {lab=VREFD}
N 2320 180 2320 250 {lab=VREFD}
N 2320 250 2450 250 {lab=VREFD}

C {devices/iopin.sym} -150 -300 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -150 400 0 1 {name=p2 lab=VSS}
C {devices/iopin.sym} 1900 60 0 1 {name=p3 lab=VREF}
C {devices/iopin.sym} 2200 60 0 1 {name=p4 lab=VREFL}
C {devices/iopin.sym} 2450 250 0 0 {name=p5 lab=VREFD}
C {devices/ipin.sym} -150 -90 0 0 {name=p6 lab=SELL}

C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MP1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -30 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 -90 2 0 {name=l1 lab=SELLB}

C {devices/lab_pin.sym} 270 -100 0 0 {name=l2 lab=SELL}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MP2 L=0.15 W=24 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -110 0 0 {name=MP3 L=0.15 W=24 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -110 0 0 {name=l3 lab=GL}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN2 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 0 0 0 {name=MN3 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 0 0 0 {name=l4 lab=GL}

C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=MP4 L=0.15 W=60 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -30 0 0 {name=MN4 L=0.15 W=30 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/pfet_01v8.sym} 850 -150 0 0 {name=MP5 L=0.15 W=240 nf=24 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 850 -30 0 0 {name=MN5 L=0.15 W=120 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 950 -90 2 0 {name=l5 lab=GH}

C {devices/lab_pin.sym} 1070 -100 0 0 {name=l6 lab=SELLB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MP6 L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -110 0 0 {name=MP7 L=0.15 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -110 0 0 {name=l7 lab=GH}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN6 L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 0 0 0 {name=MN7 L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l8 lab=GH}

C {sky130_fd_pr/pfet_01v8.sym} 1500 -150 0 0 {name=MP8 L=0.15 W=12 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -30 0 0 {name=MN8 L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}

C {sky130_fd_pr/pfet_01v8.sym} 1650 -150 0 0 {name=MP9 L=0.15 W=48 nf=6 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -30 0 0 {name=MN9 L=0.15 W=24 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1750 -90 2 0 {name=l9 lab=GL}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 150 0 0 {name=MSWH L=0.15 W=3200 nf=320 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l10 lab=GH}
C {devices/lab_pin.sym} 2060 150 2 0 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 150 0 0 {name=MSWL L=0.15 W=500 nf=50 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2280 150 0 0 {name=l12 lab=GL}
C {devices/lab_pin.sym} 2360 150 2 0 {name=l13 lab=VSS}
