package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model blocks.tcl]
source [file join $root scripts model_setup.tcl]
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

test blocks-dac-5c {a top that turns back by less than a tenth of an LSB is taken where it ends} -body {
    set rows [dac_rows $schedule 0.3e-9 {0 0}]
    lassign [lindex $schedule 0] pattern decision start middle end
    set rung {}
    foreach row $rows {
        lassign $row time top_p
        if {$time > $end - 1.0e-9 && $time <= $end - 0.5e-9} {
            lset row 1 [expr {$top_p + ($time - ($end - 1.0e-9)) * 0.5e6}]
        } elseif {$time > $end - 0.5e-9 && $time <= $end} {
            lset row 1 [expr {$top_p + 0.25e-3 - ($time - ($end - 0.5e-9)) * 0.2e6}]
        }
        lappend rung $row
    }
    set result [blocks::dac_steps $rung $schedule 1.2e-9 0.9]
    set ends [expr {[blocks::value_at $rung 1 $end] - [blocks::value_at $rung 1 $start]}]
    list [near [dict get $result step_p_14] $ends 1e-7] [dict get $result extrapolated_levels]
} -result {1 0}

test blocks-dac-5d {a top that turns back by more than a tenth of an LSB is refused} -body {
    set rows [dac_rows $schedule 0.3e-9 {0 0}]
    lassign [lindex $schedule 0] pattern decision start middle end
    set rung {}
    foreach row $rows {
        lassign $row time top_p
        if {$time > $end - 1.0e-9 && $time <= $end - 0.5e-9} {
            lset row 1 [expr {$top_p + ($time - ($end - 1.0e-9)) * 4e6}]
        } elseif {$time > $end - 0.5e-9 && $time <= $end} {
            lset row 1 [expr {$top_p + 2e-3 - ($time - ($end - 0.5e-9)) * 2e6}]
        }
        lappend rung $row
    }
    blocks::dac_steps $rung $schedule 1.2e-9 0.9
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

# Eight DC points and 16 points of an 11.25 MHz sine, with a held error of
# known coefficients on {1, v, v^2, v^3, s, v s, v^2 s, c}
proc fit_points {coefficients} {
    set omega [expr {2 * acos(-1) * 11.25e6}]
    set points {}
    foreach v {-0.875 0.625 -0.375 0.125 -0.125 0.375 -0.625 0.875} {
        lappend points [list $v 0.0 0.0]
    }
    for {set k 0} {$k < 16} {incr k} {
        set instant [expr {12.6e-9 + $k * 50e-9}]
        set v [expr {0.9 * sin($omega * $instant)}]
        set s [expr {0.9 * $omega * cos($omega * $instant) * 1e-9}]
        set c [expr {-0.9 * $omega * $omega * sin($omega * $instant) * 1e-18}]
        lappend points [list $v $s $c]
    }
    lmap point $points {
        lassign $point v s c
        set basis [list 1.0 $v [expr {$v * $v}] [expr {$v ** 3}] $s [expr {$v * $s}] [expr {$v * $v * $s}] $c]
        set error 0.0
        foreach term $basis coefficient $coefficients {
            set error [expr {$error + $term * $coefficient}]
        }
        list $v $s $c [expr {$v + $error}]
    }
}

test blocks-fit-1 {a known held error is recovered term by term} -body {
    set known {1e-4 -1.5e-3 2e-4 -3e-4 -0.45 5e-4 -2e-3 -0.49}
    lassign [blocks::sampler_fit [fit_points $known]] coefficients residual
    set worst 0.0
    foreach value $coefficients expected $known {
        set worst [expr {max($worst, abs($value - $expected))}]
    }
    list [expr {$worst < 1e-9}] [expr {$residual < 1e-12}]
} -result {1 1}

test blocks-fit-2 {a slope term shows as the fifth coefficient with its sign} -body {
    lassign [blocks::sampler_fit [fit_points {0 0 0 0 0.05 0 0 0}]] coefficients
    format %.4f [lindex $coefficients 4]
} -result 0.0500

test blocks-fit-3 {the sine's loss of amplitude goes to the curvature term, not the gain} -body {
    set points [lmap point [fit_points {0 0 0 0 0 0 0 0}] {
        lassign $point v s c held
        list $v $s $c [expr {$s == 0 ? $held : $held - 0.004 * $v}]
    }]
    lassign [blocks::sampler_fit $points] coefficients
    set tau_squared [expr {0.004 / (2 * acos(-1) * 11.25e6 * 1e-9) ** 2}]
    list [format %.6f [lindex $coefficients 1]] [format %.4f [expr {[lindex $coefficients 7] / $tau_squared}]]
} -result {0.000000 1.0000}

test blocks-fit-4 {an error outside the basis leaves a residual} -body {
    set points [lmap point [fit_points {0 0 0 0 0 0 0 0}] {
        lassign $point v s c held
        list $v $s $c [expr {$held + 1e-3 * $v ** 5}]
    }]
    lassign [blocks::sampler_fit $points] coefficients residual
    expr {$residual > 1e-5}
} -result 1

test blocks-fit-5 {a sine alone is refused, since it cannot tell gain from curvature} -body {
    blocks::sampler_fit [lrange [fit_points {0 0 0 0 0 0 0 0}] 8 end]
} -returnCodes error -result {0 DC and 16 sine hold instants are too few for an 8-term fit (at least 4 and 8)}

test blocks-fit-6 {too few sine points are refused} -body {
    blocks::sampler_fit [lrange [fit_points {0 0 0 0 0 0 0 0}] 0 14]
} -returnCodes error -result {8 DC and 7 sine hold instants are too few for an 8-term fit (at least 4 and 8)}

# Hold points of a record whose source holds two DC levels and then a
# 10 MHz sine of 0.9 V that starts at 100 ns
proc source_rows {start} {
    set omega [expr {2 * acos(-1) * 10e6}]
    set rows {}
    for {set time 0.0} {$time <= 300e-9} {set time [expr {$time + 0.05e-9}]} {
        if {$time < 50e-9} {
            set source 0.5
        } elseif {$time < $start} {
            set source -0.25
        } else {
            set source [expr {0.9 * sin($omega * ($time - $start))}]
        }
        lappend rows [list $time 0.0 0.0 $source]
    }
    return $rows
}

test blocks-points-1 {DC levels first, then the sine from its start} -body {
    set samples {{20e-9 0.49} {70e-9 -0.26} {112.5e-9 0.6} {262.5e-9 -0.3}}
    set points [blocks::sampler_points $samples [source_rows 100e-9] {0.5 -0.25} 10e6 0.45 0 100e-9]
    lmap point $points {
        lassign $point v s c held
        format "%.4f %.5f %.6f %.2f" $v $s $c $held
    }
} -result {{0.5000 0.00000 0.000000 0.49} {-0.2500 0.00000 0.000000 -0.26} {0.6364 0.03999 -0.002512 0.60} {-0.6364 -0.03999 0.002512 -0.30}}

test blocks-points-2 {a sine that starts elsewhere than the deck says is refused} -body {
    set samples {{20e-9 0.49} {70e-9 -0.26} {112.5e-9 0.6} {262.5e-9 -0.3}}
    blocks::sampler_points $samples [source_rows 90e-9] {0.5 -0.25} 10e6 0.45 0 100e-9
} -returnCodes error -match glob -result {the source is * mV at the hold at 112.500 ns, where 636.396 mV was expected}

test blocks-points-3 {a hold before the sine starts is refused} -body {
    set samples {{20e-9 0.49} {70e-9 -0.26} {90e-9 0.0} {262.5e-9 -0.3}}
    blocks::sampler_points $samples [source_rows 100e-9] {0.5 -0.25} 10e6 0.45 0 100e-9
} -returnCodes error -result {the sine starts at 100.000 ns, after the hold at 90.000 ns}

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
    blocks::search [list [run_rows 0.05e-3 1] [run_rows -0.04e-3 -1]] 1.8 -11e-3 4e-3
} -returnCodes error -result {the flip at 0.005 mV lies outside the coarse bracket at -11.000 mV}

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

