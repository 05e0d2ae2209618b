package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts sar9_measure.tcl]
set cases [file join $root tests cases]

proc post {script folder} {
  global root
  set status [catch {exec tclsh [file join $root scripts $script] $folder 2>@1} output]
  return [list $status $output]
}

proc figure {output name} {
  if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
    error "no figure $name in: $output"
  }
  return $value
}

# CODE READER

test codes-known {codes read at DONE} -body {
  set events [::sar9::read_events [file join $cases dc8_ascending dc8_events.txt]]
  set codes [::sar9::codes_at_done $events {code8 code7 code6 code5 code4 code3 code2 code1 code0} done 1e-9]
  lmap entry $codes { lindex $entry 1 }
} -result {300 7 69 133 189 323 381 443 504}

test codes-with-done {CODE switching with DONE fails loudly} -body {
  set events [::sar9::read_events [file join $cases dc8_code_with_done dc8_events.txt]]
  ::sar9::codes_at_done $events {code8 code7 code6 code5 code4 code3 code2 code1 code0} done 1e-9
} -returnCodes error -match glob -result {code* changed 0 ns before done rose*}

test codes-unknown {an unknown bit at DONE fails} -body {
  set events [dict create done {{0 0} {5e-9 1}} code0 {{0 U}}]
  ::sar9::codes_at_done $events {code0} done 1e-9
} -returnCodes error -match glob -result {code0 is 'U'*}

test codes-missing-node {a missing CODE node fails} -body {
  set events [dict create done {{0 0} {5e-9 1}}]
  ::sar9::codes_at_done $events {code0} done 1e-9
} -returnCodes error -result {node code0 is missing from the events}

test events-missing-file {a missing events file fails} -body {
  ::sar9::read_events [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {couldn't open*}

test events-garbled {a garbled events line fails} -setup {
  set path [makeFile "Time or Step\ndone\n\n0.0 0s\n1e-9 2q\n" garbled_events.txt]
} -body {
  ::sar9::read_events $path
} -returnCodes error -match glob -result {*'2q' is no digital state*}

test table-garbled {a garbled table line fails} -setup {
  set path [makeFile " time topp\n0 0.9\n1e-9 abc\n" garbled_table.txt]
} -body {
  ::sar9::read_table $path
} -returnCodes error -match glob -result {*'abc' is no number*}

# LINEARITY

test endpoint-known {distance from the endpoint line} -body {
  format %.4f [::sar9::endpoint_error {{0 0} {5 7} {10 10}}]
} -result 2.0000

test endpoint-tilted {the line runs through the end points, not the origin} -body {
  format %.4f [::sar9::endpoint_error {{10 20} {15 27} {20 30}}]
} -result 2.0000

test endpoint-both-orders {the worst is found first or last, and below the line too} -body {
  list [format %.3f [::sar9::endpoint_error {{0 0} {2 5} {4 4} {6 6} {10 10}}]] \
       [format %.3f [::sar9::endpoint_error {{0 0} {2 2} {4 4} {8 5} {10 10}}]]
} -result {3.000 3.000}

test min-step-both-orders {least step first or last, inputs in any order} -body {
  list [::sar9::min_step {{0 0} {1 1} {2 5} {3 9}}] \
       [::sar9::min_step {{3 9} {2 8} {1 4} {0 0}}]
} -result {1 1}

test min-step-falling {a falling code gives a negative step} -body {
  ::sar9::min_step {{0 0} {1 5} {2 3}}
} -result -2

# DC8 POST

test dc8-post-ascending {figures of a known run} -body {
  lassign [post dc8_post.tcl [file join $cases dc8_ascending]] status output
  list $status [figure $output code_6] [figure $output endpoint_error_lsb] [figure $output min_step_codes] [figure $output first_code]
} -result {0 381 1.901 56 300}

test dc8-post-descending {the eight inputs in the other order give the same figures} -body {
  lassign [post dc8_post.tcl [file join $cases dc8_descending]] status output
  list $status [figure $output code_1] [figure $output code_8] [figure $output endpoint_error_lsb] [figure $output min_step_codes]
} -result {0 7 504 1.901 56}

test dc8-post-code-with-done {the post fails where CODE switches with DONE} -body {
  lindex [post dc8_post.tcl [file join $cases dc8_code_with_done]] 0
} -result 1

test dc8-post-missing {the post fails on an empty folder} -body {
  lindex [post dc8_post.tcl [file join $cases no_such_folder]] 0
} -result 1

# COMMON MODE

proc cm_table {spreads} {
  # Two decisions a conversion: tops move apart by 0.1 V, their mean by spread
  set time {}
  set clkc {}
  set topp {}
  set topn {}
  set start 0.0
  foreach spread $spreads {
    foreach {offset level} {0 0 1e-9 0 1.1e-9 1.8 2e-9 1.8 2.1e-9 0 5e-9 0 5.1e-9 1.8 6e-9 1.8 6.1e-9 0 9e-9 0} {
      lappend time [expr {$start + $offset}]
      lappend clkc $level
      set mean [expr {$offset < 3e-9 ? 0.9 : 0.9 - $spread}]
      set difference [expr {$offset < 3e-9 ? 0.1 : -0.1}]
      lappend topp [expr {$mean + $difference / 2}]
      lappend topn [expr {$mean - $difference / 2}]
    }
    set start [expr {$start + 20e-9}]
  }
  dict create time $time topp $topp topn $topn clkc $clkc
}

test cm-known {largest spread of the mean of the tops} -body {
  lassign [::sar9::cm_move [cm_table {0.005 0.012}] 0.9 6e-9 2] worst counted
  list [format %.4f $worst] $counted
} -result {0.0120 2}

test cm-both-orders {the worst conversion first or last} -body {
  lassign [::sar9::cm_move [cm_table {0.012 0.005}] 0.9 6e-9 2] worst counted
  format %.4f $worst
} -result 0.0120

test cm-no-decisions {no whole conversion fails} -body {
  ::sar9::cm_move [cm_table {0.005}] 0.9 6e-9 9
} -returnCodes error -result {no conversion with 9 decisions}

test value-outside {a time outside the waveform fails} -body {
  ::sar9::value_at {0 1} {0 1} 2
} -returnCodes error -match glob -result {*outside*}

cleanupTests
