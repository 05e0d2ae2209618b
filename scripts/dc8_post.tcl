source [file join [file dirname [file normalize [info script]]] sar9_measure.tcl]

set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set conversions 9                  ;# one discarded after reset, then eight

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
} message]} {
  puts stderr "dc8_post: $message"
  exit 1
}
