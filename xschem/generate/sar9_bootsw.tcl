set out [open [lindex $argv 0] w]
puts $out "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
puts $out "T {Written by xschem/generate/sar9_bootsw.tcl, which places each label on its pin} -400 -460 0 0 0.3 0.3 {}"

# ports, in netlist order
set y -400
foreach {n sym} {VDD iopin VSS iopin VIN iopin VOUT iopin SAMPLE ipin SAMPLEB ipin} {
    incr y 30
    puts $out "C {devices/$sym.sym} -400 $y 0 0 {name=p$n lab=$n}"
}

# name kind x y D G S B W L nf why ; for pfet, D/S as named here (S is the top pin)
set devices {
  M1  nfet_01v8_lvt 0 0   VOUT GATE VIN VSS 18 0.15 4 {main switch, widest that keeps VOUT under 12 fF at ss_hot, low Vt for Ron, VOUT on the two inner drains}
  M10 nfet_01v8 300  0   CBOT GATE VIN VSS 2 0.15 1 {pulls the capacitor bottom to VIN while tracking}
  M2  nfet_01v8 600  0   CBOT SAMPLEB VSS VSS 1 0.15 1 {discharges the capacitor bottom while holding}
  M3  pfet_01v8 900  0   VDD GATE CTOP CTOP 2 0.15 1 {recharges the capacitor top to VDD, well at CTOP so it stays off above VDD}
  M4  pfet_01v8 1200 0   GATE PGATE CTOP CTOP 4 0.15 1 {passes the boosted top onto GATE, sets the gate rise}
  M5  pfet_01v8 1500 0   PGATE GATE CTOP CTOP 1 0.15 1 {holds M4 off during hold}
  M6  nfet_01v8 1800 0   PGATE GATE CBOT VSS 1 0.15 1 {keeps M4 fully on at VIN, so its Vgs stays at VDD}
  M7  nfet_01v8 2100 0   PGATE SAMPLE CBOT VSS 1 0.15 1 {starts the turn-on before GATE rises}
  M9  nfet_01v8 2400 0   GATE VDD NPULL VSS 8 0.15 1 {gate at VDD keeps M8 below VDD when GATE is boosted, wide so NPULL stays high at turn-off}
  M8  nfet_01v8 2700 0   NPULL SAMPLEB VSS VSS 2 0.15 1 {GATE pull-down, narrow to spare M9 at turn-off. At 1 um the slower fall cost 16 dB of THD}
  M11 pfet_01v8 3000 0   VDD SAMPLEB NPULL VDD 0.5 0.15 1 {holds NPULL at VDD while tracking, so M9 sees at most VIN across it}
}
set k 0
foreach {name model x y d g s b w l nf why} $devices {
    puts $out "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name L=$l W=$w nf=$nf mult=1 model=$model spiceprefix=X}"
    # top pin is D on the nfet symbol and S on the pfet symbol
    set top $d; set bottom $s
    foreach {lab px py} [list $top [expr {$x+20}] [expr {$y-30}] $g [expr {$x-20}] $y $bottom [expr {$x+20}] [expr {$y+30}] $b [expr {$x+20}] $y] {
        incr k
        puts $out "C {devices/lab_pin.sym} $px $py 0 0 {name=l$k lab=$lab}"
    }
    puts $out "T {$why} [expr {$x-40}] [expr {$y+60}] 0 0 0.2 0.2 {}"
}

# bootstrap capacitor, c0 is the capm plate and c1 the met3 plate, whose
# parasitic to the substrate goes on the driven bottom node
puts $out "C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}"
incr k; puts $out "C {devices/lab_pin.sym} 0 270 0 0 {name=l$k lab=CTOP}"
incr k; puts $out "C {devices/lab_pin.sym} 0 330 0 0 {name=l$k lab=CBOT}"
puts $out "T {about 1 pF, about twenty times the GATE node, so the boost keeps about 0.9 of VDD} -40 360 0 0 0.2 0.2 {}"

# wire estimates
set x 300
foreach {net c} {GATE 3f CTOP 2f CBOT 2f PGATE 1f VOUT 1f} {
    incr k; puts $out "C {devices/capa.sym} $x 300 0 0 {name=Cw$net m=1 value=$c}"
    incr k; puts $out "C {devices/lab_pin.sym} $x 270 0 0 {name=l$k lab=$net}"
    incr k; puts $out "C {devices/lab_pin.sym} $x 330 0 0 {name=l$k lab=VSS}"
    incr x 200
}
puts $out "T {wire estimates} 300 380 0 0 0.2 0.2 {}"
close $out
