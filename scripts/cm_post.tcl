source [file join [file dirname [file normalize [info script]]] sar9_measure.tcl]

set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
set conversions 4                  ;# one after reset, then +0.97, 0 and -0.97 of full scale
set gap 6e-9                       ;# decisions are 4.17 ns apart, conversions further

if {[catch {
  set table [::sar9::read_table [file join $folder cm_tops.txt]]
  set level [expr {[tcl::mathfunc::max {*}[dict get $table clkc]] / 2.0}]
  lassign [::sar9::cm_move $table $level $gap 9] worst counted
  if {$counted != $conversions} {
    error "$counted whole conversions found, not $conversions"
  }
  puts [format "vcm_move_mv = %.3f" [expr {$worst * 1e3}]]
} message]} {
  puts stderr "cm_post: $message"
  exit 1
}
