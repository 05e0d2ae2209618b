source [file join [file dirname [file normalize [info script]]] sar9_measure.tcl]

set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]

# Full scale of each step, V differential peak, and the deck's conversions
# after the first as {step fraction of that full scale}
set full_scale {0.9 0.636 0.45 0.318}
set sequence {
  {0 0.97} {3 -0.97} {3 -0.97} {3 0.97} {0 0.97} {0 -0.97}
  {1 -0.97} {1 0.97} {2 0.97} {2 -0.97}
}

if {[catch {
  set events [::sar9::read_events [file join $folder gains_events.txt]]
  set table [::sar9::read_table [file join $folder gains_inputs.txt]]
  ::sar9::require_columns $table {time inp inn gain1 gain0}
  set codes [::sar9::codes_at_done $events $::sar9::code_nodes done $::sar9::code_setup]
  set labels [::sar9::codes_at_done $events {gainq1 gainq0} done $::sar9::code_setup]
  if {[llength $codes] != [llength $sequence] + 1} {
    error "DONE rose [llength $codes] times, not [expr {[llength $sequence] + 1}]"
  }

  # STEP AND INPUT OF EACH CONVERSION
  # The step is read from GAIN at the sampling instant, and GAINQ must carry
  # it. GAIN swings from 0 to the supply, 1.7 V at the least.
  set times [dict get $table time]
  set conversions {}
  set index 0
  foreach entry [::sar9::sampling_instants $events sample $codes] label $labels {
    lassign $entry instant code
    set step 0
    foreach column {gain1 gain0} {
      set step [expr {2 * $step + ([::sar9::value_at $times [dict get $table $column] $instant] > 0.8)}]
    }
    if {[lindex $label 1] != $step} {
      error "conversion $index was converted at step $step and GAINQ reads [lindex $label 1]"
    }
    set difference [expr {[::sar9::value_at $times [dict get $table inp] $instant] \
                        - [::sar9::value_at $times [dict get $table inn] $instant]}]
    lappend conversions [list $step [expr {$difference / [lindex $full_scale $step]}] $code]
    incr index
  }
  set converted $conversions
  set conversions [lrange $conversions 1 end]
  foreach conversion $conversions expected $sequence {
    lassign $conversion step fraction
    if {$step != [lindex $expected 0] || abs($fraction - [lindex $expected 1]) > 1e-3} {
      error [format "a conversion at step %d and %.4f of its full scale, where the deck gives step %d at %.4f" \
        $step $fraction {*}$expected]
    }
  }

  # GAIN OF EACH STEP
  # From the settled conversions at +0.97 and -0.97 of each step's full scale
  set ends [dict create]
  foreach conversion $conversions {
    lassign $conversion step fraction code
    set side [expr {$fraction > 0 ? "high" : "low"}]
    if {![dict exists $ends $step,$side]} {
      dict set ends $step,$side $code
    }
  }
  set spans {}
  for {set step 0} {$step < 4} {incr step} {
    foreach side {high low} {
      if {![dict exists $ends $step,$side]} {
        error "step $step has no conversion at its $side end"
      }
    }
    lappend spans [expr {[dict get $ends $step,high] - [dict get $ends $step,low]}]
  }

  # FIGURES
  for {set step 0} {$step < 4} {incr step} {
    puts "code_high_g$step = [dict get $ends $step,high]"
    puts "code_low_g$step = [dict get $ends $step,low]"
  }
  for {set step 1} {$step < 4} {incr step} {
    set gain [::sar9::gain_db [lindex $spans 0] [lindex $full_scale 0] [lindex $spans $step] [lindex $full_scale $step]]
    puts [format "gain_db_%d = %.3f" $step $gain]
  }
  puts "first_after_change_lsb = [::sar9::first_after_change $converted]"
} message]} {
  puts stderr "gains_post: $message"
  exit 1
}
