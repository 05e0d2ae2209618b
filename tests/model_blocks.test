package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model blocks.tcl]
# Records written by tests/cases/make_block_cases.tcl
set cases [file join $root tests cases]
set stair_columns {time vdiff v(outp) v(outn) v(clkc)}
set run_columns [list {*}$stair_columns v(xdut.xa)]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# DAC RECORD
# Every moved line settles exponentially from the middle of its edge, and
# VREF dips by a given amount after decision 1 of each pattern.
proc dac_rows {schedule tau droops {changes {}}} {
    set events {}
    foreach entry $schedule {
        lassign $entry pattern decision start middle end moved
        foreach pair $moved {
            lassign $pair side line
            set key $pattern/$side/$line
            set time $middle
            set size [expr {[blocks::step_sign $line] * 0.9 * [blocks::line_units $line] / 256.0 * 0.99}]
            if {[dict exists $changes $key]} {
                lassign [dict get $changes $key] shift scale
                set time [expr {$time + $shift}]
                set size [expr {$size * $scale}]
            }
            lappend events [list $side $time $size]
        }
    }
    set last [lindex $schedule end 4]
    set starts [lmap entry $schedule {if {[lindex $entry 1] != 1} continue; lindex $entry 3}]
    set rows {}
    for {set time 0.0} {$time <= $last + 0.1e-9} {set time [expr {$time + 20e-12}]} {
        set top(p) 0.85
        set top(n) 0.85
        foreach event $events {
            lassign $event side start size
            if {$time > $start} {
                set top($side) [expr {$top($side) + $size * (1 - exp(-($time - $start) / $tau))}]
            }
        }
        set vref 0.9
        foreach start $starts droop $droops {
            if {$time > $start} {
                set vref [expr {$vref - $droop * exp(-($time - $start) / 0.5e-9)}]
            }
        }
        lappend rows [list $time $top(p) $top(n) $vref]
    }
    return $rows
}

set schedule [blocks::dac_schedule 4.1667e-9 200e-12 17.6667e-9 67.6667e-9]

# SCHEDULE
test blocks-schedule-1 {decision 1 of pattern A lowers P line 14 and raises N line 13} -body {
    lindex $schedule 0 5
} -result {{p 14} {n 13}}

test blocks-schedule-2 {decision 8 of pattern B moves P line 1 alone} -body {
    lindex $schedule end 5
} -result {{p 1}}

test blocks-schedule-3 {the two patterns move each of the 28 lines once} -body {
    set lines {}
    foreach entry $schedule {
        lappend lines {*}[lindex $entry 5]
    }
    list [llength $lines] [llength [lsort -unique $lines]]
} -result {28 28}

test blocks-schedule-4 {edge middles and slot ends} -body {
    lassign [lindex $schedule 9] pattern decision start middle end
    list $pattern $decision [format %.4f [expr {$middle * 1e9}]] [format %.4f [expr {$end * 1e9}]]
} -result {b 2 71.9334 76.0001}

# DAC STEPS
test blocks-dac-1 {steps, settled shares and VREF droop of a known record} -body {
    set result [blocks::dac_steps [dac_rows $schedule 0.3e-9 {0.8e-3 0.5e-3}] $schedule 1.2e-9 0.9]
    set share [expr {1 - exp(-4.0)}]
    list [near [dict get $result step_p_14] [expr {-0.225 * 0.99}] 1e-6] \
        [near [dict get $result step_n_13] [expr {0.225 * 0.99}] 1e-6] \
        [near [dict get $result step_p_1] [expr {-0.9 / 256 * 0.99}] 1e-7] \
        [near [dict get $result step_n_2] [expr {-0.9 / 128 * 0.99}] 1e-7] \
        [near [dict get $result settled_p_14] $share 2e-4] \
        [near [dict get $result settled_n_3] $share 2e-4] \
        [near [dict get $result vref_droop_mv] [expr {0.8 * exp(-1.2 / 0.5)}] 2e-3]
} -result {1 1 1 1 1 1 1}

