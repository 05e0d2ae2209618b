set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# DEVICES
# kind name W L drain gate source bulk reason
set devices {
  n MPT  3    0.15 TAIL CLKC VSS  VSS {preamp tail, fast enough for 0.8 ns at ss_cold}
  n MPP  8    0.6  FP   INP  TAIL VSS {preamp pair, 4.8 um2 for 2.5 mV sigma}
  n MPN  8    0.6  FN   INN  TAIL VSS {preamp pair, 4.8 um2 for 2.5 mV sigma}
  p MRP  1    0.15 FP   CLKC VDD  VDD {resets FP and FN within the low half cycle}
  p MRN  1    0.15 FN   CLKC VDD  VDD {resets FP and FN within the low half cycle}
  n MCKN 0.42 0.15 CLKB CLKC VSS  VSS {latch reset clock, light load on CLKC}
  p MCKP 0.84 0.15 CLKB CLKC VDD  VDD {latch reset clock}
  p MLP  3    0.15 PA   FP   VDD  VDD {latch pair wakes once FP falls by Vtp, after a preamp gain near 10}
  p MLN  3    0.15 PB   FN   VDD  VDD {latch pair wakes once FN falls by Vtp, after a preamp gain near 10}
  p MYA  3    0.15 XA   XB   PA   VDD {cross pair, regenerates 0.5 LSB within 0.3 ns at ss_cold}
  p MYB  3    0.15 XB   XA   PB   VDD {cross pair, regenerates 0.5 LSB within 0.3 ns at ss_cold}
  n MXA  2    0.15 XA   XB   VSS  VSS {cross pair, regenerates 0.5 LSB within 0.3 ns at ss_cold}
  n MXB  2    0.15 XB   XA   VSS  VSS {cross pair, regenerates 0.5 LSB within 0.3 ns at ss_cold}
  n MRXA 0.42 0.15 XA   CLKB VSS  VSS {latch reset to VSS, minimum width}
  n MRXB 0.42 0.15 XB   CLKB VSS  VSS {latch reset to VSS, minimum width}
  n MRPA 0.42 0.15 PA   CLKB VSS  VSS {latch reset to VSS, minimum width}
  n MRPB 0.42 0.15 PB   CLKB VSS  VSS {latch reset to VSS, minimum width}
  n MBAN 0.84 0.15 YA   XA   VSS  VSS {trips above the 0.85 V that the losing node reaches}
  p MBAP 1    0.15 YA   XA   VDD  VDD {trips above the 0.85 V that the losing node reaches}
  n MBBN 0.84 0.15 YB   XB   VSS  VSS {trips above the 0.85 V that the losing node reaches}
  p MBBP 1    0.15 YB   XB   VDD  VDD {trips above the 0.85 V that the losing node reaches}
  n MOPN 0.84 0.15 OUTP YA   VSS  VSS {drives one kit-cell input and the wire}
  p MOPP 1.68 0.15 OUTP YA   VDD  VDD {drives one kit-cell input and the wire}
  n MONN 0.84 0.15 OUTN YB   VSS  VSS {drives one kit-cell input and the wire}
  p MONP 1.68 0.15 OUTN YB   VDD  VDD {drives one kit-cell input and the wire}
}

# WIRE ESTIMATES
set wires {CWINP INP 1f CWINN INN 1f CWFP FP 1f CWFN FN 1f CWXA XA 1f CWXB XB 1f CWOP OUTP 2f CWON OUTN 2f CWCK CLKC 2f}

set ports {iopin VDD iopin VSS ipin CLKC ipin INP ipin INN opin OUTP opin OUTN}

set out [list "v {xschem version=3.4.5 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
lappend out "T {Written by xschem/generate/sar9_comp.tcl, which places each label on its pin} -400 -500 0 0 0.3 0.3 {}"

set index 0
foreach {kind name} $ports {
  incr index
  lappend out [format {C {devices/%s.sym} -400 %d 0 0 {name=p%d lab=%s}} $kind [expr {-400 + 40 * ($index - 1)}] $index $name]
}

set count 0
proc label {x y net flip} {
  global out count
  incr count
  lappend out [format {C {devices/lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}} $x $y $flip $count $net]
}

set index 0
foreach {kind name width length drain gate source bulk reason} $devices {
  set x [expr {($index % 6) * 240}]
  set y [expr {($index / 6) * 200}]
  incr index
  if {$kind eq "n"} {
    set model nfet_01v8
    set drain_pin [list [expr {$x + 20}] [expr {$y - 30}]]
    set source_pin [list [expr {$x + 20}] [expr {$y + 30}]]
  } else {
    set model pfet_01v8
    set drain_pin [list [expr {$x + 20}] [expr {$y + 30}]]
    set source_pin [list [expr {$x + 20}] [expr {$y - 30}]]
  }
  lappend out [format {T {%s} %d %d 0 0 0.2 0.2 {}} $reason [expr {$x - 60}] [expr {$y + 50}]]
  lappend out [format "C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s\nL=%s\nW=%s\nnf=1\nmult=1\nad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\nas=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\nnrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\nmodel=%s\nspiceprefix=X\n}" \
    $model $x $y $name $length $width $model]
  label {*}$drain_pin $drain 1
  label [expr {$x - 20}] $y $gate 0
  label {*}$source_pin $source 1
  label [expr {$x + 20}] $y $bulk 1
}

lappend out "T {wire load estimates, to VSS} 0 920 0 0 0.2 0.2 {}"
set index 0
foreach {name net value} $wires {
  set x [expr {$index * 120}]
  incr index
  lappend out [format "C {devices/capa.sym} %d 1000 0 0 {name=%s\nm=1\nvalue=%s\nfootprint=1206\ndevice=\"wire estimate\"}" $x $name $value]
  label $x 970 $net 1
  label $x 1030 VSS 1
}

set handle [open [file join $root xschem sar9_comp.sch] w]
puts $handle [join $out \n]
close $handle
