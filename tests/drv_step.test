package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts drv_step.tcl]
set generator [file join $root tests cases drv_step_case.tcl]

proc run_case {dir} {
    global script
    set env_before [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $dir
    set status [catch {exec tclsh $script 2>@1} output]
    array unset ::env SIGNOFF_DIR
    array set ::env $env_before
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {return {}}
    return $value
}

proc make_case {name tau skew} {
    global generator
    set dir [makeDirectory $name]
    exec tclsh $generator $dir $tau $skew
    return $dir
}

# 0.4 V differential step, tau 0.25 ns: 0.25 * ln(0.4 / 0.000879) = 1.530 ns
test settle-known "settling time of an exponential step" -body {
    lassign [run_case [make_case tau25 0.25 0]] status output
    list $status [format %.2f [figure $output settle_vref_ns]]
} -result {0 1.53}

# The VREFL step is 1/sqrt(2) as large and so is its quarter LSB.
test settle-vrefl "settling time from VREFL in the +3 dB step's LSB" -body {
    lassign [run_case [make_case tau25l 0.25 0]] status output
    list $status [format %.2f [figure $output settle_vrefl_ns]]
} -result {0 1.53}

test settle-tau-doubled "a slower step takes twice as long" -body {
    lassign [run_case [make_case tau50 0.5 0]] status output
    list $status [format %.2f [figure $output settle_vref_ns]]
} -result {0 3.06}

test settle-earlier-edge-13 "timed from line 13's edge when it comes first" -body {
    lassign [run_case [make_case late14 0.25 0.2]] status output
    list $status [format %.2f [figure $output settle_vref_ns]]
} -result {0 1.53}

test settle-earlier-edge-14 "timed from line 14's edge when it comes first" -body {
    lassign [run_case [make_case early14 0.25 -0.2]] status output
    list $status [format %.2f [figure $output settle_vref_ns]]
} -result {0 1.53}

# 4 mV dip decaying with 2 ns, 1.5 ns after the edge: 1.889 mV over 3.516 mV
test rail-error "rail error at the next decision in the step's LSB" -body {
    lassign [run_case [make_case droop 0.25 0]] status output
    list $status [format %.3f [figure $output rail_error_vref_lsb]] [format %.3f [figure $output rail_error_vrefl_lsb]]
} -result {0 0.537 0.537}

# The deepest sample falls one 10 ps step after the 4 mV dip starts.
test rail-dip "rail below its start reads as a positive dip" -body {
    lassign [run_case [make_case dip 0.25 0]] status output
    list $status [format %.2f [figure $output rail_dip_vref_mv]]
} -result {0 3.98}

test cu-ratio "tops' step over the bottom plates' step, scaled to 256 Cu" -body {
    lassign [run_case [make_case ratio 0.25 0]] status output
    list $status [format %.4f [figure $output cu_ratio]]
} -result {0 0.9939}

test input-charge "input capacitance from the sensed charge" -body {
    lassign [run_case [make_case charge 0.25 0]] status output
    list $status [format %.0f [figure $output cin_ff_14]] [format %.0f [figure $output cin_ff_1]]
} -result {0 150 20}

test missing-input "a run without step_vref.txt fails" -body {
    set dir [makeDirectory empty]
    lindex [run_case $dir] 0
} -result 1

test missing-vrefl "a run without step_vrefl.txt fails" -body {
    set dir [make_case novrefl 0.25 0]
    file delete [file join $dir step_vrefl.txt]
    lindex [run_case $dir] 0
} -result 1

test garbled-input "a non-number in step_vrefl.txt fails" -body {
    set dir [make_case garbled 0.25 0]
    set file [open [file join $dir step_vrefl.txt] a]
    puts $file "1e-9 0.9 1e-9 nan? 1e-9 0.9 1e-9 0 1e-9 0 1e-9 0"
    close $file
    lindex [run_case $dir] 0
} -result 1

test short-row "a truncated row in array.txt fails" -body {
    set dir [make_case short 0.25 0]
    set file [open [file join $dir array.txt] a]
    puts $file "1e-9 0.9"
    close $file
    lindex [run_case $dir] 0
} -result 1

cleanupTests