test blocks-dac-2 {the larger droop is kept in either order} -body {
    set first [blocks::dac_steps [dac_rows $schedule 0.3e-9 {0.5e-3 0.8e-3}] $schedule 1.2e-9 0.9]
    set second [blocks::dac_steps [dac_rows $schedule 0.3e-9 {0.8e-3 0.5e-3}] $schedule 1.2e-9 0.9]
    list [near [dict get $first vref_droop_mv] [expr {0.8 * exp(-1.2 / 0.5)}] 2e-3] \
        [near [dict get $second vref_droop_mv] [expr {0.8 * exp(-1.2 / 0.5)}] 2e-3]
} -result {1 1}

test blocks-dac-3 {a line that steps the wrong way is refused} -body {
    blocks::dac_steps [dac_rows $schedule 0.3e-9 {0 0} {a/n/13 {0 -1}}] $schedule 1.2e-9 0.9
} -returnCodes error -match glob -result {line 13 of the N side steps by -222.* mV, expected about 225.000 mV}

test blocks-dac-4 {a line that moves at the next decision is refused} -body {
    blocks::dac_steps [dac_rows $schedule 0.3e-9 {0 0} {a/p/14 {4.1667e-9 1}}] $schedule 1.2e-9 0.9
} -returnCodes error -match glob -result {line 14 of the P side steps by 0.000 mV*}

test blocks-dac-5 {a step still settling at the end of its slot is taken to its final level} -body {
    set result [blocks::dac_steps [dac_rows $schedule 1.0e-9 {0 0}] $schedule 1.2e-9 0.9]
    list [near [dict get $result step_p_14] [expr {-0.225 * 0.99}] 2e-5] \
        [near [dict get $result step_n_12] [expr {-0.1125 * 0.99}] 2e-5] \
        [near [dict get $result settled_p_14] [expr {1 - exp(-1.2)}] 2e-4] \
        [near [dict get $result settled_n_13] [expr {1 - exp(-1.2)}] 2e-4] \
        [expr {[dict get $result extrapolated_levels] > 0}]
} -result {1 1 1 1 1}

test blocks-dac-5b {a top that ramps at the end of its slot is refused} -body {
    set rows [dac_rows $schedule 0.3e-9 {0 0}]
    lassign [lindex $schedule 0] pattern decision start middle end
    set ramped {}
    foreach row $rows {
        lassign $row time top_p
        if {$time > $end - 1.2e-9 && $time <= $end} {
            lset row 1 [expr {$top_p + ($time - ($end - 1.2e-9)) * 1e7}]
        }
        lappend ramped $row
    }
    blocks::dac_steps $ramped $schedule 1.2e-9 0.9
} -returnCodes error -match glob -result {the top moves by * and then * over the last 1 ns of its slot, which is no settling: P top, decision 1 of pattern A}

test blocks-dac-6 {a top that moves where only the other side switches is refused} -body {
    set rows [dac_rows $schedule 0.3e-9 {0 0}]
    set moved [lmap row $rows {
        lassign $row time topp topn vref
        if {$time > 43.5e-9} { set topn [expr {$topn + 2e-3}] }
        list $time $topp $topn $vref
    }]
    blocks::dac_steps $moved $schedule 1.2e-9 0.9
} -returnCodes error -match glob -result {the N top moves by 2.000 mV at decision 7 of pattern A*}

test blocks-dac-7 {a window longer than the slot is refused} -body {
    blocks::dac_steps [dac_rows $schedule 0.3e-9 {0 0}] $schedule 4.2e-9 0.9
} -returnCodes error -result {a decision window of 4.200 ns does not fit a slot}

test blocks-dac-8 {a record that ends early is refused} -body {
    blocks::dac_steps [lrange [dac_rows $schedule 0.3e-9 {0 0}] 0 3000] $schedule 1.2e-9 0.9
} -returnCodes error -match glob -result {* ns is outside the record *}

