v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -440 -1000 2300 -1000 {lab=VDD}
N -440 -100 1940 -100 {lab=VSS}
N 100 -1000 100 -930 {lab=VDD}
N 100 -870 100 -820 {lab=CTOP}
N 100 -900 200 -900 {lab=CTOP}
N 200 -900 200 -820 {lab=CTOP}
N 100 -820 980 -820 {lab=CTOP}
N 100 -820 100 -730 {lab=CTOP}
N 100 -670 100 -520 {lab=CBOT}
N -320 -520 600 -520 {lab=CBOT}
N 100 -520 100 -430 {lab=CBOT}
N 100 -370 100 -100 {lab=VSS}
N 100 -400 200 -400 {lab=VSS}
N 200 -400 200 -100 {lab=VSS}
N -140 -520 -140 -430 {lab=CBOT}
N -140 -370 -140 -100 {lab=VSS}
N -320 -1000 -320 -670 {lab=VDD}
N -320 -610 -320 -520 {lab=CBOT}
N 500 -820 500 -770 {lab=CTOP}
N 500 -740 600 -740 {lab=CTOP}
N 600 -740 600 -820 {lab=CTOP}
N 500 -710 500 -660 {lab=PGATE}
N 500 -660 760 -660 {lab=PGATE}
N 500 -660 500 -630 {lab=PGATE}
N 500 -570 500 -520 {lab=CBOT}
N 500 -600 600 -600 {lab=CBOT}
N 600 -600 600 -520 {lab=CBOT}
N 720 -660 720 -630 {lab=PGATE}
N 720 -570 720 -540 {lab=PMID}
N 720 -600 820 -600 {lab=CBOT}
N 820 -600 820 -460 {lab=CBOT}
N 720 -510 820 -510 {lab=CBOT}
N 720 -480 720 -460 {lab=CBOT}
N 720 -460 820 -460 {lab=CBOT}
N 760 -660 760 -740 {lab=PGATE}
N 760 -740 840 -740 {lab=PGATE}
N 880 -820 880 -770 {lab=CTOP}
N 880 -740 980 -740 {lab=CTOP}
N 980 -740 980 -820 {lab=CTOP}
N 880 -710 880 -680 {lab=GATE}
N 880 -680 1720 -680 {lab=GATE}
N 1100 -450 1100 -480 {lab=CBOT}
N 1100 -390 1100 -230 {lab=VIN}
N 1060 -420 1020 -420 {lab=GATE}
N 1020 -420 1020 -680 {lab=GATE}
N 1100 -420 1200 -420 {lab=CBOT}
N 1000 -230 1270 -230 {lab=VIN}
N 1300 -680 1300 -270 {lab=GATE}
N 1330 -230 1500 -230 {lab=VOUT}
N 1300 -230 1300 -130 {lab=CBOT}
N 1720 -680 1720 -630 {lab=GATE}
N 1720 -600 1820 -600 {lab=CBOT}
N 1720 -570 1720 -470 {lab=NPULL}
N 1720 -470 1720 -410 {lab=NPULL}
N 1720 -350 1720 -100 {lab=VSS}
N 1720 -380 1820 -380 {lab=VSS}
N 1820 -380 1820 -100 {lab=VSS}
N 1720 -470 2200 -470 {lab=NPULL}
N 1940 -470 1940 -410 {lab=NPULL}
N 1940 -350 1940 -100 {lab=VSS}
N 2200 -1000 2200 -930 {lab=VDD}
N 2200 -900 2300 -900 {lab=VDD}
N 2300 -900 2300 -1000 {lab=VDD}
N 2200 -870 2200 -470 {lab=NPULL}
N 300 -130 300 -100 {lab=VSS}
N 430 -130 430 -100 {lab=VSS}
N 560 -130 560 -100 {lab=VSS}
N 690 -130 690 -100 {lab=VSS}
N 820 -130 820 -100 {lab=VSS}
C {devices/iopin.sym} -440 -1000 0 1 {name=pVDD lab=VDD}
C {devices/iopin.sym} -440 -100 0 1 {name=pVSS lab=VSS}
C {devices/iopin.sym} 1000 -230 0 1 {name=pVIN lab=VIN}
C {devices/iopin.sym} 1500 -230 0 0 {name=pVOUT lab=VOUT}
C {devices/ipin.sym} -440 -880 0 0 {name=pSAMPLE lab=SAMPLE}
C {devices/ipin.sym} -440 -840 0 0 {name=pSAMPLEB lab=SAMPLEB}
C {sky130_fd_pr/pfet_01v8.sym} 80 -900 0 0 {name=M3
L=0.15
W=16
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -900 0 0 {name=l1 lab=GATE}
T {recharges CTOP to VDD while holding,
well at CTOP so it stays off above VDD.
16 um (twice the 18 um switch's), so CTOP
follows GATE down at turn-off and
CTOP - GATE stays within VDD} 160 -970 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -700 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
T {bootstrap capacitor, about 2 pF,
twenty times the GATE node, so the
boost keeps about 0.9 of VDD} 130 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 -400 0 0 {name=M2
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 -400 0 0 {name=l2 lab=SAMPLEB}
T {discharges CBOT while holding.
2 um, so CBOT falls at the same rate as
with the 18 um switch: a faster fall at
turn-off ties the sampling instant to
the input (twice that width cost 5 dB
of THD)} 220 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -140 -400 0 0 {name=C2 model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
T {about 580 fF. Holds the well and the
bottom plate still while GATE falls,
so M1's body does not move through the
sampling instant and the plate is not
pulled below VSS at turn-off} -420 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} -320 -640 0 0 {name=D1
model=well_pw2dn
area=240
perim=64
format="@name @pinlist @model area=@area perim=@perim"}
T {isolated p-well at CBOT over deep
n-well at VDD. It holds M1, M10, M6,
M7, M12 and M9. Estimate 20 x 12 um,
area in um2 and perimeter in um} -300 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -740 2 1 {name=M5
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -740 0 0 {name=l3 lab=GATE}
C {sky130_fd_pr/nfet_01v8.sym} 480 -600 0 0 {name=M6
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -600 0 0 {name=l4 lab=GATE}
C {sky130_fd_pr/nfet_01v8.sym} 700 -600 0 0 {name=M12
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l5 lab=CTOP}
C {sky130_fd_pr/nfet_01v8.sym} 700 -510 0 0 {name=M7
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -510 0 0 {name=l23 lab=SAMPLE}
C {devices/lab_pin.sym} 720 -540 0 1 {name=l24 lab=PMID}
C {devices/lab_pin.sym} 820 -460 0 1 {name=l25 lab=CBOT}
T {M5 holds M4 off while holding.
M6 keeps M4 fully on at high VIN.
M7 starts the turn-on, with its body
in the well so the SAMPLE overshoot
meets CBOT rather than VSS} 460 -480 0 0 0.2 0.2 {}
T {M12 cascodes M7, so PGATE at
CTOP at turn-off never meets a
grounded SAMPLE across one
device. Gate at CTOP keeps it
fully on at every VIN while
tracking. Gated at VDD it
starved at high VIN, and the
VIN-dependent PGATE load cost
0.4 dB of THD} 850 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -740 2 1 {name=M4
L=0.15
W=8
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
T {passes CTOP onto GATE,
sets the gate rise} 1000 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -420 0 0 {name=M10
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -480 0 0 {name=l6 lab=CBOT}
C {devices/lab_pin.sym} 1200 -420 0 1 {name=l7 lab=CBOT}
T {pulls CBOT and the well
to VIN while tracking} 1120 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -250 1 0 {name=M1
L=0.15
W=38
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -130 0 0 {name=l8 lab=CBOT}
T {main switch for both arrays on the
top: Ron about 30 ohm at ss_hot, and the
widest that keeps VOUT under 24 fF
(12 fF for each array). Low Vt for Ron,
VOUT on the four inner drains. Body in
the CBOT well, so Vgs and Vbs hold
still while tracking} 1340 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -600 0 0 {name=M9
L=0.15
W=40
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -600 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l10 lab=CBOT}
T {gate at VDD shares the GATE
discharge with M8. 40 um, so
NPULL stays within 1.95 V of
the boosted GATE at turn-off} 1860 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -380 0 0 {name=M8
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -380 0 0 {name=l11 lab=SAMPLEB}
T {GATE pull-down, scaled
with the switch. With the
18 um switch, 1 um cost
16 dB of THD by its slower
fall, and 2.5 um, with M12
gated from VDD, lifted
CTOP - GATE past 1.95 V
at ff_cold_rchigh} 1700 -330 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 -380 0 0 {name=C3 model=cap_mim_m3_1 W=5.6 L=5.6 MF=1 spiceprefix=X}
T {about 68 fF. Keeps SAMPLEB's
rising edge from lifting NPULL
over VDD through M8 and M11} 1960 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -900 0 0 {name=M11
L=0.15
W=16
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2160 -900 0 0 {name=l12 lab=SAMPLEB}
T {holds NPULL at VDD while tracking.
16 um also loads SAMPLEB, which keeps
the driver's overshoot under 1.95 V} 2060 -950 0 1 0.2 0.2 {}
C {devices/capa.sym} 300 -160 0 0 {name=CwGATE m=1 value=5f}
C {devices/lab_pin.sym} 300 -190 0 0 {name=l13 lab=GATE}
C {devices/capa.sym} 430 -160 0 0 {name=CwCTOP m=1 value=3f}
C {devices/lab_pin.sym} 430 -190 0 0 {name=l14 lab=CTOP}
C {devices/capa.sym} 560 -160 0 0 {name=CwCBOT m=1 value=3f}
C {devices/lab_pin.sym} 560 -190 0 0 {name=l15 lab=CBOT}
C {devices/capa.sym} 690 -160 0 0 {name=CwPGATE m=1 value=1f}
C {devices/lab_pin.sym} 690 -190 0 0 {name=l16 lab=PGATE}
C {devices/capa.sym} 820 -160 0 0 {name=CwVOUT m=1 value=2f}
C {devices/lab_pin.sym} 820 -190 0 0 {name=l17 lab=VOUT}
T {wire estimates} 300 -250 0 0 0.25 0.25 {}
C {devices/lab_pin.sym} 760 -700 0 1 {name=l18 lab=PGATE}
C {devices/lab_pin.sym} 1500 -680 0 1 {name=l19 lab=GATE}
C {devices/lab_pin.sym} 300 -820 0 1 {name=l20 lab=CTOP}
C {devices/lab_pin.sym} 300 -520 0 1 {name=l21 lab=CBOT}
C {devices/lab_pin.sym} 1800 -470 0 1 {name=l22 lab=NPULL}
T {D1 uses the kit's pw2dn card from libs.tech/combined with rs as in libs.tech/ngspice (900, per unit area).
The combined card's rs of 9e-10 ohm stalls the transient time step.} -440 20 0 0 0.2 0.2 {}
C {devices/code_shown.sym} -440 100 0 0 {name=WELL_DIODE only_toplevel=false value=".model well_pw2dn d level=3 tlevc=1
+ cj=\{sw_pw_dnw_cj*1e-12\} mj=0.33982 pb=0.58758
+ cjsw=\{3.743e-10*1e-6*sw_func_pw_dnw_cj\} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-17 jsw=7.41e-18 n=1.0791 rs=900 ik=\{2.08e-9/1e-12\}
+ bv=\{16.38/(1+0.3*(sw_func_pw_dnw_cj-1))\} ibv=0.00106
+ eg=1.17 xti=3 tref=30 gap1=0.000473 gap2=1110"}