# CONTROLLER DELAYS
# The case file has unequal edges, the rise larger at slow and fast and the
# fall larger at typical
set delays [file join $cases block_ctrl_delays.spice]

proc delays_variant {name from to} {
    global delays
    set channel [open $delays r]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "the case file holds no '$from'"
    }
    return [makeFile [string map [list $from $to] $text] $name]
}

test blocks-delays-1 {the larger edge of each supply's group} -body {
    lmap supply {1.7 1.8 1.9} {format %.3f [expr {[model_setup::logic_delay $delays $supply] * 1e9}]}
} -result {1.100 0.650 0.420}

test blocks-delays-2 {the group changes at 1.75 and 1.85 V} -body {
    lmap supply {1.7499 1.75 1.8499 1.85} {model_setup::delay_group $supply}
} -result {slow typ typ fast}

test blocks-delays-3 {the larger edge is taken in either order} -body {
    set path [delays_variant swapped.spice "ctrl_typ_line_rise=5.500e-10 ctrl_typ_line_fall=6.500e-10" \
        "ctrl_typ_line_rise=6.500e-10 ctrl_typ_line_fall=5.500e-10"]
    format %.3f [expr {[model_setup::logic_delay $path 1.8] * 1e9}]
} -cleanup {
    removeFile swapped.spice
} -result 0.650