test blocks-capacitance-1 {5.4 pF behind 10 Gohm at 1 MHz} -body {
    set omega [expr {2 * acos(-1) * 1e6}]
    set conductance 1e-10
    set susceptance [expr {$omega * 5.4e-12}]
    set magnitude [expr {$conductance ** 2 + $susceptance ** 2}]
    set value [blocks::top_capacitance 1e6 [expr {$conductance / $magnitude}] [expr {-$susceptance / $magnitude}]]
    format %.4e $value
} -result 5.4000e-12

test blocks-capacitance-2 {an inductive reading is refused} -body {
    blocks::top_capacitance 1e6 0.0 1e3
} -returnCodes error -match glob -result {the top reads * F, not a capacitance}

# SAMPLER
# SAMPLE falls at 12.6 ns and every 50 ns after, and the held difference
# steps to a known value 0.4 ns after each fall
proc sampler_rows {helds} {
    set rows {}
    set count [llength $helds]
    for {set time 0.0} {$time <= $count * 50e-9 + 1e-15} {set time [expr {$time + 0.1e-9}]} {
        set index [expr {int(floor(($time - 2.5e-9) / 50e-9))}]
        set phase [expr {$time - 2.5e-9 - $index * 50e-9}]
        if {$index < 0} {
            set sample 0.0
        } elseif {$phase < 0.2e-9} {
            set sample [expr {1.8 * $phase / 0.2e-9}]
        } elseif {$phase < 10.0e-9} {
            set sample 1.8
        } elseif {$phase < 10.2e-9} {
            set sample [expr {1.8 * (1 - ($phase - 10.0e-9) / 0.2e-9)}]
        } else {
            set sample 0.0
        }
        set held 0.0
        set last [expr {int(floor(($time - 12.5e-9) / 50e-9))}]
        if {$last >= 0 && $time - 12.5e-9 - $last * 50e-9 >= 0.4e-9} {
            set held [lindex $helds [expr {min($last, $count - 1)}]]
        }
        lappend rows [list $time $sample $held]
    }
    return $rows
}

test blocks-hold-1 {hold instants and held values} -body {
    set samples [blocks::hold_samples [sampler_rows {0.1 -0.2 0.3}] 1.8 3e-9 3]
    lmap sample $samples {format "%.3f %.3f" [expr {[lindex $sample 0] * 1e9}] [lindex $sample 1]}
} -result {{12.600 0.100} {62.600 -0.200} {112.600 0.300}}

test blocks-hold-2 {a missing hold instant is refused} -body {
    blocks::hold_samples [sampler_rows {0.1 -0.2 0.3}] 1.8 3e-9 4
} -returnCodes error -result {SAMPLE falls 3 times, expected 4}

# Hold instants at 12.6 ns + k*50 ns and a held error with known coefficients
proc fit_samples {coefficients} {
    set omega [expr {2 * acos(-1) * 11.25e6}]
    set samples {}
    for {set k 0} {$k < 16} {incr k} {
        set instant [expr {12.6e-9 + $k * 50e-9}]
        set v [expr {0.9 * sin($omega * $instant)}]
        set s [expr {0.9 * $omega * cos($omega * $instant) * 1e-9}]
        set basis [list 1.0 $v [expr {$v * $v}] [expr {$v ** 3}] $s [expr {$v * $s}] [expr {$v * $v * $s}]]
        set error 0.0
        foreach term $basis coefficient $coefficients {
            set error [expr {$error + $term * $coefficient}]
        }
        lappend samples [list $instant [expr {$v + $error}]]
    }
    return $samples
}

test blocks-fit-1 {a known held error is recovered term by term} -body {
    set known {1e-4 -4e-3 2e-4 -3e-4 -0.45 5e-4 -2e-3}
    lassign [blocks::sampler_fit [fit_samples $known] 11.25e6 0.45 0] coefficients residual
    set worst 0.0
    foreach value $coefficients expected $known {
        set worst [expr {max($worst, abs($value - $expected))}]
    }
    list [expr {$worst < 1e-9}] [expr {$residual < 1e-12}]
} -result {1 1}

test blocks-fit-2 {a slope term shows as the fifth coefficient with its sign} -body {
    lassign [blocks::sampler_fit [fit_samples {0 0 0 0 0.05 0 0}] 11.25e6 0.45 0] coefficients
    format %.4f [lindex $coefficients 4]
} -result 0.0500

