package require Tcl 8.6
package provide sar9measure 1.0

namespace eval ::sar9 {
  variable lsb [expr {1.8 / 512}]   ;# volts, differential
  variable code_nodes {code8 code7 code6 code5 code4 code3 code2 code1 code0}
  variable code_setup 1e-9          ;# CODE must hold this long before DONE rises
}

# READERS

# An ngspice eprint listing of digital nodes. Returns a dict from node name to
# its list of {time state} changes, the first entry being the state at time 0.
proc ::sar9::read_events {path} {
  set handle [open $path]
  set lines [split [read $handle] \n]
  close $handle

  set start [lsearch -exact $lines "Time or Step"]
  if {$start < 0} {
    error "$path: no 'Time or Step' heading, so it is no eprint listing"
  }
  set names {}
  set row [expr {$start + 1}]
  while {$row < [llength $lines] && [string trim [lindex $lines $row]] ne ""} {
    lappend names [string tolower [string trim [lindex $lines $row]]]
    incr row
  }
  if {[llength $names] == 0} {
    error "$path: no node names under the heading"
  }

  set result [dict create]
  set previous {}
  set count 0
  foreach line [lrange $lines $row end] {
    if {[string match {\*\*\*\**} $line]} break
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0} continue
    if {[llength $fields] != [llength $names] + 1 || ![string is double -strict [lindex $fields 0]]} {
      error "$path: unreadable line '$line'"
    }
    set time [lindex $fields 0]
    foreach name $names state [lrange $fields 1 end] {
      if {![regexp {^[01UuXxZz][sruzi]?$} $state]} {
        error "$path: '$state' is no digital state, in line '$line'"
      }
      set level [string index $state 0]
      if {![dict exists $previous $name] || [dict get $previous $name] ne $level} {
        dict lappend result $name [list $time $level]
        dict set previous $name $level
      }
    }
    incr count
  }
  if {$count == 0} {
    error "$path: no events"
  }
  return $result
}

# An ngspice wrdata table written with wr_vecnames and wr_singlescale.
# Returns a dict from column name to its list of values; time comes first.
# Comment lines starting with * may come before the names.
proc ::sar9::read_table {path} {
  set handle [open $path]
  set lines [split [string trim [read $handle]] \n]
  close $handle
  while {[string match {\**} [lindex $lines 0]]} {
    set lines [lrange $lines 1 end]
  }

  set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
  if {[llength $names] < 2} {
    error "$path: no column names in the first line"
  }
  set columns [dict create]
  foreach name $names { dict set columns $name {} }
  foreach line [lrange $lines 1 end] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != [llength $names]} {
      error "$path: unreadable line '$line'"
    }
    foreach name $names value $fields {
      if {![string is double -strict $value]} {
        error "$path: '$value' is no number, in line '$line'"
      }
      dict lappend columns $name $value
    }
  }
  if {[llength [dict get $columns [lindex $names 0]]] < 2} {
    error "$path: fewer than two rows"
  }
  return $columns
}

proc ::sar9::require_columns {table names} {
  foreach name $names {
    if {![dict exists $table $name]} {
      error "column $name is missing"
    }
  }
}

# WAVEFORMS

# The last {time level} of a node at or before time; the first entry is its level at time 0
proc ::sar9::change_at {changes time} {
  set found [lindex $changes 0]
  foreach change [lrange $changes 1 end] {
    if {[lindex $change 0] > $time} break
    set found $change
  }
  return $found
}

proc ::sar9::edges {changes level} {
  set times {}
  foreach change [lrange $changes 1 end] {
    if {[lindex $change 1] eq $level} {
      lappend times [lindex $change 0]
    }
  }
  return $times
}

# Times where the waveform crosses level going up, linearly interpolated
proc ::sar9::rising_crossings {times values level} {
  set found {}
  set last_time [lindex $times 0]
  set last_value [lindex $values 0]
  foreach time [lrange $times 1 end] value [lrange $values 1 end] {
    if {$last_value < $level && $value >= $level} {
      lappend found [expr {$last_time + ($level - $last_value) * ($time - $last_time) / ($value - $last_value)}]
    }
    set last_time $time
    set last_value $value
  }
  return $found
}

