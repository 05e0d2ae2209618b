set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set units {14 64 13 64 12 32 11 32 10 16 9 16 8 8 7 8 6 4 5 4 4 2 3 2 2 2 1 1 0 1}
set role {14 "64 Cu half a" 13 "64 Cu half b" 12 "32 Cu half a" 11 "32 Cu half b" 10 "16 Cu half a" 9 "16 Cu half b" 8 "8 Cu half a" 7 "8 Cu half b" 6 "4 Cu half a" 5 "4 Cu half b" 4 "2 Cu half a" 3 "2 Cu half b" 2 "2 Cu monotonic" 1 "1 Cu monotonic" 0 "1 Cu dummy"}
# driver widths per line: pfet W nf, nfet W nf
# DRIVER SIZES
# line {pull-up W, fingers, pull-down W, fingers} and the reason beside each
set sizes {14 {80 16 12 4} 13 {80 16 12 4} 12 {40 8 6 2} 11 {40 8 6 2} 10 {20 4 3 1} 9 {20 4 3 1} 8 {10 2 1.5 1} 7 {10 2 1.5 1} 6 {5 1 0.75 1} 5 {5 1 0.75 1} 4 {2.5 1 0.42 1} 3 {2.5 1 0.42 1} 2 {2.5 1 0.42 1} 1 {1.25 1 0.42 1} 0 {1.25 1 0.42 1}}
set why {}
dict set why 14 "pull-up 80/0.35 settles the tops to 1/4 LSB\nin 1.65 ns at ss_cold, cap high (40 um gave 2.78 ns).\nPull-down 12 um has its gate at vdd and is not the limit"
dict set why 13 "same as line 14"
foreach l {12 11 10 9 8 7 6} {dict set why $l "scaled with its capacitor"}
foreach l {5 4 3 2} {dict set why $l "scaled, nfet at minimum width"}
foreach l {1 0} {dict set why $l "half of line 2, nfet at minimum width"}
set drvnote "Pull-ups are pfet_01v8_lvt at L 0.35 with the n-well at VREF, because a pfet_01v8 has almost no overdrive\nfrom a 0.9 V source when slow and cold. Every inverter is scaled with its capacitor, so all bottom plates\nshare one time constant: the tops couple every plate to the others, and a slow small line would hold the\nlarge step back."
set decapnote "20 plates of 22.24 x 22.24 um, 20.05 pF at tt, so 10 ohm x C is 0.2 ns.\nc1 (met3 bottom plate) goes to VSS to keep its substrate parasitic off VREF."
set decapn 19
set decapw 22.24

proc head {} {return "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\nT {Written by xschem/generate/sar9_dac_cells.tcl, which places each label on its pin} -300 -700 0 0 0.3 0.3 {}\n"}
proc lab {x y name {rot 0} {flip 0}} {
    global labn; incr labn
    return "C {devices/lab_pin.sym} $x $y $rot $flip {name=l$labn lab=$name}\n"
}
proc fmt {v} {return [format %g $v]}