test blocks-fit-3 {an error outside the basis leaves a residual} -body {
    set samples [lmap sample [fit_samples {0 0 0 0 0 0 0}] {
        lassign $sample instant held
        list $instant [expr {$held + 1e-3 * sin(2 * acos(-1) * 11.25e6 * 5 * $instant)}]
    }]
    lassign [blocks::sampler_fit $samples 11.25e6 0.45 0] coefficients residual
    expr {$residual > 1e-4}
} -result 1

test blocks-fit-4 {too few hold instants are refused} -body {
    blocks::sampler_fit [lrange [fit_samples {0 0 0 0 0 0 0}] 0 6] 11.25e6 0.45 0
} -returnCodes error -result {7 hold instants are too few for a 7-term fit}

# COMPARATOR
test blocks-staircase-1 {a flip at 1.25 mV with the first decision left out} -body {
    lassign [blocks::staircase [blocks::read_record [file join $cases block_staircase.txt] $stair_columns] 1.8] offset step
    format "%.4f %.4f" [expr {$offset * 1e3}] [expr {$step * 1e3}]
} -result {1.2500 0.1000}

test blocks-staircase-2 {swapped outputs are a reversed polarity} -body {
    set rows [lmap row [blocks::read_record [file join $cases block_staircase.txt] $stair_columns] {
        lassign $row time input outp outn clock
        list $time $input $outn $outp $clock
    }]
    blocks::staircase $rows 1.8
} -returnCodes error -result {OUTP wins for the lower inputs, so the polarity is reversed}

test blocks-staircase-3 {a staircase that never flips is refused} -body {
    blocks::flip {{1e-3 1} {2e-3 1} {3e-3 1}}
} -returnCodes error -result {no flip between 1.000 and 3.000 mV}

test blocks-staircase-4 {decisions that disagree over 2 mV are refused} -body {
    blocks::flip {{-2e-3 -1} {-1e-3 1} {0.0 -1} {1e-3 -1} {2e-3 1}}
} -returnCodes error -result {decisions disagree over 2.000 mV around the flip}

test blocks-staircase-5 {outputs that never rise are refused} -body {
    set rows [lmap row [blocks::read_record [file join $cases block_staircase.txt] $stair_columns] {
        lassign $row time input outp outn clock
        list $time $input 0.0 0.0 $clock
    }]
    blocks::decisions $rows 1.8
} -returnCodes error -match glob -result {no single decision before 2.183 ns*}

# A run at a constant input from the decision record: both pulses decide
# as given, the first one as first_decision if that is set
proc run_rows {input decision {first_decision ""}} {
    global cases run_columns
    if {$first_decision eq ""} {
        set first_decision $decision
    }
    lmap row [blocks::read_record [file join $cases block_decision.txt] $run_columns] {
        lassign $row time vdiff outp outn clock latch
        set sign [expr {$time < 4.1667e-9 ? $first_decision : $decision}]
        if {$sign < 0} {
            list $time $input $outn $outp $clock $latch
        } else {
            list $time $input $outp $outn $clock $latch
        }
    }
}

test blocks-search-1 {the flip between the closest runs either side} -body {
    set runs [list [run_rows 0.3e-3 1] [run_rows -0.2e-3 -1] [run_rows 0.05e-3 1] [run_rows -0.04e-3 -1]]
    format %.4f [expr {[blocks::search $runs 1.8 1e-3 4e-3] * 1e3}]
} -result 0.0050

test blocks-search-2 {each run counts its last decision, whichever way the first went} -body {
    set runs [list [run_rows 0.3e-3 1 -1] [run_rows -0.04e-3 -1 1] [run_rows 0.05e-3 1 -1]]
    format %.4f [expr {[blocks::search $runs 1.8 1e-3 4e-3] * 1e3}]
} -result 0.0050

