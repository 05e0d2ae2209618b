#!/usr/bin/env tclsh

proc read_ramp {path} {
    if {![file readable $path]} {
        error "no ramp record at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 8} {
            error "line $number of $path has [llength $fields] fields, expected 8"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "line $number of $path holds '$field', not a number"
            }
        }
        lassign $fields time vdiff - outp - outn - clock
        lappend rows [list $time $vdiff $outp $outn $clock]
    }
    if {[llength $rows] < 10} {
        error "$path holds [llength $rows] rows, too few for a ramp"
    }
    return $rows
}

proc interpolate {t0 v0 t1 v1 t} {
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# One decision per CLKC pulse: the input at the rise, the outputs at the last point before the fall
proc decisions {rows} {
    set level 0.0
    foreach row $rows {
        set level [expr {max($level, [lindex $row 4])}]
    }
    set level [expr {$level / 2.0}]
    if {$level < 0.2} {
        error "CLKC never rises"
    }

    set result {}
    set rise_input ""
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        lassign $previous t0 v0 p0 n0 c0
        lassign $row t1 v1 p1 n1 c1
        if {$c0 < $level && $c1 >= $level} {
            set rise_time [interpolate $c0 $t0 $c1 $t1 $level]
            set rise_input [interpolate $t0 $v0 $t1 $v1 $rise_time]
        } elseif {$c0 >= $level && $c1 < $level && $rise_input ne ""} {
            if {$p0 > $level && $n0 < $level} {
                set decision 1
            } elseif {$n0 > $level && $p0 < $level} {
                set decision -1
            } else {
                error [format "no single decision before %.3f ns (OUTP %.3f V, OUTN %.3f V)" \
                    [expr {$t0 * 1e9}] $p0 $n0]
            }
            lappend result [list $rise_input $decision]
            set rise_input ""
        }
        set previous $row
    }
    if {[llength $result] < 2} {
        error "fewer than two complete CLKC pulses"
    }
    return $result
}

# Input at which the decision flips, midway between the highest input that gave OUTN and the
# lowest that gave OUTP. Decisions that disagree within a narrow window are averaged over it.
proc flip_offset {decisions {window_limit 0.5e-3}} {
    set above {}
    set below {}
    foreach entry $decisions {
        lassign $entry input decision
        if {$decision > 0} {
            lappend above $input
        } else {
            lappend below $input
        }
    }
    set inputs [lsort -real [lmap entry $decisions {lindex $entry 0}]]
    if {[llength $above] == 0 || [llength $below] == 0} {
        error [format "no flip within the ramp from %.3f to %.3f mV" \
            [expr {[lindex $inputs 0] * 1e3}] [expr {[lindex $inputs end] * 1e3}]]
    }
    if {[mean $above] < [mean $below]} {
        error "OUTP wins for the lower inputs, so the polarity is reversed"
    }
    set lowest_above [tcl::mathfunc::min {*}$above]
    set highest_below [tcl::mathfunc::max {*}$below]
    set window [expr {max(0.0, $highest_below - $lowest_above)}]
    if {$window > $window_limit} {
        error [format "decisions disagree over %.3f mV around the flip" [expr {$window * 1e3}]]
    }
    return [list [expr {($lowest_above + $highest_below) / 2.0}] $window]
}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc ramp_step {decisions} {
    set steps {}
    for {set k 1} {$k < [llength $decisions]} {incr k} {
        lappend steps [expr {abs([lindex $decisions $k 0] - [lindex $decisions [expr {$k - 1}] 0])}]
    }
    set steps [lsort -real $steps]
    return [lindex $steps [expr {[llength $steps] / 2}]]
}

# MAIN
# The coarse staircase brackets the flip and the fine one resolves it.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] == 2} {
            lassign $argv coarse_path fine_path
        } else {
            set coarse_path [file join $::env(SIGNOFF_DIR) comp_coarse.txt]
            set fine_path [file join $::env(SIGNOFF_DIR) comp_fine.txt]
        }
        set coarse [decisions [read_ramp $coarse_path]]
        set fine [decisions [read_ramp $fine_path]]
        lassign [flip_offset $coarse] coarse_offset
        lassign [flip_offset $fine] offset window
        set coarse_step [ramp_step $coarse]
        if {abs($offset - $coarse_offset) > $coarse_step} {
            error [format "the fine flip at %.3f mV lies outside the coarse bracket at %.3f mV" \
                [expr {$offset * 1e3}] [expr {$coarse_offset * 1e3}]]
        }
    } message]} {
        puts stderr "comp_offset: $message"
        exit 1
    }
    puts [format "offset_mv = %.4f" [expr {$offset * 1e3}]]
    puts [format "flip_window_mv = %.4f" [expr {$window * 1e3}]]
    puts [format "ramp_step_mv = %.4f" [expr {[ramp_step $fine] * 1e3}]]
}
