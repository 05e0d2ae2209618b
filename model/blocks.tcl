package require math::linearalgebra

namespace eval blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cycle 4.1667e-9
    variable decide_grid {0.1e-9 0.25e-9 0.4e-9 0.55e-9 0.7e-9 0.85e-9 1.0e-9}
    variable vrefl 0.636
}

# RECORDS
# wrdata with wr_singlescale and wr_vecnames: one line of names, then numbers.
# Comment lines may come first.
proc blocks::read_record {path names {minimum 10}} {
    if {![file readable $path]} {
        error "no record at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set number 1
    while {[string match #* [lindex $lines 0]]} {
        set lines [lrange $lines 1 end]
        incr number
    }
    set found [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$found ne $names} {
        error "$path has columns '$found', expected '$names'"
    }
    set count [llength $names]
    set rows {}
    set previous -1e99
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "line $number of $path has [llength $fields] fields, expected $count"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "line $number of $path holds '$field', not a number"
            }
        }
        if {[lindex $fields 0] < $previous} {
            error "line $number of $path goes back in time"
        }
        set previous [lindex $fields 0]
        lappend rows $fields
    }
    if {[llength $rows] < $minimum} {
        error "$path holds [llength $rows] rows, expected at least $minimum"
    }
    return $rows
}