test blocks-search-3 {a search that leaves more than 0.1 mV is refused} -body {
    blocks::search [list [run_rows 0.1e-3 1] [run_rows -0.05e-3 -1]] 1.8 0.0 4e-3
} -returnCodes error -result {the search leaves the flip within 0.150 mV, not 0.1 mV}

test blocks-search-4 {a flip outside the coarse bracket is refused} -body {
    blocks::search [list [run_rows 0.05e-3 1] [run_rows -0.04e-3 -1]] 1.8 -5e-3 4e-3
} -returnCodes error -result {the flip at 0.005 mV lies outside the coarse bracket at -5.000 mV}

test blocks-search-5 {runs that all decide one way are refused} -body {
    blocks::search [list [run_rows 0.05e-3 1] [run_rows 0.1e-3 1]] 1.8 0.0 4e-3
} -returnCodes error -result {no flip between 0.050 and 0.100 mV}

test blocks-decision-4 {a record with one CLKC pulse is refused where two are needed} -body {
    set rows [blocks::read_record [file join $cases block_decision.txt] $run_columns]
    blocks::decision_time [lrange $rows 0 35] 1.8
} -returnCodes error -result {1 complete CLKC pulses, expected at least 2}

test blocks-decision-1 {the last of two decisions is timed} -body {
    set run [blocks::decision_time [blocks::read_record [file join $cases block_decision.txt] $run_columns] 1.8]
    format "%d %.4f %.4f %.4f %.4f" [dict get $run decision] [expr {[dict get $run input] * 1e3}] \
        [expr {[dict get $run time] * 1e9}] [expr {[dict get $run integrate] * 1e9}] [expr {[dict get $run high] * 1e9}]
} -result {1 1.7600 0.4200 0.2300 2.0833}

test blocks-decision-2 {the last decision is timed when it is the slower one} -body {
    set run [blocks::decision_time [blocks::read_record [file join $cases block_decision_slow.txt] $run_columns] 1.8]
    format %.4f [expr {[dict get $run time] * 1e9}]
} -result 0.4700

test blocks-decision-3 {an output that rises after CLKC falls is refused} -body {
    set rows [lmap row [blocks::read_record [file join $cases block_decision.txt] $run_columns] {
        lassign $row time input outp outn clock latch
        list $time $input $outp $outn $clock 0.0
    }]
    blocks::decision_time $rows 1.8
} -returnCodes error -match glob -result {the latch does not wake in the CLKC pulse at *}

# Four runs from t = t0 + tau ln(v1/|v - offset|) with CLKC high for 2 ns
proc regeneration_runs {offset tau {slower 0}} {
    set large 1.76e-3
    set small 0.176e-3
    set runs {}
    foreach {name sign overdrive} [list above_large 1 $large below_large -1 $large above_small 1 $small below_small -1 $small] {
        set time [expr {0.4e-9 + $tau * log($large / $overdrive)}]
        if {$name eq $slower} {
            set time [expr {$time + 10e-12}]
        }
        lappend runs [dict create input [expr {$offset + $sign * $overdrive}] decision $sign \
            time $time integrate 0.23e-9 high 2.0e-9]
    }
    return $runs
}

test blocks-regeneration-1 {tau, decision time and the unresolved input} -body {
    set result [blocks::regeneration 1e-3 {*}[regeneration_runs 1e-3 25e-12]]
    list [format %.3f [expr {[dict get $result tau_s] * 1e12}]] \
        [format %.4f [expr {[dict get $result t_decide_s] * 1e9}]] \
        [near [expr {log([dict get $result v_unresolved_v])}] [expr {log(1.76e-3) - 1.6e-9 / 25e-12}] 1e-6]
} -result {25.000 0.4000 1}

test blocks-regeneration-2 {the slower side sets the decision time, either way} -body {
    set above [blocks::regeneration 0.0 {*}[regeneration_runs 0.0 25e-12 above_large]]
    set below [blocks::regeneration 0.0 {*}[regeneration_runs 0.0 25e-12 below_large]]
    list [format %.4f [expr {[dict get $above t_decide_s] * 1e9}]] [format %.4f [expr {[dict get $below t_decide_s] * 1e9}]]
} -result {0.4100 0.4100}