test blocks-delays-3b {figures with a SPICE scale factor are read} -body {
    set path [delays_variant scaled.spice "ctrl_typ_line_rise=5.500e-10 ctrl_typ_line_fall=6.500e-10" \
        "ctrl_typ_line_rise=0.55n ctrl_typ_line_fall=650p"]
    format %.3f [expr {[model_setup::logic_delay $path 1.8] * 1e9}]
} -cleanup {
    removeFile scaled.spice
} -result 0.650

test blocks-delays-3c {numbers with and without scale factors} -body {
    lmap text {1.2n 1.2N 1.2e-9 .5p 3meg 2m 7 1.2x 1.2nn n 1e} {model_setup::spice_number $text}
} -result {1.2e-9 1.2e-9 1.2e-9 5e-13 3000000.0 0.002 7.0 {} {} {} {}}

test blocks-delays-4 {a missing file is refused} -body {
    model_setup::logic_delay [file join $cases no_such_delays.spice] 1.8
} -returnCodes error -match glob -result {no controller delays at *no_such_delays.spice*}

test blocks-delays-5 {a missing figure is refused} -body {
    set path [delays_variant missing.spice " ctrl_fast_line_fall=3.800e-10" ""]
    model_setup::logic_delay $path 1.9
} -cleanup {
    removeFile missing.spice
} -returnCodes error -match glob -result {*missing.spice sets no ctrl_fast_line_fall}

test blocks-delays-6 {a garbled figure is refused} -body {
    set path [delays_variant garbled.spice "ctrl_slow_line_rise=1.100e-09" "ctrl_slow_line_rise=1.1oo-09"]
    model_setup::logic_delay $path 1.7
} -cleanup {
    removeFile garbled.spice
} -returnCodes error -match glob -result {*garbled.spice sets ctrl_slow_line_rise to '1.1oo-09', not a number}

test blocks-delays-7 {a line cut short is refused} -body {
    set path [delays_variant cut.spice "ctrl_typ_tree_rise=8.000e-10 ctrl_typ_tree_fall=7.500e-10" "ctrl_typ_tree_rise="]
    model_setup::logic_delay $path 1.8
} -cleanup {
    removeFile cut.spice
} -returnCodes error -match glob -result {line 8 of *cut.spice does not parse at 'ctrl_typ_tree_rise='}