# Linear interpolation of one column at a time inside the record
proc blocks::value_at {rows column time} {
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$time < $first || $time > $last} {
        error [format "%.4f ns is outside the record (%.4f to %.4f ns)" \
            [expr {$time * 1e9}] [expr {$first * 1e9}] [expr {$last * 1e9}]]
    }
    set low 0
    set high [expr {[llength $rows] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $rows $low 0]
    set t1 [lindex $rows $high 0]
    set v0 [lindex $rows $low $column]
    set v1 [lindex $rows $high $column]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Times at which a column crosses a level, rising or falling, from a start time on
proc blocks::crossings {rows column level direction {start -1e99}} {
    set times {}
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set t1 [lindex $row 0]
        if {$t1 >= $start} {
            set v0 [lindex $previous $column]
            set v1 [lindex $row $column]
            if {($direction eq "rise" && $v0 < $level && $v1 >= $level)
                || ($direction eq "fall" && $v0 >= $level && $v1 < $level)} {
                set t0 [lindex $previous 0]
                set time [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
                if {$time >= $start} {
                    lappend times $time
                }
            }
        }
        set previous $row
    }
    return $times
}

# LOGS
# Every name must be printed once as "name = number"
proc blocks::log_figures {text names} {
    set figures [dict create]
    foreach name $names {
        set matches [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
        if {[llength $matches] == 0} {
            error "the log prints no $name"
        }
        if {[llength $matches] > 2} {
            error "the log prints $name more than once"
        }
        set value [lindex $matches 1]
        if {![string is double -strict $value]} {
            error "the log prints $name as '$value', not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

proc blocks::log_failure {text} {
    foreach pattern {
        {^\s*(Error|ERROR)\M.*$}
        {^.*\merror:.*$}
        {^.*simulation\(s\) aborted.*$}
        {^.*[Tt]imestep too small.*$}
        {^.*no such (vector|variable).*$}
        {^.*\mis invalid\M.*$}
        {^.*Message: .*\mfailed\M.*$}
        {^Cannot open .*$}
    } {
        if {[regexp -line $pattern $text line]} {
            return [string trim $line]
        }
    }
    return ""
}

# DAC STEPS
# The lines that decision k of a conversion moves, as the controller moves
# them: pair k (k up to 6) has its a half on line 16-2k and its b half on
# 15-2k, a 1 lowers the P top's a half and raises the N top's b half, and
# decisions 7 and 8 lower line 2 and line 1 on one side.
proc blocks::moved_lines {decision bit} {
    if {$decision <= 6} {
        set a [expr {16 - 2 * $decision}]
        set b [expr {15 - 2 * $decision}]
        if {$bit} {
            return [list [list p $a] [list n $b]]
        }
        return [list [list n $a] [list p $b]]
    }
    set line [expr {9 - $decision}]
    return [list [list [expr {$bit ? "p" : "n"}] $line]]
}

# Units of a line, and the sign of its top step: lines that leave VREF
# (a halves, 2 and 1) lower their top
proc blocks::line_units {line} {
    if {$line <= 2} {
        return $line
    }
    return [expr {1 << (($line - 1) / 2)}]
}

proc blocks::step_sign {line} {
    if {$line <= 2 || $line % 2 == 0} {
        return -1
    }
    return 1
}

# One entry per decision: pattern, decision, edge start, edge middle, slot end, lines moved
proc blocks::dac_schedule {slot edge first_a first_b} {
    set schedule {}
    foreach pattern {a b} first [list $first_a $first_b] bits {{1 0 1 0 1 0 1 0} {0 1 0 1 0 1 0 1}} {
        for {set decision 1} {$decision <= 8} {incr decision} {
            set start [expr {$first + ($decision - 1) * $slot}]
            lappend schedule [list $pattern $decision $start [expr {$start + $edge / 2.0}] \
                [expr {$start + $slot}] [moved_lines $decision [lindex $bits [expr {$decision - 1}]]]]
        }
    }
    return $schedule
}

# Steps and settled shares from the record of TOPP, TOPN and VREF. A step is
# the top's move from the settled level before its edge to the level it
# settles to. A top still moving at the slot's end (a slow line) is taken to
# its final level by Aitken's extrapolation of a single pole from the last
# nanosecond, and one that does not decay like a pole is refused.
proc blocks::settled_level {rows column end lsb} {
    set y1 [value_at $rows $column [expr {$end - 1.0e-9}]]
    set y2 [value_at $rows $column [expr {$end - 0.5e-9}]]
    set y3 [value_at $rows $column $end]
    set late [expr {$y3 - $y2}]
    if {abs($late) <= 0.02 * $lsb} {
        return [list $y3 0]
    }
    set early [expr {$y2 - $y1}]

    # A top that has turned back is ringing about its final level, and its
    # last movement bounds the error
    if {$early != 0 && $late / $early < 0 && abs($late) <= 0.1 * $lsb} {
        return [list $y3 0]
    }
    if {$early == 0 || $late / $early <= 0 || $late / $early >= 0.9} {
        error [format "the top moves by %.3f mV and then %.3f mV over the last 1 ns of its slot, which is no settling" \
            [expr {$early * 1e3}] [expr {$late * 1e3}]]
    }
    return [list [expr {$y3 - $late * $late / ($late - $early)}] 1]
}

# scale is the moved capacitance's share of a line pair's nominal step: 1 with
# both arrays switching, about a half with array A alone
proc blocks::dac_steps {rows schedule window vref {scale 1.0}} {
    set lsb [expr {2.0 * $vref * $scale / 512}]
    set result [dict create]
    set droop 0.0
    set extrapolated 0
    foreach entry $schedule {
        lassign $entry pattern decision start middle end moved
        if {$window <= 0 || $middle + $window >= $end} {
            error [format "a decision window of %.3f ns does not fit a slot" [expr {$window * 1e9}]]
        }
        set instant [expr {$middle + $window}]
        set sides {}
        foreach {side column} {p 1 n 2} {
            if {$decision == 1} {
                set early [value_at $rows $column [expr {$start - 0.5e-9}]]
                set level($side) [value_at $rows $column $start]
                if {abs($level($side) - $early) > 0.02 * $lsb} {
                    error [format "the %s top still moves by %.3f mV before the first decision of pattern %s" \
                        [string toupper $side] [expr {($level($side) - $early) * 1e3}] [string toupper $pattern]]
                }
            }
            if {[catch {settled_level $rows $column $end $lsb} settled]} {
                error "$settled: [string toupper $side] top, decision $decision of pattern [string toupper $pattern]"
            }
            lassign $settled after slow
            incr extrapolated $slow
            dict set sides $side [list [expr {$after - $level($side)}] [expr {[value_at $rows $column $instant] - $level($side)}]]
            set level($side) $after
        }

        foreach pair $moved {
            lassign $pair side line
            lassign [dict get $sides $side] step share
            set nominal [expr {[step_sign $line] * $vref * $scale * [line_units $line] / 256.0}]
            if {$step / $nominal < 0.5 || $step / $nominal > 1.5} {
                error [format "line %d of the %s side steps by %.3f mV, expected about %.3f mV" \
                    $line [string toupper $side] [expr {$step * 1e3}] [expr {$nominal * 1e3}]]
            }
            if {[dict exists $result step_${side}_$line]} {
                error "line $line of the [string toupper $side] side moves twice"
            }
            dict set result step_${side}_$line $step
            dict set result settled_${side}_$line [expr {$share / $step}]
        }
        if {[llength $moved] == 1} {
            lassign [lindex $moved 0] side line
            set other [expr {$side eq "p" ? "n" : "p"}]
            set quiet [lindex [dict get $sides $other] 0]
            set step [dict get $result step_${side}_$line]
            if {abs($quiet) > 0.1 * abs($step)} {
                error [format "the %s top moves by %.3f mV at decision %d of pattern %s, where only the %s side switches" \
                    [string toupper $other] [expr {$quiet * 1e3}] $decision [string toupper $pattern] [string toupper $side]]
            }
        }

        if {$decision == 1} {
            set drop [expr {([value_at $rows 3 $start] - [value_at $rows 3 $instant]) * 1e3}]
            set droop [expr {max($droop, $drop)}]
        }
    }
    foreach side {p n} {
        for {set line 1} {$line <= 14} {incr line} {
            if {![dict exists $result step_${side}_$line]} {
                error "line $line of the [string toupper $side] side never moves"
            }
        }
    }
    dict set result vref_droop_mv $droop
    dict set result extrapolated_levels $extrapolated
    return $result
}

# Loaded top capacitance from the top voltage for 1 A driven into it
proc blocks::top_capacitance {frequency real imaginary} {
    set magnitude [expr {$real * $real + $imaginary * $imaginary}]
    if {$magnitude <= 0} {
        error "the top voltage is zero"
    }
    set capacitance [expr {-$imaginary / $magnitude / (2 * acos(-1) * $frequency)}]
    if {$capacitance <= 0} {
        error [format "the top reads %.4g F, not a capacitance" $capacitance]
    }
    return $capacitance
}

# SAMPLER
# Hold instants are SAMPLE's falls through half the supply at the buffer
# input, and the held difference is read a fixed time later.
proc blocks::hold_samples {rows supply delay count} {
    set instants [crossings $rows 1 [expr {$supply / 2.0}] fall]
    if {[llength $instants] != $count} {
        error "SAMPLE falls [llength $instants] times, expected $count"
    }
    set samples {}
    foreach instant $instants {
        lappend samples [list $instant [value_at $rows 2 [expr {$instant + $delay}]]]
    }
    return $samples
}

# Ideal input, slope (V/ns) and curvature (V/ns^2) at each hold instant:
# the DC levels first, then a sine that starts at a given time. Each input is
# checked against the recorded source difference (column 3), which the
# record's 1 ns step resolves to about a millivolt.
proc blocks::sampler_points {samples rows levels frequency amplitude phase start} {
    if {[llength $samples] <= [llength $levels]} {
        error "[llength $samples] hold instants leave none for the sine after [llength $levels] DC levels"
    }
    set omega [expr {2 * acos(-1) * $frequency}]
    set phase [expr {$phase * acos(-1) / 180.0}]
    set points {}
    set index 0
    foreach sample $samples {
        lassign $sample instant held
        if {$index < [llength $levels]} {
            set v [lindex $levels $index]
            set s 0.0
            set c 0.0
        } else {
            if {$instant <= $start} {
                error [format "the sine starts at %.3f ns, after the hold at %.3f ns" \
                    [expr {$start * 1e9}] [expr {$instant * 1e9}]]
            }
            set angle [expr {$omega * ($instant - $start) + $phase}]
            set v [expr {2 * $amplitude * sin($angle)}]
            set s [expr {2 * $amplitude * $omega * cos($angle) * 1e-9}]
            set c [expr {-2 * $amplitude * $omega * $omega * sin($angle) * 1e-18}]
        }
        set source [value_at $rows 3 $instant]
        if {abs($source - $v) > 5e-3} {
            error [format "the source is %.3f mV at the hold at %.3f ns, where %.3f mV was expected" \
                [expr {$source * 1e3}] [expr {$instant * 1e9}] [expr {$v * 1e3}]]
        }
        lappend points [list $v $s $c $held]
        incr index
    }
    return $points
}

# Least-squares fit of the held error on {1, v, v^2, v^3, s, v s, v^2 s, c},
# with v the ideal differential input (V), s its slope (V/ns) and c its
# curvature (V/ns^2). Over one sine c is v times a constant, so DC points are
# needed to tell the static gain from the tracking's loss of amplitude.
proc blocks::sampler_fit {points} {
    set still 0
    foreach point $points {
        lassign $point v s c
        if {$s == 0 && $c == 0} {
            incr still
        }
    }
    set moving [expr {[llength $points] - $still}]
    if {$still < 4 || $moving < 8} {
        error "$still DC and $moving sine hold instants are too few for an 8-term fit (at least 4 and 8)"
    }
    set matrix {}
    set errors {}
    foreach point $points {
        lassign $point v s c held
        lappend matrix [list 1.0 $v [expr {$v * $v}] [expr {$v * $v * $v}] $s [expr {$v * $s}] [expr {$v * $v * $s}] $c]
        lappend errors [expr {$held - $v}]
    }
    set coefficients [math::linearalgebra::leastSquaresSVD $matrix $errors]
    set sum 0.0
    foreach row $matrix value $errors {
        set residual [expr {$value - [math::linearalgebra::dotproduct $row $coefficients]}]
        set sum [expr {$sum + $residual * $residual}]
    }
    return [list $coefficients [expr {sqrt($sum / [llength $errors])}]]
}

# COMPARATOR
# One decision per CLKC pulse: the input at the rise and the output that is
# up just before the fall. Columns: time, input, OUTP, OUTN, CLKC.
proc blocks::decisions {rows supply {minimum 2}} {
    set level [expr {$supply / 2.0}]
    set rises [crossings $rows 4 $level rise]
    set falls [crossings $rows 4 $level fall]
    set result {}
    foreach rise $rises {
        set fall ""
        foreach candidate $falls {
            if {$candidate > $rise} {
                set fall $candidate
                break
            }
        }
        if {$fall eq ""} {
            break
        }
        set before [expr {$fall - 20e-12}]
        set outp [value_at $rows 2 $before]
        set outn [value_at $rows 3 $before]
        if {$outp > $level && $outn < $level} {
            set decision 1
        } elseif {$outn > $level && $outp < $level} {
            set decision -1
        } else {
            error [format "no single decision before %.3f ns (OUTP %.3f V, OUTN %.3f V)" \
                [expr {$fall * 1e9}] $outp $outn]
        }
        lappend result [list [value_at $rows 1 $rise] $decision $rise $fall]
    }
    if {[llength $result] < $minimum} {
        error "[llength $result] complete CLKC pulses, expected at least $minimum"
    }
    return $result
}

# The input at which the decision flips, midway between the lowest input
# that gave OUTP and the highest that gave OUTN, and the gap between them
proc blocks::flip {decisions {window_limit 0.5e-3}} {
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
    if {[llength $above] == 0 || [llength $below] == 0} {
        set inputs [lsort -real [lmap entry $decisions {lindex $entry 0}]]
        error [format "no flip between %.3f and %.3f mV" \
            [expr {[lindex $inputs 0] * 1e3}] [expr {[lindex $inputs end] * 1e3}]]
    }
    set lowest_above [tcl::mathfunc::min {*}$above]
    set highest_below [tcl::mathfunc::max {*}$below]
    if {[tcl::mathfunc::max {*}$above] < [tcl::mathfunc::min {*}$below]} {
        error "OUTP wins for the lower inputs, so the polarity is reversed"
    }
    if {$highest_below - $lowest_above > $window_limit} {
        error [format "decisions disagree over %.3f mV around the flip" \
            [expr {($highest_below - $lowest_above) * 1e3}]]
    }
    return [list [expr {($lowest_above + $highest_below) / 2.0}] [expr {$lowest_above - $highest_below}]]
}

# Flip of the coarse staircase and its step. The first decision starts from
# the operating point's fully reset latch, off the staircase, and is left out.
proc blocks::staircase {rows supply} {
    set entries [lrange [decisions $rows $supply] 1 end]
    set steps {}
    for {set index 1} {$index < [llength $entries]} {incr index} {
        lappend steps [expr {abs([lindex $entries $index 0] - [lindex $entries $index-1 0])}]
    }
    set step [lindex [lsort -real $steps] [expr {[llength $steps] / 2}]]
    return [list [lindex [flip $entries [expr {max(0.5e-3, $step)}]] 0] $step]
}

# The flip from runs at constant inputs, each deciding in its last pulse. It
# must lie within the coarse bracket and be resolved to 0.1 mV.
proc blocks::search {runs supply coarse_flip coarse_step} {
    set entries [lmap rows $runs {lrange [lindex [decisions $rows $supply 1] end] 0 1}]
    lassign [flip $entries] offset gap
    if {abs($offset - $coarse_flip) > 2.5 * $coarse_step} {
        error [format "the flip at %.3f mV lies outside the coarse bracket at %.3f mV" \
            [expr {$offset * 1e3}] [expr {$coarse_flip * 1e3}]]
    }
    if {$gap > 0.1e-3} {
        error [format "the search leaves the flip within %.3f mV, not 0.1 mV" [expr {$gap * 1e3}]]
    }
    return $offset
}

# The last complete decision of a run at a constant input: its input, its
# sign, the time from CLKC's rise to the winning output's half swing, the
# time until the latch node passes 0.2 V and CLKC's high time. Columns: time,
# input, OUTP, OUTN, CLKC, latch node.
proc blocks::decision_time {rows supply} {
    set last [lindex [decisions $rows $supply] end]
    lassign $last input decision rise fall
    set column [expr {$decision > 0 ? 2 : 3}]
    set output [lindex [crossings $rows $column [expr {$supply / 2.0}] rise $rise] 0]
    if {$output eq "" || $output > $fall} {
        error [format "no output rise in the CLKC pulse at %.3f ns" [expr {$rise * 1e9}]]
    }
    set wake [lindex [crossings $rows 5 0.2 rise $rise] 0]
    if {$wake eq "" || $wake > $fall} {
        error [format "the latch does not wake in the CLKC pulse at %.3f ns" [expr {$rise * 1e9}]]
    }
    return [dict create input $input decision $decision time [expr {$output - $rise}] \
        integrate [expr {$wake - $rise}] high [expr {$fall - $rise}]]
}

# Decision time at 0.5 LSB (the slower side) and the input that would still
# be balanced when CLKC falls, from t = t0 + tau ln(v1/v). Each overdrive is
# taken on both sides of the offset and averaged, so an offset read a little
# off cancels to first order.
proc blocks::regeneration {offset above_large below_large above_small below_small} {
    foreach name {above_large below_large above_small below_small} sign {1 -1 1 -1} {
        set run [set $name]
        set overdrive [expr {[dict get $run input] - $offset}]
        if {[dict get $run decision] != $sign || $overdrive * $sign <= 0} {
            error [format "the run %s decides %d at %.4f mV from the offset" \
                [string map {_ " "} $name] [dict get $run decision] [expr {$overdrive * 1e3}]]
        }
        set logarithm($name) [expr {log(abs($overdrive))}]
    }
    set large_time [expr {([dict get $above_large time] + [dict get $below_large time]) / 2.0}]
    set small_time [expr {([dict get $above_small time] + [dict get $below_small time]) / 2.0}]
    set large_log [expr {($logarithm(above_large) + $logarithm(below_large)) / 2.0}]
    set small_log [expr {($logarithm(above_small) + $logarithm(below_small)) / 2.0}]
    if {$large_log <= $small_log || $small_time <= $large_time} {
        error "the smaller overdrive does not decide later"
    }
    set tau [expr {($small_time - $large_time) / ($large_log - $small_log)}]
    set high [expr {min([dict get $above_large high], [dict get $below_large high])}]
    set unresolved [expr {exp($large_log - ($high - $large_time) / $tau)}]
    set decide [expr {max([dict get $above_large time], [dict get $below_large time])}]
    return [dict create t_decide_s $decide tau_s $tau v_unresolved_v $unresolved]
}

# Input noise over the integration window, from the .noise density
proc blocks::noise_rms {density integrate} {
    if {$density <= 0 || $integrate <= 0} {
        error "a noise density of $density and an integration time of $integrate give no noise figure"
    }
    return [expr {$density * sqrt(1.0 / (2.0 * $integrate))}]
}

# RUNS
proc blocks::header_parameters {header} {
    set channel [open $header r]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach name {vdd vref vcm} {
        if {![regexp -line -nocase "^\\.param\\s+$name\\s*=\\s*(\\S+)\\s*$" $text -> value]
            || ![string is double -strict $value]} {
            error "$header sets no number for $name"
        }
        dict set values $name $value
    }
    return $values
}

# The header holds models only, so the kit cells that the given files name
# are copied from the kit's library
proc blocks::kit_cells {path sources} {
    global env
    set names {}
    foreach source $sources {
        set channel [open $source r]
        lappend names {*}[regexp -all -inline {\msky130_fd_sc_hd__\w+} [read $channel]]
        close $channel
    }
    if {[llength $names] == 0} {
        error "no kit cell is named in [join $sources {, }]"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set channel [open $library r]
    set text [read $channel]
    close $channel
    set output [open $path w]
    foreach name [lsort -unique $names] {
        if {![regexp -lineanchor -indices "^\\.subckt $name .*?^\\.ends\[^\n\]*" $text span]} {
            close $output
            error "no subcircuit $name in $library"
        }
        puts $output [string range $text {*}$span]
    }
    close $output
}

proc blocks::wrap {folder name title includes} {
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel $title
    foreach include $includes {
        puts $channel ".include $include"
    }
    puts $channel ".end"
    close $channel
    return $path
}

# Records of an earlier run are removed first, so a run that writes none fails
proc blocks::simulate {folder name records} {
    foreach record $records {
        file delete [file join $folder $record]
    }
    set log [file join $folder $name.log]
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b "$2"} sh $folder $name.sp >& $log} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set failure [log_failure $text]
    if {$status || $failure ne ""} {
        error "ngspice failed on $name.sp in $folder: [expr {$failure ne "" ? $failure : $message}]"
    }
    return $text
}

proc block_params {header netlist folder t_logic} {
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "no file at $path"
        }
    }
    if {![string is double -strict $t_logic] || $t_logic < 0} {
        error "the logic delay '$t_logic' is not a time"
    }
    file mkdir $folder
    set result [blocks::header_parameters $header]
    set supply [dict get $result vdd]
    set vref [dict get $result vref]

    # DECKS
    # One thread and the kit's usual options, read from the run folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel
    set bodies [file join $blocks::root benches model]
    set analog [file join $blocks::root spice sar9_analog.spice]
    set kit [file join $folder block_kit_cells.spice]
    blocks::kit_cells $kit [list $analog {*}[lmap name {comp dac_steps sampler} {file join $bodies $name.sp}]]
    set cells [list [file normalize $header] [file normalize $netlist]]
    blocks::wrap $folder block_comp "sar9 block run: comparator offset, noise and decision time" \
        [list {*}$cells $kit [file join $bodies comp.sp]]
    blocks::wrap $folder block_dac_steps "sar9 block run: DAC line steps and top capacitance" \
        [list {*}$cells $analog $kit [file join $bodies dac_steps.sp]]
    blocks::wrap $folder block_sampler "sar9 block run: sampler held voltage against input and slope" \
        [list {*}$cells $kit [file join $bodies sampler.sp]]

    # COMPARATOR
    set runs {above_large below_large above_small below_small}
    set searches {1 2 3 4 5 6 7 8}
    set text [blocks::simulate $folder block_comp [list comp_coarse.txt \
        {*}[lmap run $searches {string cat comp_search_$run.txt}] {*}[lmap run $runs {string cat comp_$run.txt}]]]
    set density [dict get [blocks::log_figures $text noise_density] noise_density]
    set staircase {time vdiff v(outp) v(outn) v(clkc)}
    lassign [blocks::staircase [blocks::read_record [file join $folder comp_coarse.txt] $staircase] $supply] \
        coarse_flip coarse_step
    set records [lmap run $searches {blocks::read_record [file join $folder comp_search_$run.txt] $staircase}]
    set offset [blocks::search $records $supply $coarse_flip $coarse_step]
    foreach run $runs {
        set $run [blocks::decision_time [blocks::read_record [file join $folder comp_$run.txt] \
            [list {*}$staircase v(xdut.xa)]] $supply]
    }
    set regeneration [blocks::regeneration $offset $above_large $below_large $above_small $below_small]
    set t_decide [dict get $regeneration t_decide_s]
    dict set result offset_v $offset
    dict set result noise_v [blocks::noise_rms $density [dict get $above_large integrate]]
    dict set result t_decide_s $t_decide
    dict set result v_unresolved_v [dict get $regeneration v_unresolved_v]
    dict set result tau_s [dict get $regeneration tau_s]

    # DAC
    # At 0 and +3 dB both arrays switch, and at +6 and +9 dB array A alone, on
    # VREF or VREFL. Array A's steps come from the conversions with B held and
    # B's from the difference, so every gain step carries both arrays' mismatch.
    # A decision far from its threshold resolves sooner and leaves its lines
    # longer to settle, so the shares are also taken over a grid of decision
    # times, which the model reads at each decision's own time.
    set window [expr {$blocks::cycle - $t_decide - $t_logic}]
    set text [blocks::simulate $folder block_dac_steps dac_steps.txt]
    set figures [blocks::log_figures $text {slot edge first_a first_b pair ac_frequency
        top_p_real top_p_imag top_n_real top_n_imag}]
    dict with figures {}
    set rows [blocks::read_record [file join $folder dac_steps.txt] {time topp topn vref_node} 100]
    dict set result ct_p_f [blocks::top_capacitance $ac_frequency $top_p_real $top_p_imag]
    dict set result ct_n_f [blocks::top_capacitance $ac_frequency $top_n_real $top_n_imag]
    set measured [dict create]
    set offset 0.0
    foreach {name low moves} {both 0 1 alone 0 0 both_low 1 1 alone_low 1 0} {
        set schedule [blocks::dac_schedule $slot $edge [expr {$first_a + $offset}] [expr {$first_b + $offset}]]
        set offset [expr {$offset + $pair}]
        set rail [expr {$low ? $blocks::vrefl : $vref}]
        set scale [expr {$moves ? 1.0 : 0.5}]
        if {[catch {blocks::dac_steps $rows $schedule $window $rail $scale} steps]} {
            error "$steps, in the conversions with [expr {$moves ? "both arrays" : "array A alone"}] on [expr {$low ? "VREFL" : "VREF"}]"
        }
        set index 0
        foreach decide $blocks::decide_grid {
            set shares [blocks::dac_steps $rows $schedule [expr {$blocks::cycle - $decide - $t_logic}] $rail $scale]
            foreach side {p n} {
                for {set line 1} {$line <= 14} {incr line} {
                    dict set steps settled_${side}_${line}_$index [dict get $shares settled_${side}_$line]
                }
            }
            incr index
        }
        dict set measured $name $steps
    }

    set gain_steps [dict create]
    for {set step 0} {$step < 4} {incr step} {
        set suffix [expr {$step % 2 ? "_low" : ""}]
        set alone [dict get $measured alone$suffix]
        set both [dict get $measured both$suffix]
        set used [expr {$step < 2 ? $both : $alone}]
        set values [dict create low_reference [expr {$step % 2}]]
        foreach side {p n} {
            for {set line 1} {$line <= 14} {incr line} {
                set own [dict get $alone step_${side}_$line]
                dict set values step_${side}_$line $own
                dict set values stepb_${side}_$line [expr {[dict get $both step_${side}_$line] - $own}]
                dict set values settled_${side}_$line [dict get $used settled_${side}_$line]
                for {set index 0} {$index < [llength $blocks::decide_grid]} {incr index} {
                    dict set values settled_${side}_${line}_$index [dict get $used settled_${side}_${line}_$index]
                }
            }
        }
        foreach name {vref_droop_mv extrapolated_levels} {
            dict set values $name [dict get $used $name]
        }
        dict set gain_steps $step $values
    }
    dict set result gain_steps $gain_steps
    dict set result decide_grid_s $blocks::decide_grid
    dict set result t_logic_s $t_logic

    # SAMPLER
    set text [blocks::simulate $folder block_sampler sampler.txt]
    set figures [blocks::log_figures $text {levels samples hold_delay dc0 dc1 dc2 dc3 dc4 dc5 dc6 dc7
        fin amplitude phase sine_start}]
    if {[dict get $figures levels] != 8} {
        error "the sampler deck holds [dict get $figures levels] DC levels, and its log prints 8"
    }
    set rows [blocks::read_record [file join $folder sampler.txt] {time sample_in held source} 100]
    set samples [blocks::hold_samples $rows $supply [dict get $figures hold_delay] [dict get $figures samples]]
    set levels [lmap index {0 1 2 3 4 5 6 7} {dict get $figures dc$index}]
    set points [blocks::sampler_points $samples $rows $levels [dict get $figures fin] \
        [dict get $figures amplitude] [dict get $figures phase] [dict get $figures sine_start]]
    lassign [blocks::sampler_fit $points] coefficients residual
    dict set result sampler_coefficients $coefficients
    dict set result sampler_residual_v $residual
    return $result
}
