source [file join [file dirname [file normalize [info script]]] sar9_measure.tcl]
source [file join [file dirname [file normalize [info script]]] model_measure.tcl]

set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set kept 64                        ;# after the one that follows reset
set cycles 31

if {[catch {
  set events [::sar9::read_events [file join $folder spectrum_events.txt]]
  set codes [::sar9::codes_at_done $events $::sar9::code_nodes done $::sar9::code_setup]
  if {[llength $codes] < $kept + 1} {
    error "DONE rose [llength $codes] times, fewer than [expr {$kept + 1}]"
  }
  set values [lmap entry [lrange $codes 1 $kept] { lindex $entry 1 }]
  set fit [model_measure::sine_fit $values $cycles]
  puts [format "sndr_db = %.3f" [dict get $fit sndr_db]]
  puts [format "amplitude_codes = %.3f" [dict get $fit amplitude]]
  puts [format "offset_codes = %.3f" [dict get $fit offset]]
  set channel [open [file join $folder spectrum_codes.txt] w]
  puts $channel [join $values \n]
  close $channel
} message]} {
  puts stderr "spectrum_post: $message"
  exit 1
}
