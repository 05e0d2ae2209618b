#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "refmux: $message"
    exit 1
}

# READ WRDATA
# Each row holds (time, value) pairs, one pair per vector.
proc read_columns {path count} {
    if {![file readable $path]} {fail "missing $path"}
    set file [open $path r]
    set text [read $file]
    close $file
    set columns [lrepeat [expr {$count + 1}] {}]
    set rows 0
    foreach row [split $text \n] {
        if {[string trim $row] eq ""} continue
        if {[llength $row] != 2 * $count} {fail "$path: expected [expr {2 * $count}] columns, got [llength $row]"}
        foreach value $row {
            if {![string is double -strict $value]} {fail "$path: not a number: $value"}
        }
        lset columns 0 end+1 [lindex $row 0]
        for {set k 0} {$k < $count} {incr k} {
            lset columns [expr {$k + 1}] end+1 [lindex $row [expr {2 * $k + 1}]]
        }
        incr rows
    }
    if {$rows < 10} {fail "$path: only $rows rows"}
    return $columns
}

# First time after start at which a signal crosses level in the given direction
proc crossing {time signal level direction start} {
    set n [llength $time]
    for {set k 1} {$k < $n} {incr k} {
        set t1 [lindex $time $k]
        if {$t1 < $start} continue
        set v0 [expr {[lindex $signal [expr {$k - 1}]] - $level}]
        set v1 [expr {[lindex $signal $k] - $level}]
        if {($direction eq "rise" && $v0 < 0 && $v1 >= 0) || ($direction eq "fall" && $v0 > 0 && $v1 <= 0)} {
            set t0 [lindex $time [expr {$k - 1}]]
            return [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1)}]
        }
    }
    return {}
}

proc value_at {time signal at} {
    set n [llength $time]
    for {set k 1} {$k < $n} {incr k} {
        set t1 [lindex $time $k]
        if {$t1 >= $at} {
            set t0 [lindex $time [expr {$k - 1}]]
            set v0 [lindex $signal [expr {$k - 1}]]
            set v1 [lindex $signal $k]
            if {$t1 == $t0} {return $v1}
            return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
        }
    }
    fail "time $at is past the end of the run"
}

# Last time in [from, to] at which signal is more than band away from target,
# interpolated into the band; fails if it is still outside near the end
proc settled_at {time signal target band from to} {
    set last $from
    set previous {}
    foreach t $time v $signal {
        if {$t < $from || $t > $to} continue
        set error [expr {abs($v - $target)}]
        if {$previous ne "" && [lindex $previous 1] > $band && $error <= $band} {
            lassign $previous t0 e0
            set last [expr {$t0 + ($t - $t0) * ($e0 - $band) / ($e0 - $error)}]
        }
        if {$error > $band} {set last $t}
        set previous [list $t $error]
    }
    if {$last >= $to - 1e-9} {fail "VREFD is still more than [expr {$band * 1e3}] mV from [format %.4f $target] V at [format %.2f [expr {$to * 1e9}]] ns"}
    return $last
}

if {![info exists env(SIGNOFF_DIR)]} {fail "SIGNOFF_DIR is not set"}
set dir $env(SIGNOFF_DIR)

lassign [read_columns [file join $dir change.txt] 6] time sell vrefd gh gl vref vrefl
set high [lindex $sell end-1]
foreach v $sell {if {$v > $high} {set high $v}}
if {$high < 1.0} {fail "SELL never reaches a logic high ($high V)"}
set half [expr {$high / 2}]

set to_low [crossing $time $sell $half rise 0]
if {$to_low eq ""} {fail "SELL never rises"}
set to_high [crossing $time $sell $half fall $to_low]
if {$to_high eq ""} {fail "SELL never falls"}
set end [lindex $time end]

# SELL changes as SAMPLE rises, so the rail has the 12.5 ns of sampling before the conversion.
set sampling 12.5e-9

# TO VREFL
# A quarter of the +3 dB step's LSB (1.27 Vpp over 512)
set target [value_at $time $vrefl $to_low]
set band [expr {1.8 / sqrt(2) / 512 / 4}]
set settled [settled_at $time $vrefd $target $band $to_low $to_high]
puts [format "to_vrefl_ns = %.3f" [expr {($settled - $to_low) * 1e9}]]
set error [expr {abs([value_at $time $vrefd [expr {$to_low + $sampling}]] - $target) / (4 * $band)}]
puts [format "sample_error_vrefl_lsb = %.4f" $error]
set worst $error

# Break before make: the time from the VREF switch's gate falling to 0.2 V over its source
# to the VREFL switch's gate rising to 0.2 V over its own
set off [crossing $time $gh [expr {[value_at $time $vref $to_low] + 0.2}] fall $to_low]
set on [crossing $time $gl [expr {$target + 0.2}] rise $to_low]
if {$off eq "" || $on eq ""} {fail "a switch gate did not move after SELL rose"}
puts [format "gap_to_vrefl_ns = %.3f" [expr {($on - $off) * 1e9}]]

# TO VREF
# A quarter of the 0 dB step's LSB (1.8 Vpp over 512)
set target [value_at $time $vref $to_high]
set band [expr {1.8 / 512 / 4}]
set settled [settled_at $time $vrefd $target $band $to_high $end]
puts [format "to_vref_ns = %.3f" [expr {($settled - $to_high) * 1e9}]]
set error [expr {abs([value_at $time $vrefd [expr {$to_high + $sampling}]] - $target) / (4 * $band)}]
puts [format "sample_error_vref_lsb = %.4f" $error]
puts [format "sample_error_lsb = %.4f" [expr {max($worst, $error)}]]

set off [crossing $time $gl [expr {[value_at $time $vrefl $to_high] + 0.2}] fall $to_high]
set on [crossing $time $gh [expr {[value_at $time $vrefl $to_high] + 0.2}] rise $to_high]
if {$off eq "" || $on eq ""} {fail "a switch gate did not move after SELL fell"}
puts [format "gap_to_vref_ns = %.3f" [expr {($on - $off) * 1e9}]]
