source [file join [file dirname [file normalize [info script]]] sar9_measure.tcl]

set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set conversions 9                  ;# one discarded after reset, then eight
set decisions 9
set gap 6e-9                       ;# decisions are 4.17 ns apart, conversions further
set settle_window 0.3e-9
set latch_lag 50e-12               ;# d_cosim shows a latch 10 ps after its clock

# Latches of decisions 1 to 9: the a half of each pair, the monotonic lines
# and decision 9's own pair
set latches {
  {dp14_q dn14_q} {dp12_q dn12_q} {dp10_q dn10_q} {dp8_q dn8_q} {dp6_q dn6_q}
  {dp4_q dn4_q} {dp2_q dn2_q} {dp1_q dn1_q} {high9_q low9_q}
}

if {[catch {
  set events [::sar9::read_events [file join $folder dc8_events.txt]]
  set table [::sar9::read_table [file join $folder dc8_inputs.txt]]
  set codes [::sar9::codes_at_done $events $::sar9::code_nodes done $::sar9::code_setup]
  if {[llength $codes] != $conversions} {
    error "DONE rose [llength $codes] times, not $conversions"
  }
  set times [dict get $table time]
  set points {}
  foreach entry [::sar9::sampling_instants $events sample $codes] {
    lassign $entry instant code
    set difference [expr {[::sar9::value_at $times [dict get $table inp] $instant] \
                        - [::sar9::value_at $times [dict get $table inn] $instant]}]
    lappend points [list [expr {256 + $difference / $::sar9::lsb}] $code]
  }

  # DECISION TIMING
  set latch_events [::sar9::read_events [file join $folder dc8_latches.txt]]
  lassign [::sar9::undecided $latch_events clk_latch clkc_q $latches $latch_lag $gap] undecided kept
  if {$kept != $conversions - 1} {
    error "$kept conversions follow the first, not [expr {$conversions - 1}]"
  }
  set tops [::sar9::read_table [file join $folder dc8_tops.txt]]
  ::sar9::require_columns $tops supply
  set level [expr {[lindex [dict get $tops supply] 0] / 2.0}]
  # The window closes where CLKC leaves ground, at a tenth of the supply. The
  # comparator's own kickback on the rest of the edge comes after it has
  # begun to decide and is no settling of the DAC.
  set settled [::sar9::settled $tops [expr {$level / 5.0}] $settle_window 2 $decisions $gap $decisions]
  set lead [::sar9::sample_lead $tops $level]

  # FIGURES
  lassign [lindex $points 0] first_input first_code
  set points [lsort -real -index 0 [lrange $points 1 end]]
  set index 0
  foreach point $points {
    incr index
    puts [format "input_%d = %.3f" $index [lindex $point 0]]
    puts [format "code_%d = %d" $index [lindex $point 1]]
  }
  puts [format "endpoint_error_lsb = %.3f" [::sar9::endpoint_error $points]]
  puts [format "min_step_codes = %d" [::sar9::min_step $points]]
  puts [format "first_input = %.3f" $first_input]
  puts [format "first_code = %d" $first_code]
  puts "undecided = $undecided"
  puts [format "settled_lsb = %.3f" [expr {$settled / $::sar9::lsb}]]
  puts [format "sample_lead_ns = %.3f" [expr {$lead * 1e9}]]
} message]} {
  puts stderr "dc8_post: $message"
  exit 1
}
