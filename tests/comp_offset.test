package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts comp_offset.tcl]
# Records written by tests/cases/make_comp_cases.tcl
set cases [file join $here cases]
source $script

proc swap_outputs {rows} {
    set swapped {}
    foreach row $rows {
        lassign $row time vdiff outp outn clock
        lappend swapped [list $time $vdiff $outn $outp $clock]
    }
    return $swapped
}

proc silence_outputs {rows} {
    set silent {}
    foreach row $rows {
        lassign $row time vdiff outp outn clock
        lappend silent [list $time $vdiff 0.0 0.0 $clock]
    }
    return $silent
}

set flip [file join $cases comp_ramp_flip.txt]
set flip_low [file join $cases comp_ramp_flip_low.txt]
set garbled [file join $cases comp_ramp_garbled.txt]

test comp-offset-1 {a known flip at +2.75 mV} -body {
    lassign [flip_offset [decisions [read_ramp $flip]]] offset window
    list [expr {abs($offset * 1e3 - 2.75) < 0.02}] $window
} -result {1 0.0}

test comp-offset-2 {a known flip at -0.75 mV} -body {
    lassign [flip_offset [decisions [read_ramp $flip_low]]] offset
    expr {abs($offset * 1e3 + 0.75) < 0.02}
} -result 1

test comp-offset-3 {twelve decisions 0.5 mV apart} -body {
    set record [decisions [read_ramp $flip]]
    list [llength $record] [expr {abs([ramp_step $record] * 1e3 - 0.5) < 0.005}]
} -result {12 1}

test comp-offset-4 {swapped outputs are a reversed polarity} -body {
    flip_offset [decisions [swap_outputs [read_ramp $flip]]]
} -returnCodes error -match glob -result {*polarity is reversed*}

test comp-offset-5 {decisions that disagree within 0.1 mV are averaged} -body {
    lassign [flip_offset {{-0.2e-3 -1} {-0.1e-3 1} {0.0 -1} {0.1e-3 1} {0.2e-3 1}}] offset window
    format "%.3f %.3f" [expr {$offset * 1e3}] [expr {$window * 1e3}]
} -result {-0.050 0.100}

test comp-offset-6 {decisions that disagree over 2 mV are refused} -body {
    flip_offset {{-2e-3 -1} {-1e-3 1} {0.0 -1} {1e-3 -1} {2e-3 1}}
} -returnCodes error -match glob -result {decisions disagree over 2.000 mV*}

test comp-offset-7 {a ramp that never flips is refused} -body {
    flip_offset {{0.0 -1} {-2e-3 -1} {-1e-3 -1}}
} -returnCodes error -result {no flip within the ramp from -2.000 to 0.000 mV}

test comp-offset-8 {outputs that never rise are refused} -body {
    decisions [silence_outputs [read_ramp $flip]]
} -returnCodes error -match glob -result {no single decision*}

test comp-offset-9 {a garbled line is refused} -body {
    read_ramp $garbled
} -returnCodes error -match glob -result {line 256 * expected 8}

test comp-offset-10 {a missing record is refused} -body {
    read_ramp [file join $cases no_such_ramp.txt]
} -returnCodes error -match glob -result {no ramp record*}

test comp-offset-11 {the script prints the figures} -body {
    exec tclsh $script $flip $flip
} -result "offset_mv = 2.7515\nflip_window_mv = 0.0000\nramp_step_mv = 0.5009"

test comp-offset-12 {a fine flip outside the coarse bracket fails} -body {
    catch {exec tclsh $script $flip $flip_low} message
    list [catch {exec tclsh $script $flip $flip_low}] [string match *outside* $message]
} -result {1 1}

test comp-offset-13 {a garbled record fails} -body {
    catch {exec tclsh $script $flip $garbled}
} -result 1

cleanupTests