test blocks-delays-8 {a figure in nanoseconds is refused} -body {
    set path [delays_variant unit.spice "ctrl_typ_line_fall=6.500e-10" "ctrl_typ_line_fall=0.65"]
    model_setup::logic_delay $path 1.8
} -cleanup {
    removeFile unit.spice
} -returnCodes error -match glob -result {*unit.spice sets ctrl_typ_line_fall to 0.65, not a delay in seconds}

test blocks-delays-9 {a line that is not a .param is refused} -body {
    set path [delays_variant stray.spice ".param ctrl_fast_tree_rise" "ctrl_fast_tree_rise"]
    model_setup::logic_delay $path 1.9
} -cleanup {
    removeFile stray.spice
} -returnCodes error -match glob -result {line 14 of *stray.spice is not a .param line: *}

test blocks-delays-10 {a figure set twice is refused} -body {
    set path [delays_variant twice.spice "ctrl_fast_done_fall=2.800e-10" "ctrl_fast_done_fall=2.800e-10 ctrl_fast_line_rise=4.200e-10"]
    model_setup::logic_delay $path 1.9
} -cleanup {
    removeFile twice.spice
} -returnCodes error -match glob -result {*twice.spice sets ctrl_fast_line_rise twice}

test blocks-supply-1 {SIGNOFF_VDD sets the supply, and the header does without it} -setup {
    set saved [array get env SIGNOFF_VDD]
    set header [makeFile ".param vdd=1.9\n.param vref=0.9\n.param vcm=0.95\n" supply_header.spice]
} -body {
    set env(SIGNOFF_VDD) 1.7
    set first [model_setup::supply $header]
    unset env(SIGNOFF_VDD)
    list $first [model_setup::supply $header]
} -cleanup {
    array set env $saved
    removeFile supply_header.spice
} -result {1.7 1.9}

test blocks-supply-2 {a SIGNOFF_VDD that is not a number is refused} -setup {
    set saved [array get env SIGNOFF_VDD]
} -body {
    set env(SIGNOFF_VDD) 1v8
    model_setup::supply no_header.spice
} -cleanup {
    unset -nocomplain env(SIGNOFF_VDD)
    array set env $saved
} -returnCodes error -result {SIGNOFF_VDD is '1v8', not a voltage}

test blocks-kit-1 {the kit cells that a deck names are copied once each} -body {
    set deck [makeFile "x1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_2\nx2 y 0 0 vdd vdd z sky130_fd_sc_hd__buf_12\nx3 z 0 0 vdd vdd w sky130_fd_sc_hd__inv_2\n" kit_deck.sp]
    set path [file join [temporaryDirectory] kit_cells.spice]
    blocks::kit_cells $path [list $deck]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regexp -all -inline -line {^\.subckt \S+} $text
} -cleanup {
    removeFile kit_deck.sp
    file delete [file join [temporaryDirectory] kit_cells.spice]
} -result {{.subckt sky130_fd_sc_hd__buf_12} {.subckt sky130_fd_sc_hd__inv_2}}

test blocks-kit-2 {a cell the kit does not have is refused} -body {
    set deck [makeFile "x1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_3\n" kit_deck.sp]
    blocks::kit_cells [file join [temporaryDirectory] kit_cells.spice] [list $deck]
} -cleanup {
    removeFile kit_deck.sp
    file delete [file join [temporaryDirectory] kit_cells.spice]
} -returnCodes error -match glob -result {no subcircuit sky130_fd_sc_hd__inv_3 in *}

test blocks-kit-3 {decks that name no kit cell are refused} -body {
    set deck [makeFile "r1 a 0 1k\n" kit_deck.sp]
    blocks::kit_cells [file join [temporaryDirectory] kit_cells.spice] [list $deck]
} -cleanup {
    removeFile kit_deck.sp
} -returnCodes error -match glob -result {no kit cell is named in *kit_deck.sp}

cleanupTests
