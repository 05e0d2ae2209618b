package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sar9_measure.tcl]

# RECORDS
# A gains run of eleven conversions, 50 ns apart: SAMPLE falls at 10 ns into
# each, CODE and GAINQ load at 45 ns and DONE rises at 47 ns. Each entry is
# {step fraction code gainq}; the inputs and GAIN hold from 5 ns before the
# sampling instant.
set full_scale {0.9 0.636 0.45 0.318}
set good {
  {0 0.1 280 0} {0 0.97 503 0} {3 -0.97 -1 3} {3 -0.97 -1 3} {3 0.97 502 3} {0 0.97 504 0}
  {0 -0.97 8 0} {1 -0.97 9 1} {1 0.97 502 1} {2 0.97 500 2} {2 -0.97 10 2}
}

proc write_case {folder conversions} {
  global full_scale
  file mkdir $folder
  set names {sample done code8 code7 code6 code5 code4 code3 code2 code1 code0 gainq1 gainq0}
  set rows {}
  set state [lrepeat [llength $names] 0]
  set index 0
  foreach conversion $conversions {
    lassign $conversion step fraction code gainq
    set start [expr {50e-9 * $index}]
    lset state 0 1
    lappend rows [list [expr {$start + 1e-9}] $state]
    lset state 0 0
    lappend rows [list [expr {$start + 10e-9}] $state]
    for {set bit 0} {$bit < 9} {incr bit} {
      lset state [expr {10 - $bit}] [expr {($code >> $bit) & 1}]
    }
    lset state 11 [expr {$gainq >> 1}]
    lset state 12 [expr {$gainq & 1}]
    lappend rows [list [expr {$start + 45e-9}] $state]
    lset state 1 1
    lappend rows [list [expr {$start + 47e-9}] $state]
    lset state 1 0
    lappend rows [list [expr {$start + 49e-9}] $state]
    incr index
  }
  set handle [open [file join $folder gains_events.txt] w]
  puts $handle "Time or Step\n[join $names \n]\n"
  puts $handle [format "%.10e %s" 0.0 [join [lmap level [lrepeat [llength $names] 0] {string cat $level s}]]]
  foreach row $rows {
    puts $handle [format "%.10e %s" [lindex $row 0] [join [lmap level [lindex $row 1] {string cat $level s}]]]
  }
  close $handle

  set handle [open [file join $folder gains_inputs.txt] w]
  puts $handle " time inp inn gain1 gain0"
  set index 0
  foreach conversion $conversions {
    lassign $conversion step fraction
    set level [expr {$fraction * [lindex $full_scale [expr {min($step, 3)}]]}]
    set gain1 [expr {($step >> 1) * 1.8}]
    set gain0 [expr {($step & 1) * 1.8}]
    foreach offset {5e-9 40e-9} {
      puts $handle [format "%.9e %.9e %.9e %.3f %.3f" [expr {50e-9 * $index + $offset}] \
        [expr {0.9 + $level / 2}] [expr {0.9 - $level / 2}] $gain1 $gain0]
    }
    incr index
  }
  close $handle
  return $folder
}

proc post {folder} {
  global root
  set status [catch {exec tclsh [file join $root scripts gains_post.tcl] $folder 2>@1} output]
  return [list $status $output]
}

proc figure {output name} {
  if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
    error "no figure $name in: $output"
  }
  return $value
}

proc codes {conversions} {
  lmap conversion $conversions {
    lassign $conversion step fraction code gainq
    if {$code < 0} { set code 6 }
    list $step $fraction $code $gainq
  }
}

# GAIN

test gain-double {half the full scale with the same span is 6.02 dB} -body {
  format %.4f [::sar9::gain_db 496 0.9 496 0.45]
} -result 6.0206

test gain-same {half the span at half the full scale is 0 dB} -body {
  format %.4f [::sar9::gain_db 496 0.9 248 0.45]
} -result 0.0000

test gain-order {a smaller step span gives less gain} -body {
  expr {[::sar9::gain_db 496 0.9 480 0.318] < [::sar9::gain_db 496 0.9 490 0.318]}
} -result 1

test gain-zero-span {a zero span fails} -body {
  ::sar9::gain_db 496 0.9 0 0.45
} -returnCodes error -result {'0' is no positive span or full scale}

test gain-garbled {a garbled span fails} -body {
  ::sar9::gain_db 496 0.9 4x6 0.45
} -returnCodes error -result {'4x6' is no positive span or full scale}

# FIRST AFTER A CHANGE

test first-worst {the larger of two differences is taken} -body {
  ::sar9::first_after_change {{0 0.1 280} {0 0.97 503} {3 -0.97 9} {3 -0.97 6} {0 0.97 504}}
} -result 3

test first-worst-reversed {the same with the differences exchanged} -body {
  ::sar9::first_after_change {{0 0.1 280} {0 0.97 503} {3 -0.97 7} {3 -0.97 6} {0 0.97 506}}
} -result 3

test first-unsettled-twin {a twin that is itself first after a change does not count} -body {
  ::sar9::first_after_change {{0 0.1 280} {3 -0.97 9} {0 0.97 503} {3 -0.97 2}}
} -returnCodes error -result {no first conversion after a change has a settled twin}

test first-no-change {a run with no change fails} -body {
  ::sar9::first_after_change {{0 0.1 280} {0 0.97 503}}
} -returnCodes error -result {no first conversion after a change has a settled twin}

# POST

test post-known {the post's figures on a known run} -setup {
  set folder [write_case [file join [temporaryDirectory] gains_known] [codes $good]]
} -body {
  lassign [post $folder] status output
  list $status [figure $output gain_db_1] [figure $output gain_db_2] [figure $output gain_db_3] \
    [figure $output first_after_change_lsb] [figure $output code_low_g3]
} -result {0 2.981 5.932 9.054 1 6}

test post-first-difference {a first conversion after a change that differs is counted} -setup {
  set run [codes $good]
  lset run 2 2 10
  set folder [write_case [file join [temporaryDirectory] gains_first] $run]
} -body {
  lassign [post $folder] status output
  figure $output first_after_change_lsb
} -result 4

test post-gainq-wrong {a GAINQ that names the next step fails} -setup {
  set run [codes $good]
  lset run 5 3 1
  set folder [write_case [file join [temporaryDirectory] gains_label] $run]
} -body {
  post $folder
} -match glob -result {1 *conversion 5 was converted at step 0 and GAINQ reads 1*}

test post-sequence {a conversion at another input than the deck's fails} -setup {
  set run [codes $good]
  lset run 4 1 0.5
  set folder [write_case [file join [temporaryDirectory] gains_sequence] $run]
} -body {
  post $folder
} -match glob -result {1 *a conversion at step 3 and 0.5000 of its full scale*}

test post-short {a run with a conversion missing fails} -setup {
  set folder [write_case [file join [temporaryDirectory] gains_short] [lrange [codes $good] 0 end-1]]
} -body {
  post $folder
} -match glob -result {1 *DONE rose 10 times, not 11*}

test post-missing {a missing record fails} -setup {
  set folder [file join [temporaryDirectory] gains_missing]
  file mkdir $folder
} -body {
  post $folder
} -match glob -result {1 *couldn't open*}

foreach name {gains_known gains_first gains_label gains_sequence gains_short gains_missing} {
  file delete -force [file join [temporaryDirectory] $name]
}
cleanupTests