# ---------- sar9_cdac
set labn 0
set s [head]
append s "T {Each unit is its own cap_mim_m3_1 instance (xschem instance arrays), so every unit draws\nits own mismatch exactly as the drawn array will, and LVS can match unit for unit.\nOne instance per group with m would scale the value but not the kit's mismatch sigma.} -40 -560 0 0 0.3 0.3 {}\n"
append s "T {Unit 3 x 3 um: 19.9 fF at tt, 16.6 fF at cap low, so 256 Cu / CT stays above 0.988 at ff_cold\nwith 50 fF of top-plate parasitics. c0 (capm, met4 side) faces the top plate, c1 (met3 bottom plate) is driven.} -40 -460 0 0 0.3 0.3 {}\n"
append s "C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=TOPP}\n"
append s "C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=TOPN}\n"
append s "C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=BP\[14:0\]}\n"
append s "C {devices/ipin.sym} -300 -210 0 0 {name=p4 lab=BN\[14:0\]}\n"
append s "C {devices/iopin.sym} -300 -180 0 0 {name=p5 lab=VSS}\n"
set col 0
foreach {line n} $units {
    set bp [fmt [expr {0.7*$n + 3}]]
    foreach side {P N} top {TOPP TOPN} y {0 500} {
        set x [expr {$col*260}]
        set name C${side}${line}
        if {$n > 1} {set name "$name\[[expr {$n-1}]:0\]"}
        append s "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=$name model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}\n"
        append s [lab $x [expr {$y-30}] $top 0 0]
        append s [lab $x [expr {$y+30}] B${side}\[$line\] 0 0]
        append s "T {line $line, [dict get $role $line]} [expr {$x+30}] [expr {$y-80}] 0 0 0.2 0.2 {}\n"
        append s "C {devices/capa.sym} [expr {$x+120}] $y 0 0 {name=CB${side}$line value=${bp}f m=1}\n"
        append s [lab [expr {$x+120}] [expr {$y-30}] B${side}\[$line\] 0 0]
        append s [lab [expr {$x+120}] [expr {$y+30}] VSS 0 0]
        append s "T {met3 plate and route to substrate,\nwire estimate (0.7 fF a unit + 3 fF)} [expr {$x+130}] [expr {$y+40}] 0 0 0.15 0.15 {}\n"
    }
    incr col
}
foreach top {TOPP TOPN} y {-250 250} {
    set x [expr {$col*260+100}]
    append s "C {devices/capa.sym} $x $y 0 0 {name=CW$top value=13f m=1}\n"
    append s [lab $x [expr {$y-30}] $top 0 0]
    append s [lab $x [expr {$y+30}] VSS 0 0]
    append s "T {top-plate routing, wire estimate} [expr {$x+20}] [expr {$y+40}] 0 0 0.2 0.2 {}\n"
}
set f [open $root/xschem/sar9_cdac.sch w]; puts -nonewline $f $s; close $f

# ---------- sar9_drv
set labn 0
set s [head]
append s "C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VREF}\n"
append s "C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}\n"
append s "C {devices/ipin.sym} -300 -240 0 0 {name=p3 lab=IN\[14:0\]}\n"
append s "C {devices/opin.sym} -300 -210 0 0 {name=p4 lab=OUT\[14:0\]}\n"
append s "T {$drvnote} -40 -420 0 0 0.3 0.3 {}\n"
set col 0
foreach {line n} $units {
    lassign [dict get $sizes $line] wp nfp wn nfn
    set x [expr {$col*300}]
    append s "C {sky130_fd_pr/pfet_01v8_lvt.sym} $x 0 0 0 {name=MP$line L=0.35 W=$wp nf=$nfp mult=1 model=pfet_01v8_lvt spiceprefix=X}\n"
    append s [lab [expr {$x+20}] -30 VREF]
    append s [lab [expr {$x+20}] 0 VREF 0 1]
    append s [lab [expr {$x-20}] 0 IN\[$line\] 0 0]
    append s [lab [expr {$x+20}] 30 OUT\[$line\] 0 1]
    append s "C {sky130_fd_pr/nfet_01v8.sym} $x 120 0 0 {name=MN$line L=0.15 W=$wn nf=$nfn mult=1 model=nfet_01v8 spiceprefix=X}\n"
    append s [lab [expr {$x+20}] 90 OUT\[$line\] 0 1]
    append s [lab [expr {$x-20}] 120 IN\[$line\] 0 0]
    append s [lab [expr {$x+20}] 150 VSS 0 1]
    append s [lab [expr {$x+20}] 120 VSS 0 1]
    append s "T {line $line, [dict get $role $line]\n[dict get $why $line]} [expr {$x-40}] 180 0 0 0.2 0.2 {}\n"
    incr col
}
set f [open $root/xschem/sar9_drv.sch w]; puts -nonewline $f $s; close $f

# ---------- sar9_decap
set labn 0
set s [head]
append s "C {devices/iopin.sym} -300 -300 0 0 {name=p1 lab=VREF}\n"
append s "C {devices/iopin.sym} -300 -270 0 0 {name=p2 lab=VSS}\n"
append s "T {$decapnote} -40 -200 0 0 0.3 0.3 {}\n"
append s "C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CD\[$decapn:0\] model=cap_mim_m3_1 W=$decapw L=$decapw MF=1 spiceprefix=X}\n"
append s [lab 0 -30 VREF]
append s [lab 0 30 VSS]
set f [open $root/xschem/sar9_decap.sch w]; puts -nonewline $f $s; close $f
