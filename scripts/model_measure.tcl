namespace eval model_measure {}

proc model_measure::read_codes {path} {
    if {![file readable $path]} {
        error "no code record at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set codes {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set line [string trim $line]
        if {![string is integer -strict $line] || $line < 0 || $line > 511} {
            error "line $number of $path holds '$line', not a code"
        }
        lappend codes $line
    }
    if {[llength $codes] == 0} {
        error "$path holds no code"
    }
    return $codes
}

# RAMP HISTOGRAM
# The ramp steps evenly and runs past both ends, so each code's count times
# the step is its width, and transition level k lies below all codes from k up.
proc model_measure::transition_levels {start step codes} {
    if {$step <= 0} {
        error "the ramp step must be positive"
    }
    set counts [lrepeat 512 0]
    foreach code $codes {
        lset counts $code [expr {[lindex $counts $code] + 1}]
    }
    if {[lindex $counts 0] == 0 || [lindex $counts 511] == 0} {
        error "the ramp does not reach both end codes"
    }

    set levels [list {}]
    set below [lindex $counts 0]
    for {set code 1} {$code <= 511} {incr code} {
        lappend levels [expr {$start + $step * ($below - 0.5)}]
        incr below [lindex $counts $code]
    }
    return $levels
}

# DNL of codes 1 to 510 and INL of levels 1 to 511, in average code widths
# about the line through the first and last levels
proc model_measure::linearity {levels} {
    if {[llength $levels] != 512} {
        error "expected 511 transition levels, got [expr {[llength $levels] - 1}]"
    }
    set first [lindex $levels 1]
    set last [lindex $levels 511]
    set width [expr {($last - $first) / 510.0}]
    if {$width <= 0} {
        error "the transition levels do not rise"
    }

    set dnl_max 0.0
    set dnl_list {}
    for {set code 1} {$code <= 510} {incr code} {
        set dnl [expr {([lindex $levels [expr {$code + 1}]] - [lindex $levels $code]) / $width - 1.0}]
        set dnl_max [expr {max($dnl_max, abs($dnl))}]
        lappend dnl_list $dnl
    }
    set inl_max 0.0
    set inl_list {}
    for {set code 1} {$code <= 511} {incr code} {
        set inl [expr {([lindex $levels $code] - $first) / $width - ($code - 1)}]
        set inl_max [expr {max($inl_max, abs($inl))}]
        lappend inl_list $inl
    }
    return [dict create dnl_max_lsb $dnl_max inl_max_lsb $inl_max width $width dnl $dnl_list inl $inl_list]
}

# SINE FIT
# Four-parameter least-squares fit (IEEE 1241): the three-parameter fit at
# the known frequency, then a few Gauss-Newton steps in frequency too.
proc model_measure::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "the sine fit is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

proc model_measure::least_squares {columns values} {
    set size [llength $columns]
    set matrix {}
    set vector {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach a [lindex $columns $i] b [lindex $columns $j] {
                set sum [expr {$sum + $a * $b}]
            }
            lappend row $sum
        }
        lappend matrix $row
        set sum 0.0
        foreach a [lindex $columns $i] y $values {
            set sum [expr {$sum + $a * $y}]
        }
        lappend vector $sum
    }
    return [solve $matrix $vector]
}

# cycles: the sine's cycles over the record, the fit's starting frequency
proc model_measure::sine_fit {values cycles} {
    set count [llength $values]
    if {$count < 16} {
        error "a sine fit needs at least 16 samples, got $count"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "the record holds '$value', not a number"
        }
    }
    set pi [expr {acos(-1.0)}]
    set omega [expr {2.0 * $pi * $cycles / $count}]

    for {set iteration 0} {$iteration <= 5} {incr iteration} {
        set cosines {}
        set sines {}
        set ones {}
        for {set n 0} {$n < $count} {incr n} {
            lappend cosines [expr {cos($omega * $n)}]
            lappend sines [expr {sin($omega * $n)}]
            lappend ones 1.0
        }
        lassign [least_squares [list $cosines $sines $ones] $values] a b c
        if {$iteration == 5} {
            break
        }
        set slopes {}
        for {set n 0} {$n < $count} {incr n} {
            lappend slopes [expr {$n * (-$a * [lindex $sines $n] + $b * [lindex $cosines $n])}]
        }
        set shift [lindex [least_squares [list $cosines $sines $ones $slopes] $values] 3]
        set omega [expr {$omega + $shift}]
    }

    set power 0.0
    for {set n 0} {$n < $count} {incr n} {
        set error [expr {[lindex $values $n] - $a * cos($omega * $n) - $b * sin($omega * $n) - $c}]
        set power [expr {$power + $error * $error}]
    }
    set power [expr {$power / $count}]
    set amplitude [expr {hypot($a, $b)}]
    if {$power <= 0} {
        error "the sine fit left no residual, so SNDR is unbounded"
    }
    set sndr [expr {10.0 * log10($amplitude * $amplitude / 2.0 / $power)}]
    return [dict create sndr_db $sndr amplitude $amplitude offset $c cycles [expr {$omega * $count / (2.0 * $pi)}]]
}
