#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "refmux: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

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
