package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts bootsw_thd.tcl]
# Records written by tests/cases/make_bootsw_cases.tcl
set cases [file join $here cases]
source $script

# RECORD HELPERS
proc tone_record {count tones} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value 0.0
        foreach {bin amplitude phase} $tones {
            set value [expr {$value + $amplitude * sin(2*$pi*$bin*$n/double($count) + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

proc run_script {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output]
    list $status $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# KNOWN ANSWERS
test third-harmonic {a third harmonic 60 dB down reads -60 dBc} -body {
    set figures [bootsw::analyse [tone_record 64 {31 0.9 0.3 93 0.9e-3 1.1}]]
    format %.3f [dict get $figures thd_dbc]
} -result -60.000

test second-and-third {two harmonics add in power} -body {
    set figures [bootsw::analyse [tone_record 64 {31 0.9 0.0 62 0.9e-3 0.5 93 1.8e-3 2.0}]]
    format %.3f [dict get $figures thd_dbc]
} -result [format %.3f [expr {10*log10(1e-6 + 4e-6)}]]

test amplitude {the fundamental reads as its peak voltage} -body {
    set figures [bootsw::analyse [tone_record 64 {31 0.9 0.7}]]
    format %.4f [dict get $figures held_amplitude_v]
} -result 0.9000

test spur-is-not-distortion {a tone off the harmonics lowers SNDR and leaves THD at the floor} -body {
    set figures [bootsw::analyse [tone_record 64 {31 0.9 0.0 10 0.009 0.4}]]
    list [format %.3f [dict get $figures sndr_db]] [expr {[dict get $figures thd_dbc] < -200}]
} -result {40.000 1}

test fundamental-either-order {the larger tone is the fundamental in both orders} -body {
    set first [bootsw::analyse [tone_record 64 {31 0.9 0.0 10 0.09 0.0}]]
    set second [bootsw::analyse [tone_record 64 {31 0.09 0.0 10 0.9 0.0}]]
    list [dict get $first fundamental_bin] [dict get $second fundamental_bin]
} -result {31 10}

test fold {harmonics above Nyquist fold back} -body {
    list [bootsw::fold 93 64] [bootsw::fold 62 64] [bootsw::fold 32 64] [bootsw::fold 128 64]
} -result {29 2 32 0}

test file-known-answer {the script reads a wrdata record and prints -60 dBc} -body {
    lassign [run_script -file [file join $cases bootsw_held_hd3.txt]] status output
    list $status [format %.2f [figure $output thd_dbc]] [format %.3f [figure $output held_amplitude_v]]
} -result {0 -60.00 0.900}

# BAD INPUT
test missing-file {a missing record fails} -body {
    lassign [run_script -file [file join $cases no_such_record.txt]] status output
    list $status [string match *bootsw_thd:* $output]
} -result {1 1}

test garbled-file {a record with a non-numeric value fails} -body {
    lassign [run_script -file [file join $cases bootsw_held_garbled.txt]] status output
    list $status [string match *garbled* $output]
} -result {1 1}

test short-file {a record shorter than the sample count fails} -body {
    lassign [run_script -file [file join $cases bootsw_held_short.txt]] status output
    list $status [string match *need\ 64* $output]
} -result {1 1}

test no-signal {an all-zero record fails} -body {
    bootsw::analyse [lrepeat 64 0.0]
} -returnCodes error -match glob -result {*no signal*}

cleanupTests
