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
  list $status [figure $output code_6] [figure $output endpoint_error_lsb] [figure $output min_step_codes] \
    [figure $output first_code] [figure $output undecided] [figure $output settled_lsb] [figure $output sample_lead_ns]
} -result {0 381 1.901 56 300 0 2.500 2.433}

test dc8-post-descending {the eight inputs in the other order give the same figures} -body {
  lassign [post dc8_post.tcl [file join $cases dc8_descending]] status output
  list $status [figure $output code_1] [figure $output code_8] [figure $output endpoint_error_lsb] [figure $output min_step_codes]
} -result {0 7 504 1.901 56}

test dc8-post-late-decision {a decision set after its window closes counts, in kept conversions only} -body {
  lassign [post dc8_post.tcl [file join $cases dc8_late_decision]] status output
  list $status [figure $output undecided] [figure $output settled_lsb] [figure $output sample_lead_ns]
} -result {0 1 2.500 1.633}

test dc8-post-code-with-done {the post fails where CODE switches with DONE} -body {
  lindex [post dc8_post.tcl [file join $cases dc8_code_with_done]] 0
} -result 1

test dc8-post-missing {the post fails on an empty folder} -body {
  lindex [post dc8_post.tcl [file join $cases no_such_folder]] 0
} -result 1

# A copy of the ascending case with one record removed or spoilt
proc spoilt_case {name action} {
  global cases
  set folder [makeDirectory spoilt_$name]
  foreach path [glob [file join $cases dc8_ascending *]] {
    file copy -force $path $folder
  }
  set path [file join $folder $name]
  if {$action eq "delete"} {
    file delete $path
  } else {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [string map $action $text]
    close $handle
  }
  return $folder
}

test dc8-post-no-latches {the post fails without the latch listing} -body {
  post dc8_post.tcl [spoilt_case dc8_latches.txt delete]
} -match glob -result {1 {*dc8_latches.txt*}}

test dc8-post-no-tops {the post fails without the tops table} -body {
  post dc8_post.tcl [spoilt_case dc8_tops.txt delete]
} -match glob -result {1 {*dc8_tops.txt*}}

test dc8-post-garbled-tops {the post fails on a garbled tops line} -body {
  post dc8_post.tcl [spoilt_case dc8_tops.txt {"\n2.0" "\nx2.0"}]
} -match glob -result {1 {*'x2.0*' is no number*}}

test dc8-post-garbled-latches {the post fails on a garbled latch state} -body {
  post dc8_post.tcl [spoilt_case dc8_latches.txt {"    1s\n" "    2q\n"}]
} -match glob -result {1 {*'2q' is no digital state*}}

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

# DECISION TIMING

# Latch listing of conversions 40 ns apart, two decisions each. The clock
# falls every 4 ns and rises 2 ns later; decision j of conversion c is
# evaluated from 40c + 10 + 4j ns. Each decision is h or l (that latch sets
# 1 ns into the window), late (the high latch sets 0.2 ns after the window
# closes), or - (neither). Extra decisions give a conversion more pulses.
proc latch_events {conversions} {
  set changes [dict create clk {{0 0}} trigger {{0 0}} h1 {{0 0}} l1 {{0 0}} h2 {{0 0}} l2 {{0 0}}]
  for {set fall 4e-9} {$fall < 40e-9 * [llength $conversions] + 4e-9} {set fall [expr {$fall + 4e-9}]} {
    dict lappend changes clk [list $fall 0] [list [expr {$fall + 2e-9}] 1]
  }
  set index 0
  foreach conversion $conversions {
    set base [expr {40e-9 * $index}]
    set settings {}
    set position 0
    foreach decision $conversion {
      set rise [expr {$base + 10e-9 + 4e-9 * $position}]
      set close [expr {$rise + 2e-9}]
      dict lappend changes trigger [list [expr {$rise + 10e-12}] 1] [list [expr {$close + 10e-12}] 0]
      set number [expr {$position + 1}]
      switch -- $decision {
        h    { lappend settings h$number [expr {$rise + 1e-9}] }
        l    { lappend settings l$number [expr {$rise + 1e-9}] }
        late { lappend settings h$number [expr {$close + 0.2e-9}] }
      }
      incr position
    }
    foreach {name time} $settings {
      if {[dict exists $changes $name]} {
        dict lappend changes $name [list $time 1] [list [expr {$base + 38e-9}] 0]
      }
    }
    incr index
  }
  # Each node's changes in time order
  dict map {name list} $changes { lsort -real -index 0 $list }
}

