v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LATCH RESET CLOCK} -860 -70 0 0 0.4 0.4 {}
T {PREAMPLIFIER} -130 -70 0 0 0.4 0.4 {}
T {OUTPUT INVERTERS} -1280 -70 0 0 0.4 0.4 {}
T {OUTPUT INVERTERS} 940 -70 0 0 0.4 0.4 {}
T {MCKN and MCKP make CLKB for the four
latch resets. MCKN is minimum width
to keep the load on CLKC light.} -880 420 0 0 0.2 0.2 {}
T {MRP and MRN reset FP and FN
within the low half cycle} -360 20 0 0 0.2 0.2 {}
T {MPP and MPN have 4.8 um2 each
for a 2.5 mV offset sigma} -215 420 0 0 0.2 0.2 {}
T {MPT is fast enough
for 0.8 ns at ss_cold} 20 420 0 0 0.2 0.2 {}
T {MLP and MLN wake once FP or FN falls by Vtp,
after a preamp gain near 10} -225 610 0 0 0.2 0.2 {}
T {LATCH} -45 555 0 0 0.4 0.4 {}
T {MYA, MYB, MXA and MXB regenerate
0.5 LSB within 0.3 ns at ss_cold} -170 860 0 0 0.2 0.2 {}
T {MRPA, MRXA, MRPB and MRXB reset
PA, XA, PB and XB to VSS
at minimum width} -800 530 0 0 0.2 0.2 {}
T {MBAN, MBAP, MBBN and MBBP
trip above the 0.85 V that
the losing node reaches} 955 540 0 0 0.2 0.2 {}
T {MOPN, MOPP, MONN and MONP
drive one kit-cell input
and the wire} 1155 540 0 0 0.2 0.2 {}
T {wire estimate} -715 319 0 1 0.2 0.2 {}
T {wire estimate} -245 329 0 1 0.2 0.2 {}
T {wire estimate} 245 329 0 0 0.2 0.2 {}
T {wire estimate} -315 499 0 0 0.2 0.2 {}
T {wire estimate} 315 499 0 1 0.2 0.2 {}
T {wire estimate} -635 919 0 1 0.2 0.2 {}
T {wire estimate} 635 919 0 0 0.2 0.2 {}
T {wire estimate} -1295 919 0 0 0.2 0.2 {}
T {wire estimate} 1295 919 0 1 0.2 0.2 {}
N -1410 0 1140 0 {lab=VDD}
N -1410 960 1310 960 {lab=VSS}
N -760 210 -640 210 {lab=CLKC}
N -640 130 -640 290 {lab=CLKC}
N -700 210 -700 270 {lab=CLKC}
N -600 0 -600 100 {lab=VDD}
N -600 160 -600 260 {lab=CLKB}
N -600 210 -540 210 {lab=CLKB}
N -700 330 -700 380 {lab=VSS}
N -600 320 -600 380 {lab=VSS}
N -700 380 -600 380 {lab=VSS}
N -600 130 -520 130 {lab=VDD}
N -600 290 -520 290 {lab=VSS}
N -160 0 -160 80 {lab=VDD}
N 160 0 160 80 {lab=VDD}
N -160 140 -160 220 {lab=FP}
N 160 140 160 220 {lab=FN}
N -380 180 -160 180 {lab=FP}
N 160 180 380 180 {lab=FN}
N -380 180 -380 560 {lab=FP}
N 380 180 380 560 {lab=FN}
N -380 450 -330 450 {lab=FP}
N 330 450 380 450 {lab=FN}
N -160 280 -160 340 {lab=TAIL}
N 160 280 160 340 {lab=TAIL}
N -160 340 160 340 {lab=TAIL}
N 0 400 0 540 {lab=VSS}
N -260 250 -200 250 {lab=INP}
N 200 250 260 250 {lab=INN}
N -230 250 -230 280 {lab=INP}
N 230 250 230 280 {lab=INN}
N -230 340 -230 540 {lab=VSS}
N 230 340 230 540 {lab=VSS}
N -330 510 -330 540 {lab=VSS}
N 330 510 330 540 {lab=VSS}
N -330 540 330 540 {lab=VSS}
N -160 110 -80 110 {lab=VDD}
N 80 110 160 110 {lab=VDD}
N -160 250 -80 250 {lab=VSS}
N 80 250 160 250 {lab=VSS}
N 0 370 80 370 {lab=VSS}
N -420 0 -420 530 {lab=VDD}
N 420 0 420 530 {lab=VDD}
N -420 590 -420 650 {lab=PA}
N 420 590 420 650 {lab=PB}
N -580 620 -420 620 {lab=PA}
N 420 620 580 620 {lab=PB}
N -420 710 -420 790 {lab=XA}
N 420 710 420 790 {lab=XB}
N -420 725 340 725 {lab=XA}
N -340 775 420 775 {lab=XB}
N -380 680 -340 680 {lab=XB}
N -380 820 -340 820 {lab=XB}
N -340 680 -340 820 {lab=XB}
N 340 680 380 680 {lab=XA}
N 340 820 380 820 {lab=XA}
N 340 680 340 820 {lab=XA}
N -900 750 -420 750 {lab=XA}
N 420 750 900 750 {lab=XB}
N -420 850 -420 960 {lab=VSS}
N 420 850 420 960 {lab=VSS}
N -500 560 -420 560 {lab=VDD}
N -500 680 -420 680 {lab=VDD}
N -500 820 -420 820 {lab=VSS}
N 420 560 500 560 {lab=VDD}
N 420 680 500 680 {lab=VDD}
N 420 820 500 820 {lab=VSS}
N -580 680 -580 960 {lab=VSS}
N 580 680 580 960 {lab=VSS}
N -740 810 -740 960 {lab=VSS}
N 740 810 740 960 {lab=VSS}
N -620 750 -620 870 {lab=XA}
N 620 750 620 870 {lab=XB}
N -620 930 -620 960 {lab=VSS}
N 620 930 620 960 {lab=VSS}
N -660 650 -580 650 {lab=VSS}
N 580 650 660 650 {lab=VSS}
N -820 780 -740 780 {lab=VSS}
N 740 780 820 780 {lab=VSS}
N -900 680 -900 820 {lab=XA}
N 900 680 900 820 {lab=XB}
N -940 0 -940 650 {lab=VDD}
N 940 0 940 650 {lab=VDD}
N -940 710 -940 790 {lab=YA}
N 940 710 940 790 {lab=YB}
N -940 850 -940 960 {lab=VSS}
N 940 850 940 960 {lab=VSS}
N -1100 750 -940 750 {lab=YA}
N 940 750 1100 750 {lab=YB}
N -1020 680 -940 680 {lab=VDD}
N -1020 820 -940 820 {lab=VSS}
N 940 680 1020 680 {lab=VDD}
N 940 820 1020 820 {lab=VSS}
N -1100 680 -1100 820 {lab=YA}
N 1100 680 1100 820 {lab=YB}
N -1140 0 -1140 650 {lab=VDD}
N 1140 0 1140 650 {lab=VDD}
N -1140 710 -1140 790 {lab=OUTP}
N 1140 710 1140 790 {lab=OUTN}
N -1140 850 -1140 960 {lab=VSS}
N 1140 850 1140 960 {lab=VSS}
N -1350 750 -1140 750 {lab=OUTP}
N 1140 750 1350 750 {lab=OUTN}
N -1220 680 -1140 680 {lab=VDD}
N -1220 820 -1140 820 {lab=VSS}
N 1140 680 1220 680 {lab=VDD}
N 1140 820 1220 820 {lab=VSS}
N -1310 750 -1310 870 {lab=OUTP}
N 1310 750 1310 870 {lab=OUTN}
N -1310 930 -1310 960 {lab=VSS}
N 1310 930 1310 960 {lab=VSS}
C {devices/iopin.sym} -1410 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -1410 960 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -760 210 0 0 {name=p3 lab=CLKC}
C {devices/ipin.sym} -260 250 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} 260 250 0 1 {name=p5 lab=INN}
C {devices/opin.sym} -1350 750 0 1 {name=p6 lab=OUTP}
C {devices/opin.sym} 1350 750 0 0 {name=p7 lab=OUTN}
C {sky130_fd_pr/pfet_01v8.sym} -620 130 0 0 {name=MCKP
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -620 290 0 0 {name=MCKN
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/capa.sym} -700 300 0 1 {name=CWCK
m=1
value=2f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} -540 210 0 1 {name=l1 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} -520 130 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -520 290 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -650 380 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -180 110 0 0 {name=MRP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 180 110 0 1 {name=MRN
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -180 250 0 0 {name=MPP
L=0.6
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 180 250 0 1 {name=MPN
L=0.6
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -20 370 0 0 {name=MPT
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/capa.sym} -230 310 0 1 {name=CWINP
m=1
value=1f
footprint=1206
device="wire estimate"}
C {devices/capa.sym} 230 310 0 0 {name=CWINN
m=1
value=1f
footprint=1206
device="wire estimate"}
C {devices/capa.sym} -330 480 0 0 {name=CWFP
m=1
value=1f
footprint=1206
device="wire estimate"}
C {devices/capa.sym} 330 480 0 1 {name=CWFN
m=1
value=1f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} -200 110 0 0 {name=l5 sig_type=std_logic lab=CLKC}
C {devices/lab_pin.sym} 200 110 0 1 {name=l6 sig_type=std_logic lab=CLKC}
C {devices/lab_pin.sym} -40 370 0 0 {name=l7 sig_type=std_logic lab=CLKC}
C {devices/lab_pin.sym} -80 110 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 110 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 250 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 250 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 370 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -280 180 0 0 {name=l13 sig_type=std_logic lab=FP}
C {devices/lab_wire.sym} 280 180 0 1 {name=l14 sig_type=std_logic lab=FN}
C {devices/lab_wire.sym} -80 340 0 0 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_wire.sym} -100 540 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -400 560 0 1 {name=MLP
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 560 0 0 {name=MLN
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -400 680 0 1 {name=MYA
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 680 0 0 {name=MYB
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -400 820 0 1 {name=MXA
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 820 0 0 {name=MXB
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -500 560 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -500 680 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -500 820 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 560 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 680 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 820 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -460 620 0 0 {name=l23 sig_type=std_logic lab=PA}
C {devices/lab_wire.sym} 460 620 0 1 {name=l24 sig_type=std_logic lab=PB}
C {devices/lab_wire.sym} -200 725 0 0 {name=l25 sig_type=std_logic lab=XA}
C {devices/lab_wire.sym} 200 775 0 1 {name=l26 sig_type=std_logic lab=XB}
C {devices/lab_wire.sym} -460 750 0 0 {name=l27 sig_type=std_logic lab=XA}
C {devices/lab_wire.sym} 460 750 0 1 {name=l28 sig_type=std_logic lab=XB}
C {sky130_fd_pr/nfet_01v8.sym} -560 650 0 1 {name=MRPA
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 560 650 0 0 {name=MRPB
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -720 780 0 1 {name=MRXA
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 720 780 0 0 {name=MRXB
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/capa.sym} -620 900 0 1 {name=CWXA
m=1
value=1f
footprint=1206
device="wire estimate"}
C {devices/capa.sym} 620 900 0 0 {name=CWXB
m=1
value=1f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} -540 650 0 1 {name=l29 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 540 650 0 0 {name=l30 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} -700 780 0 1 {name=l31 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 700 780 0 0 {name=l32 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} -660 650 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 650 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -820 780 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 780 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -920 680 0 1 {name=MBAP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -920 820 0 1 {name=MBAN
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 920 680 0 0 {name=MBBP
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 920 820 0 0 {name=MBBN
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -1020 680 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1020 820 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 680 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 820 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -1010 750 0 0 {name=l41 sig_type=std_logic lab=YA}
C {devices/lab_wire.sym} 1010 750 0 1 {name=l42 sig_type=std_logic lab=YB}
C {sky130_fd_pr/pfet_01v8.sym} -1120 680 0 1 {name=MOPP
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1120 820 0 1 {name=MOPN
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1120 680 0 0 {name=MONP
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1120 820 0 0 {name=MONN
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/capa.sym} -1310 900 0 0 {name=CWOP
m=1
value=2f
footprint=1206
device="wire estimate"}
C {devices/capa.sym} 1310 900 0 1 {name=CWON
m=1
value=2f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} -1220 680 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1220 820 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 680 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 820 0 1 {name=l46 sig_type=std_logic lab=VSS}
