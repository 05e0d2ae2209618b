set here [file dirname [file normalize [info script]]]
set period 4.1667e-9
set high 2.0833e-9
set edge 50e-12
set step 100e-12
set vdd 1.8

# Columns as the comp deck's wrdata writes them: t vdiff t outp t outn t clkc
proc record {inputs threshold name {garble 0}} {
  global here period high edge step vdd
  set count [llength $inputs]
  set total [expr {$count * $period + 1e-9}]
  set lines {}
  set time 0.0
  while {$time <= $total} {
    set cycle [expr {int(floor($time / $period))}]
    set phase [expr {$time - $cycle * $period}]
    set from_rise [expr {$phase - 0.5e-9}]

    # the input ramps linearly and equals its value at each clock rise
    if {$cycle < $count} {
      set start [lindex $inputs $cycle]
      if {$cycle + 1 < $count} {
        set end [lindex $inputs [expr {$cycle + 1}]]
      } else {
        set end [expr {$start + ($start - [lindex $inputs [expr {$cycle - 1}]])}]
      }
      set difference [expr {$start + ($end - $start) * $from_rise / $period}]
    } else {
      set difference [lindex $inputs end]
    }

    if {$from_rise >= 0 && $from_rise < $edge} {
      set clock [expr {$vdd * $from_rise / $edge}]
    } elseif {$from_rise >= $edge && $from_rise < $high} {
      set clock $vdd
    } elseif {$from_rise >= $high && $from_rise < $high + $edge} {
      set clock [expr {$vdd * (1 - ($from_rise - $high) / $edge)}]
    } else {
      set clock 0.0
    }

    set outp 0.0
    set outn 0.0
    if {$cycle < $count && $from_rise >= 0.5e-9 && $from_rise < $high + $edge + 100e-12} {
      if {[lindex $inputs $cycle] > $threshold} { set outp $vdd } else { set outn $vdd }
    }
    lappend lines [format "%.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e" $time $difference $time $outp $time $outn $time $clock]
    set time [expr {$time + $step}]
  }
  if {$garble} {
    set middle [expr {[llength $lines] / 2}]
    lset lines $middle [string range [lindex $lines $middle] 0 29]
  }
  set handle [open [file join $here $name] w]
  puts $handle [join $lines \n]
  close $handle
}

set inputs {}
for {set k 0} {$k < 12} {incr k} { lappend inputs [expr {(-1.0 + 0.5 * $k) * 1e-3}] }
record $inputs 2.6e-3 comp_ramp_flip.txt
record $inputs 2.6e-3 comp_ramp_garbled.txt 1
record $inputs -0.8e-3 comp_ramp_flip_low.txt
