#!/usr/bin/env tclsh

set lines {14 13 12 11 10 9 8 7 6 5 4 3 2 1}

proc fail {message} {
    puts stderr "drv_step: $message"
    exit 1
}

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

proc mean_between {time signal from to} {
    set sum 0.0
    set n 0
    foreach t $time v $signal {
        if {$t >= $from && $t <= $to} {
            set sum [expr {$sum + $v}]
            incr n
        }
    }
    if {$n == 0} {fail "no samples between $from and $to"}
    return [expr {$sum / $n}]
}

# Trapezoidal integral of a signal from a time to the end of the run
proc integral_from {time signal from} {
    set sum 0.0
    set n [llength $time]
    for {set k 1} {$k < $n} {incr k} {
        set t0 [lindex $time [expr {$k - 1}]]
        set t1 [lindex $time $k]
        if {$t0 < $from} continue
        set sum [expr {$sum + 0.5 * ($t1 - $t0) * ([lindex $signal $k] + [lindex $signal [expr {$k - 1}]])}]
    }
    return $sum
}

proc max_of {values} {
    set top [lindex $values 0]
    foreach v $values {if {$v > $top} {set top $v}}
    return $top
}

proc min_of {values} {
    set low [lindex $values 0]
    foreach v $values {if {$v < $low} {set low $v}}
    return $low
}

if {![info exists env(SIGNOFF_DIR)]} {fail "SIGNOFF_DIR is not set"}
set dir $env(SIGNOFF_DIR)

# LARGEST PAIR STEP
# One run for each reference. The rail error is read 1.5 ns after the input edge, the next
# decision at the slow corners in the plan's rail budget, and is given in the step's own LSB.
proc pair_step {path reference full_scale} {
    lassign [read_columns $path 6] time topp topn rail inp14 inn13 inp12
    set lsb [expr {$full_scale / 512}]
    set quarter_lsb [expr {$lsb / 4}]
    set high [max_of $inp14]
    if {$high < 1.0} {fail "$path: driver inputs never reach a logic high ($high V)"}
    set half [expr {$high / 2}]
    set rise [crossing $time $inp14 $half rise 0]
    set fall [crossing $time $inn13 $half fall 0]
    if {$rise eq "" || $fall eq ""} {fail "$path: no input edge on line 14 or 13"}
    set edge [expr {min($rise, $fall)}]
    # The small lines switch ahead of line 12, so the window closes well before line 12 starts to rise.
    set next [crossing $time $inp12 [expr {0.1 * $high}] rise $edge]
    if {$next eq ""} {fail "$path: no later edge closes the settling window"}
    set window_end [expr {$next - 0.5e-9}]

    set diff {}
    foreach p $topp n $topn {lappend diff [expr {$p - $n}]}
    set final [mean_between $time $diff [expr {$window_end - 0.5e-9}] $window_end]
    set start_diff [value_at $time $diff $edge]
    if {abs($final - $start_diff) < 100 * $quarter_lsb} {fail "$path: the tops did not step"}

    # Last crossing into the quarter-LSB band, interpolated between samples
    set last $edge
    set previous {}
    foreach t $time v $diff {
        if {$t < $edge || $t > $window_end} continue
        set error [expr {abs($v - $final)}]
        if {$previous ne "" && [lindex $previous 1] > $quarter_lsb && $error <= $quarter_lsb} {
            lassign $previous t0 e0
            set last [expr {$t0 + ($t - $t0) * ($e0 - $quarter_lsb) / ($e0 - $error)}]
        }
        if {$error > $quarter_lsb} {set last $t}
        set previous [list $t $error]
    }
    if {$last >= $window_end - 0.5e-9} {fail "$path: tops still outside a quarter LSB at the end of the window"}

    # The rail starts to move before the input reaches 50 %, so its reference level is taken earlier.
    set rail_before [value_at $time $rail [expr {$edge - 0.4e-9}]]
    set rail_decision [value_at $time $rail [expr {$edge + 1.5e-9}]]
    set rail_low 1e9
    foreach t $time v $rail {
        if {$t >= $edge && $t <= $window_end && $v < $rail_low} {set rail_low $v}
    }

    puts [format "settle_%s_ns = %.4f" $reference [expr {($last - $edge) * 1e9}]]
    puts [format "step_%s_mv = %.2f" $reference [expr {($final - $start_diff) * 1e3}]]
    puts [format "rail_%s_v = %.4f" $reference $rail_before]
    puts [format "rail_error_%s_lsb = %.4f" $reference [expr {abs($rail_before - $rail_decision) / $lsb}]]
    puts [format "rail_dip_%s_mv = %.3f" $reference [expr {($rail_before - $rail_low) * 1e3}]]
    return [list $edge $high]
}

lassign [pair_step [file join $dir step_vref.txt] vref 1.8] edge high
pair_step [file join $dir step_vrefl.txt] vrefl [expr {1.8 / sqrt(2)}]

# WHOLE-ARRAY STEP AND INPUT CHARGE
set names [list time topp bp14 inp13]
foreach line $lines {lappend names i$line}
lassign [read_columns [file join $dir array.txt] [expr {[llength $names] - 1}]] {*}$names
set array_edge [crossing $time $inp13 [expr {$high / 2}] fall [expr {$edge + 1e-9}]]
if {$array_edge eq ""} {fail "no whole-array edge"}
set before [expr {$array_edge - 0.2e-9}]
set after [lindex $time end]
if {$after - $array_edge < 3e-9} {fail "the run ends too soon after the whole-array edge"}
set top_step [expr {[value_at $time $topp $after] - [value_at $time $topp $before]}]
set bottom_step [expr {[value_at $time $bp14 $after] - [value_at $time $bp14 $before]}]
if {abs($bottom_step) < 0.1} {fail "the bottom plates did not step ($bottom_step V)"}
# 255 of the 256 Cu of span switch here, because the array has no scale dummy.
puts [format "cu_ratio = %.5f" [expr {256.0 / 255 * $top_step / $bottom_step}]]

foreach line $lines {
    set charge [integral_from $time [set i$line] $before]
    puts [format "cin_ff_%d = %.2f" $line [expr {abs($charge) / $high * 1e15}]]
}