proc ::sar9::falling_crossings {times values level} {
  set found {}
  set last_time [lindex $times 0]
  set last_value [lindex $values 0]
  foreach time [lrange $times 1 end] value [lrange $values 1 end] {
    if {$last_value > $level && $value <= $level} {
      lappend found [expr {$last_time + ($level - $last_value) * ($time - $last_time) / ($value - $last_value)}]
    }
    set last_time $time
    set last_value $value
  }
  return $found
}

# Index of the first sample at or after time
proc ::sar9::index_from {times time} {
  set low 0
  set high [llength $times]
  while {$low < $high} {
    set middle [expr {($low + $high) / 2}]
    if {[lindex $times $middle] < $time} { set low [expr {$middle + 1}] } else { set high $middle }
  }
  return $low
}

# Runs of times spaced less than gap apart
proc ::sar9::runs {times gap} {
  set groups {}
  set group {}
  set last {}
  foreach time $times {
    if {$last ne "" && $time - $last > $gap} {
      lappend groups $group
      set group {}
    }
    lappend group $time
    set last $time
  }
  if {[llength $group]} { lappend groups $group }
  return $groups
}

proc ::sar9::value_at {times values time} {
  set count [llength $times]
  if {$time < [lindex $times 0] || $time > [lindex $times end]} {
    error "time $time lies outside the waveform"
  }
  set low 0
  set high [expr {$count - 1}]
  while {$high - $low > 1} {
    set middle [expr {($low + $high) / 2}]
    if {[lindex $times $middle] <= $time} { set low $middle } else { set high $middle }
  }
  set t0 [lindex $times $low]
  set t1 [lindex $times $high]
  set v0 [lindex $values $low]
  set v1 [lindex $values $high]
  if {$t1 == $t0} { return $v1 }
  return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# CODES

# The code read at each rise of DONE. bits lists the CODE nodes, most
# significant first. Every bit must be known and must have held for setup
# seconds before the rise, because a receiver strobes CODE on that edge.
proc ::sar9::codes_at_done {events bits done setup} {
  foreach name [list {*}$bits $done] {
    if {![dict exists $events $name]} {
      error "node $name is missing from the events"
    }
  }
  set codes {}
  foreach rise [edges [dict get $events $done] 1] {
    set code 0
    foreach name $bits {
      set changes [dict get $events $name]
      lassign [change_at $changes $rise] last level
      if {$level ni {0 1}} {
        error "$name is '$level' at the rise of $done at $rise s"
      }
      if {$last != [lindex $changes 0 0] && $rise - $last < $setup} {
        error [format "%s changed %.3g ns before %s rose at %.4g ns, inside the %.3g ns setup" \
          $name [expr {($rise - $last) * 1e9}] $done [expr {$rise * 1e9}] [expr {$setup * 1e9}]]
      }
      set code [expr {2 * $code + $level}]
    }
    lappend codes [list $rise $code]
  }
  if {[llength $codes] == 0} {
    error "$done never rose"
  }
  return $codes
}

# Pairs each code with the last sampling instant (a fall of sample) before
# its DONE, so the code can be matched with the input held at that instant.
proc ::sar9::sampling_instants {events sample codes} {
  if {![dict exists $events $sample]} {
    error "node $sample is missing from the events"
  }
  set falls [edges [dict get $events $sample] 0]
  set paired {}
  foreach entry $codes {
    lassign $entry rise code
    set instant {}
    foreach fall $falls {
      if {$fall < $rise} { set instant $fall }
    }
    if {$instant eq ""} {
      error "no sampling instant before the DONE at $rise s"
    }
    lappend paired [list $instant $code]
  }
  return $paired
}

# LINEARITY

# Largest distance, in codes, of the points from the line through the first
# and last points, taken in ascending order of input
proc ::sar9::endpoint_error {points} {
  if {[llength $points] < 3} {
    error "an endpoint line needs at least three points"
  }
  set points [lsort -real -index 0 $points]
  lassign [lindex $points 0] x0 y0
  lassign [lindex $points end] x1 y1
  if {$x1 == $x0} {
    error "the end inputs are equal"
  }
  set slope [expr {double($y1 - $y0) / ($x1 - $x0)}]
  set worst 0.0
  foreach point $points {
    lassign $point x y
    set distance [expr {abs($y - ($y0 + $slope * ($x - $x0)))}]
    if {$distance > $worst} { set worst $distance }
  }
  return $worst
}

# Least increase between codes of successive inputs
proc ::sar9::min_step {points} {
  if {[llength $points] < 2} {
    error "a step needs at least two points"
  }
  set points [lsort -real -index 0 $points]
  set least {}
  set last [lindex $points 0 1]
  foreach point [lrange $points 1 end] {
    set step [expr {[lindex $point 1] - $last}]
    if {$least eq "" || $step < $least} { set least $step }
    set last [lindex $point 1]
  }
  return $least
}

# COMMON MODE

# Largest spread of (topp + topn) / 2 sampled at the rises of clkc within one
# conversion. A conversion is a run of decisions spaced less than gap apart,
# and only runs of exactly per_conversion decisions count.
proc ::sar9::cm_move {table level gap per_conversion} {
  require_columns $table {time topp topn clkc}
  set times [dict get $table time]
  set groups [runs [rising_crossings $times [dict get $table clkc] $level] $gap]

  set worst {}
  set counted 0
  foreach group $groups {
    if {[llength $group] != $per_conversion} continue
    set levels {}
    foreach rise $group {
      set p [value_at $times [dict get $table topp] $rise]
      set n [value_at $times [dict get $table topn] $rise]
      lappend levels [expr {($p + $n) / 2.0}]
    }
    set spread [expr {[tcl::mathfunc::max {*}$levels] - [tcl::mathfunc::min {*}$levels]}]
    if {$worst eq "" || $spread > $worst} { set worst $spread }
    incr counted
  }
  if {$counted == 0} {
    error "no conversion with $per_conversion decisions"
  }
  return [list $worst $counted]
}

# DECISION TIMING

# CLKC rises grouped into conversions, each of which must hold exactly
# per_conversion decisions
proc ::sar9::conversions {rises gap per_conversion} {
  set groups [runs $rises $gap]
  if {[llength $groups] == 0} {
    error "no CLKC rise"
  }
  foreach group $groups {
    if {[llength $group] != $per_conversion} {
      error [format "a conversion from %.4g ns has %d decisions, not %d" \
        [expr {[lindex $group 0] * 1e9}] [llength $group] $per_conversion]
    }
  }
  return $groups
}

# Decisions of the conversions after the first that set neither latch.
# Decision k's window is the high phase of clock that holds the k-th rise of
# trigger in a conversion, and pairs lists each decision's {high low} latch
# nodes. A latch is read lag seconds after its window ends, which covers the
# model's own output delay.
proc ::sar9::undecided {events clock trigger pairs lag gap} {
  foreach name [list $clock $trigger {*}[concat {*}$pairs]] {
    if {![dict exists $events $name]} {
      error "node $name is missing from the events"
    }
  }
  set falls [edges [dict get $events $clock] 0]
  set groups [conversions [edges [dict get $events $trigger] 1] $gap [llength $pairs]]
  if {[llength $groups] < 2} {
    error "no conversion after the first"
  }

  set count 0
  foreach group [lrange $groups 1 end] {
    foreach rise $group pair $pairs {
      set end {}
      foreach fall $falls {
        if {$fall > $rise} { set end $fall; break }
      }
      if {$end eq ""} {
        error "$clock never falls after the decision at $rise s"
      }
      set set 0
      foreach name $pair {
        set level [lindex [change_at [dict get $events $name] [expr {$end + $lag}]] 1]
        if {$level ni {0 1}} {
          error "$name is '$level' as the window closing at $end s ends"
        }
        if {$level} { set set 1 }
      }
      if {!$set} { incr count }
    }
  }
  return [list $count [expr {[llength $groups] - 1}]]
}

# Largest movement (largest minus least) of topp - topn within before seconds
# ahead of the clkc rises of decisions first to last, in the conversions
# after the first
proc ::sar9::settled {table level before first last gap per_conversion} {
  require_columns $table {time topp topn clkc}
  set times [dict get $table time]
  set topp [dict get $table topp]
  set topn [dict get $table topn]
  set groups [conversions [rising_crossings $times [dict get $table clkc] $level] $gap $per_conversion]
  if {[llength $groups] < 2} {
    error "no conversion after the first"
  }

  set worst 0.0
  foreach group [lrange $groups 1 end] {
    foreach rise [lrange $group [expr {$first - 1}] [expr {$last - 1}]] {
      set start [expr {$rise - $before}]
      set values [list \
        [expr {[value_at $times $topp $start] - [value_at $times $topn $start]}] \
        [expr {[value_at $times $topp $rise] - [value_at $times $topn $rise]}]]
      for {set index [index_from $times $start]} {$index < [llength $times] && [lindex $times $index] < $rise} {incr index} {
        lappend values [expr {[lindex $topp $index] - [lindex $topn $index]}]
      }
      set movement [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
      if {$movement > $worst} { set worst $movement }
    }
  }
  return $worst
}

# Least time from a fall of sample_buf to the first clkc rise after that
# pulse began, negative where CLKC rises while the switches are still on. A
# pulse still high at the end of the record is left out.
proc ::sar9::sample_lead {table level} {
  require_columns $table {time clkc sample_buf}
  set times [dict get $table time]
  set starts [rising_crossings $times [dict get $table sample_buf] $level]
  set ends [falling_crossings $times [dict get $table sample_buf] $level]
  set clocks [rising_crossings $times [dict get $table clkc] $level]
  if {[llength $starts] == 0} {
    error "sample_buf never rises"
  }

  set least {}
  foreach start $starts {
    set end {}
    foreach fall $ends {
      if {$fall > $start} { set end $fall; break }
    }
    if {$end eq ""} continue
    set clock {}
    foreach rise $clocks {
      if {$rise > $start} { set clock $rise; break }
    }
    if {$clock eq ""} {
      error "no CLKC rise after the sampling that ends at $end s"
    }
    set lead [expr {$clock - $end}]
    if {$least eq "" || $lead < $least} { set least $lead }
  }
  if {$least eq ""} {
    error "sample_buf never falls after it rises"
  }
  return $least
}

# GAIN STEPS

# Gain of a step against the 0 dB step in dB, from the code spans of inputs
# at the same fractions of each step's full scale
proc ::sar9::gain_db {span0 full_scale0 span full_scale} {
  foreach value [list $span0 $full_scale0 $span $full_scale] {
    if {![string is double -strict $value] || $value <= 0} {
      error "'$value' is no positive span or full scale"
    }
  }
  return [expr {20.0 * log10(($full_scale0 / $full_scale) * (double($span) / $span0))}]
}

# Largest code difference between the first conversion after a change of
# step and a settled conversion of the same step and input. conversions is a
# list of {step fraction code} in the order converted, and a conversion is
# settled when the one before it had the same step.
proc ::sar9::first_after_change {conversions} {
  set worst {}
  for {set index 1} {$index < [llength $conversions]} {incr index} {
    lassign [lindex $conversions $index] step fraction code
    if {$step == [lindex $conversions [expr {$index - 1}] 0]} continue
    for {set other 1} {$other < [llength $conversions]} {incr other} {
      lassign [lindex $conversions $other] twin_step twin_fraction twin_code
      if {$twin_step != $step || abs($twin_fraction - $fraction) > 1e-3} continue
      if {[lindex $conversions [expr {$other - 1}] 0] != $step} continue
      set difference [expr {abs($code - $twin_code)}]
      if {$worst eq "" || $difference > $worst} { set worst $difference }
    }
  }
  if {$worst eq ""} {
    error "no first conversion after a change has a settled twin"
  }
  return $worst
}
