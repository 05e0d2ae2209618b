source [file join [file dirname [file normalize [info script]]] sar9_measure.tcl]

set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set expected {320 511}             ;# 1 0 then the unresolved bit as 1 and zeros; then all ones

if {[catch {
  set events [::sar9::read_events [file join $folder ctrl_events.txt]]
  set codes [::sar9::codes_at_done $events $::sar9::code_nodes done $::sar9::code_setup]
  set codes [lmap entry $codes { lindex $entry 1 }]
  if {[llength $codes] != [llength $expected]} {
    error "DONE rose [llength $codes] times, not [llength $expected]"
  }
  set error 0
  foreach code $codes want $expected {
    set error [expr {max($error, abs($code - $want))}]
  }
  puts "unresolved_code = [lindex $codes 0]"
  puts "code_error_codes = $error"
} message]} {
  puts stderr "ctrl_post: $message"
  exit 1
}