test undecided-known {decisions that set neither latch in time, after the first conversion} -body {
  ::sar9::undecided [latch_events {{- -} {h l} {late -} {l h}}] clk trigger {{h1 l1} {h2 l2}} 50e-12 6e-9
} -result {2 3}

test undecided-all-set {a decision is set by either latch} -body {
  ::sar9::undecided [latch_events {{h h} {h l} {l h}}] clk trigger {{h1 l1} {h2 l2}} 50e-12 6e-9
} -result {0 2}

test undecided-extra-pulse {a conversion with a pulse too many fails} -body {
  ::sar9::undecided [latch_events {{h h} {h l x}}] clk trigger {{h1 l1} {h2 l2}} 50e-12 6e-9
} -returnCodes error -match glob -result {a conversion from * has 3 decisions, not 2}

test undecided-missing-node {a missing latch node fails} -body {
  ::sar9::undecided [dict remove [latch_events {{h h} {h l}}] l2] clk trigger {{h1 l1} {h2 l2}} 50e-12 6e-9
} -returnCodes error -result {node l2 is missing from the events}

test undecided-unknown {an unknown latch state fails} -body {
  set events [latch_events {{h h} {h l}}]
  dict set events l2 {{0 0} {1e-9 X}}
  ::sar9::undecided $events clk trigger {{h1 l1} {h2 l2}} 50e-12 6e-9
} -returnCodes error -match glob -result {l2 is 'X'*}

# Tops around CLKC pulses 4 ns apart, two decisions a conversion, conversions
# 40 ns apart. moves lists {conversion decision size start end} for a ramp of
# topp - topn by size volts from start to end seconds before that rise. The
# common mode steps by 0.1 V at every rise and must not count.
proc tops_table {conversions moves} {
  set corners [dict create clkc {} difference {} mean {}]
  for {set index 0} {$index < $conversions} {incr index} {
    foreach position {0 1} {
      set rise [expr {40e-9 * $index + 10e-9 + 4e-9 * $position}]
      dict lappend corners clkc [list [expr {$rise - 0.05e-9}] 0.0] [list [expr {$rise + 0.05e-9}] 1.8] \
        [list [expr {$rise + 1.95e-9}] 1.8] [list [expr {$rise + 2.05e-9}] 0.0]
      dict lappend corners mean [list [expr {$rise - 0.2e-9}] 0.0] [list [expr {$rise - 0.1e-9}] 0.1] \
        [list [expr {$rise + 1e-9}] 0.0]
      set level 0.0
      foreach move $moves {
        lassign $move conversion decision size start end
        if {$conversion == $index && $decision == $position + 1} {
          dict lappend corners difference [list [expr {$rise - $start}] 0.0] [list [expr {$rise - $end}] $size] \
            [list [expr {$rise + 0.5e-9}] $size] [list [expr {$rise + 1e-9}] 0.0]
        }
      }
    }
  }
  set times [lsort -real -unique [concat {0.0} [lmap corner [concat {*}[dict values $corners]] { lindex $corner 0 }] \
    [list [expr {40e-9 * $conversions}]]]]
  set table [dict create time $times topp {} topn {} clkc {} sample_buf {}]
  foreach time $times {
    set values [dict create]
    foreach name {clkc difference mean} {
      set list [dict get $corners $name]
      dict set values $name [expr {[llength $list] ? [interpolate $list $time] : 0.0}]
    }
    dict lappend table clkc [dict get $values clkc]
    dict lappend table topp [expr {0.9 + [dict get $values mean] + [dict get $values difference] / 2}]
    dict lappend table topn [expr {0.9 + [dict get $values mean] - [dict get $values difference] / 2}]
    dict lappend table sample_buf 0.0
  }
  return $table
}