test blocks-regeneration-3 {an offset read 30 uV off moves tau by little} -body {
    set result [blocks::regeneration 1.03e-3 {*}[regeneration_runs 1e-3 25e-12]]
    near [dict get $result tau_s] 25e-12 0.5e-12
} -result 1

test blocks-regeneration-4 {a run that decides against its side is refused} -body {
    lassign [regeneration_runs 0.0 25e-12] above_large below_large above_small below_small
    dict set below_small decision 1
    blocks::regeneration 0.0 $above_large $below_large $above_small $below_small
} -returnCodes error -match glob -result {the run below small decides 1 at -0.1760 mV from the offset}

test blocks-noise-1 {10 nV/rtHz over 0.25 ns} -body {
    format %.4e [blocks::noise_rms 10e-9 0.25e-9]
} -result 4.4721e-04

test blocks-noise-2 {a missing density is refused} -body {
    blocks::noise_rms 0 0.25e-9
} -returnCodes error -match glob -result {a noise density of 0 *}

# RECORDS AND LOGS
test blocks-record-1 {a garbled line is refused} -body {
    blocks::read_record [file join $cases block_staircase_garbled.txt] $stair_columns
} -returnCodes error -match glob -result {line * of *block_staircase_garbled.txt has 3 fields, expected 5}

test blocks-record-2 {a missing record is refused} -body {
    blocks::read_record [file join $cases no_such_record.txt] $stair_columns
} -returnCodes error -match glob -result {no record at *no_such_record.txt}

test blocks-record-3 {a short record is refused} -body {
    blocks::read_record [file join $cases block_short.txt] $stair_columns
} -returnCodes error -match glob -result {*block_short.txt holds 3 rows, expected at least 10}

test blocks-record-4 {a record with other columns is refused} -body {
    blocks::read_record [file join $cases block_decision.txt] $stair_columns
} -returnCodes error -match glob -result {*block_decision.txt has columns *, expected *}

test blocks-record-5 {interpolation and crossings} -body {
    set rows {{0.0 0.0} {1e-9 1.0} {2e-9 0.0}}
    list [blocks::value_at $rows 1 0.25e-9] [blocks::crossings $rows 1 0.5 rise] [format %.4e [lindex [blocks::crossings $rows 1 0.5 fall] 0]]
} -result {0.25 5e-10 1.5000e-09}

test blocks-log-1 {figures are read from the log} -body {
    blocks::log_figures "Circuit: title\nslot = 4.1667E-09\nedge = 2E-10\n" {slot edge}
} -result {slot 4.1667E-09 edge 2E-10}

test blocks-log-2 {a figure the log does not print is refused} -body {
    blocks::log_figures "slot = 4.1667E-09\n" {slot edge}
} -returnCodes error -result {the log prints no edge}

test blocks-log-3 {a figure that is not a number is refused} -body {
    blocks::log_figures "noise_density = \n" noise_density
} -returnCodes error -result {the log prints no noise_density}

test blocks-log-4 {ngspice errors are found and a clean log passes} -body {
    list [blocks::log_failure "Note: fine\nError: TSTOP is invalid, must be greater than zero.\n"] \
        [blocks::log_failure "Circuit: sar9 block run\nNote: Simulation executed from .control section\n"]
} -result {{Error: TSTOP is invalid, must be greater than zero.} {}}

test blocks-header-1 {supply, reference and common mode from the header} -body {
    set path [makeFile ".param vdd=1.7\n.param vref=0.9\n.param vcm=0.85\n" block_header.spice]
    blocks::header_parameters $path
} -cleanup {
    removeFile block_header.spice
} -result {vdd 1.7 vref 0.9 vcm 0.85}

test blocks-header-2 {a header without vcm is refused} -body {
    set path [makeFile ".param vdd=1.7\n.param vref=0.9\n" block_header.spice]
    blocks::header_parameters $path
} -cleanup {
    removeFile block_header.spice
} -returnCodes error -match glob -result {*block_header.spice sets no number for vcm}

cleanupTests
