v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/generate/sar9_comp.tcl, which places each label on its pin} -400 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=CLKC}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=INN}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=OUTP}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=OUTN}
T {preamp tail, fast enough for 0.8 ns at ss_cold} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MPT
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLKC}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {preamp pair, 4.8 um2 for 2.5 mV sigma} 180 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MPP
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
C {devices/lab_pin.sym} 260 -30 0 1 {name=l5 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 260 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 260 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {preamp pair, 4.8 um2 for 2.5 mV sigma} 420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MPN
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
C {devices/lab_pin.sym} 500 -30 0 1 {name=l9 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 500 30 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 500 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {resets FP and FN within the low half cycle} 660 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MRP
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
C {devices/lab_pin.sym} 740 30 0 1 {name=l13 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 sig_type=std_logic lab=CLKC}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {resets FP and FN within the low half cycle} 900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MRN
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
C {devices/lab_pin.sym} 980 30 0 1 {name=l17 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 940 0 0 0 {name=l18 sig_type=std_logic lab=CLKC}
C {devices/lab_pin.sym} 980 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {latch reset clock, light load on CLKC} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MCKN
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
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l21 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=CLKC}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {latch reset clock} -60 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MCKP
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
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=CLKC}
C {devices/lab_pin.sym} 20 170 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {latch pair wakes once FP falls by Vtp, after a preamp gain near 10} 180 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 200 0 0 {name=MLP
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
C {devices/lab_pin.sym} 260 230 0 1 {name=l29 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 220 200 0 0 {name=l30 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 260 170 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 200 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {latch pair wakes once FN falls by Vtp, after a preamp gain near 10} 420 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 200 0 0 {name=MLN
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
C {devices/lab_pin.sym} 500 230 0 1 {name=l33 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 460 200 0 0 {name=l34 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 500 170 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 200 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {cross pair, regenerates 0.5 LSB within 0.3 ns at ss_cold} 660 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MYA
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
C {devices/lab_pin.sym} 740 230 0 1 {name=l37 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 700 200 0 0 {name=l38 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 740 170 0 1 {name=l39 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 740 200 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {cross pair, regenerates 0.5 LSB within 0.3 ns at ss_cold} 900 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=MYB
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
C {devices/lab_pin.sym} 980 230 0 1 {name=l41 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 940 200 0 0 {name=l42 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 980 170 0 1 {name=l43 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 980 200 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {cross pair, regenerates 0.5 LSB within 0.3 ns at ss_cold} 1140 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MXA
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
C {devices/lab_pin.sym} 1220 170 0 1 {name=l45 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l46 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {cross pair, regenerates 0.5 LSB within 0.3 ns at ss_cold} -60 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MXB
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l49 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 20 430 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {latch reset to VSS, minimum width} 180 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 400 0 0 {name=MRXA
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
C {devices/lab_pin.sym} 260 370 0 1 {name=l53 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 220 400 0 0 {name=l54 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 260 430 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 400 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {latch reset to VSS, minimum width} 420 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 400 0 0 {name=MRXB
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
C {devices/lab_pin.sym} 500 370 0 1 {name=l57 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 460 400 0 0 {name=l58 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 500 430 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {latch reset to VSS, minimum width} 660 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=MRPA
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
C {devices/lab_pin.sym} 740 370 0 1 {name=l61 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 700 400 0 0 {name=l62 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 740 430 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 400 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {latch reset to VSS, minimum width} 900 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=MRPB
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
C {devices/lab_pin.sym} 980 370 0 1 {name=l65 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 940 400 0 0 {name=l66 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 980 430 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 400 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {trips above the 0.85 V that the losing node reaches} 1140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MBAN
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
C {devices/lab_pin.sym} 1220 370 0 1 {name=l69 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l70 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {trips above the 0.85 V that the losing node reaches} -60 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MBAP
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
C {devices/lab_pin.sym} 20 630 0 1 {name=l73 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 20 570 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 600 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {trips above the 0.85 V that the losing node reaches} 180 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 600 0 0 {name=MBBN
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
C {devices/lab_pin.sym} 260 570 0 1 {name=l77 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 220 600 0 0 {name=l78 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 260 630 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 600 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {trips above the 0.85 V that the losing node reaches} 420 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 600 0 0 {name=MBBP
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
C {devices/lab_pin.sym} 500 630 0 1 {name=l81 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 460 600 0 0 {name=l82 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 500 570 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 600 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {drives one kit-cell input and the wire} 660 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=MOPN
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
C {devices/lab_pin.sym} 740 570 0 1 {name=l85 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 700 600 0 0 {name=l86 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 740 630 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 600 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {drives one kit-cell input and the wire} 900 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 600 0 0 {name=MOPP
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
C {devices/lab_pin.sym} 980 630 0 1 {name=l89 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 940 600 0 0 {name=l90 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 980 570 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 600 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {drives one kit-cell input and the wire} 1140 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MONN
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
C {devices/lab_pin.sym} 1220 570 0 1 {name=l93 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l94 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {drives one kit-cell input and the wire} -60 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MONP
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
C {devices/lab_pin.sym} 20 830 0 1 {name=l97 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 20 770 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 800 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {wire load estimates, to VSS} 0 920 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1000 0 0 {name=CWINP
m=1
value=1f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 0 970 0 1 {name=l101 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 120 1000 0 0 {name=CWINN
m=1
value=1f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 120 970 0 1 {name=l103 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 120 1030 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 240 1000 0 0 {name=CWFP
m=1
value=1f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 240 970 0 1 {name=l105 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 240 1030 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 360 1000 0 0 {name=CWFN
m=1
value=1f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 360 970 0 1 {name=l107 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 360 1030 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 480 1000 0 0 {name=CWXA
m=1
value=1f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 480 970 0 1 {name=l109 sig_type=std_logic lab=XA}
C {devices/lab_pin.sym} 480 1030 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 600 1000 0 0 {name=CWXB
m=1
value=1f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 600 970 0 1 {name=l111 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 600 1030 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 720 1000 0 0 {name=CWOP
m=1
value=2f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 720 970 0 1 {name=l113 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 840 1000 0 0 {name=CWON
m=1
value=2f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 840 970 0 1 {name=l115 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 840 1030 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 960 1000 0 0 {name=CWCK
m=1
value=2f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 960 970 0 1 {name=l117 sig_type=std_logic lab=CLKC}
C {devices/lab_pin.sym} 960 1030 0 1 {name=l118 sig_type=std_logic lab=VSS}