proc interpolate {corners time} {
  set corners [lsort -real -index 0 $corners]
  lassign [lindex $corners 0] t0 v0
  if {$time <= $t0} { return $v0 }
  foreach corner [lrange $corners 1 end] {
    lassign $corner t1 v1
    if {$time <= $t1} {
      return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }
    lassign $corner t0 v0
  }
  return $v0
}

test settled-known {half of a ramp over 0.6 ns falls in the last 0.3 ns} -body {
  format %.4f [::sar9::settled [tops_table 3 {{1 2 0.004 0.6e-9 0}}] 0.9 0.3e-9 2 2 6e-9 2]
} -result 0.0020

test settled-both-orders {the worst conversion first or last} -body {
  list [format %.4f [::sar9::settled [tops_table 3 {{1 2 0.006 0.3e-9 0} {2 2 0.002 0.3e-9 0}}] 0.9 0.3e-9 2 2 6e-9 2]] \
       [format %.4f [::sar9::settled [tops_table 3 {{1 2 0.002 0.3e-9 0} {2 2 -0.006 0.3e-9 0}}] 0.9 0.3e-9 2 2 6e-9 2]]
} -result {0.0060 0.0060}

test settled-left-out {the first conversion, decision 1 and a move before the window do not count} -body {
  format %.4f [::sar9::settled [tops_table 3 {{0 2 0.05 0.3e-9 0} {1 1 0.05 0.3e-9 0} {2 2 0.05 0.6e-9 0.35e-9}}] \
    0.9 0.3e-9 2 2 6e-9 2]
} -result 0.0000

test settled-missing {a missing tops column fails} -body {
  ::sar9::settled [dict remove [tops_table 3 {}] topn] 0.9 0.3e-9 2 2 6e-9 2
} -returnCodes error -result {column topn is missing}

# SAMPLE pulses from 1 ns to the given falls, 40 ns apart, and a CLKC pulse
# at 10 ns into each conversion
proc lead_table {falls} {
  set sample {{0.0 0.0}}
  set clkc {{0.0 0.0}}
  set index 0
  foreach fall $falls {
    set base [expr {40e-9 * $index}]
    foreach {offset level} [list 0.95e-9 0.0 1.05e-9 1.8 [expr {$fall - 0.05e-9}] 1.8 [expr {$fall + 0.05e-9}] 0.0] {
      lappend sample [list [expr {$base + $offset}] $level]
    }
    foreach {offset level} {9.95e-9 0.0 10.05e-9 1.8 12e-9 1.8 12.1e-9 0.0} {
      lappend clkc [list [expr {$base + $offset}] $level]
    }
    incr index
  }
  set times [lsort -real -unique [lmap corner [concat $sample $clkc] { lindex $corner 0 }]]
  dict create time $times sample_buf [lmap time $times { interpolate $sample $time }] \
    clkc [lmap time $times { interpolate $clkc $time }]
}

test lead-known {least time from SAMPLE falling to the next CLKC rise, either order} -body {
  list [format %.3f [expr {[::sar9::sample_lead [lead_table {8e-9 9.2e-9 7e-9}] 0.9] * 1e9}]] \
       [format %.3f [expr {[::sar9::sample_lead [lead_table {7e-9 8e-9 9.2e-9}] 0.9] * 1e9}]]
} -result {0.800 0.800}

test lead-overlap {CLKC rising while SAMPLE is high gives a negative lead} -body {
  format %.3f [expr {[::sar9::sample_lead [lead_table {8e-9 11e-9}] 0.9] * 1e9}]
} -result -1.000

test lead-missing {a missing sample column fails} -body {
  ::sar9::sample_lead [dict remove [lead_table {8e-9}] sample_buf] 0.9
} -returnCodes error -result {column sample_buf is missing}

test value-outside {a time outside the waveform fails} -body {
  ::sar9::value_at {0 1} {0 1} 2
} -returnCodes error -match glob -result {*outside*}

cleanupTests
