# READ WRDATA
# Each row holds (time, value) pairs, one pair per vector.
proc read_columns {path count} {
    if {![file readable $path]} {fail "missing $path"}
    set file [open $path r]
    set text [read $file]
    close $file
    set columns [lrepeat [expr {$count + 1}] {}]
    set rows 0
    foreach row [split $text \n] {
        if {[string trim $row] eq ""} continue
        if {[llength $row] != 2 * $count} {fail "$path: expected [expr {2 * $count}] columns, got [llength $row]"}
        foreach value $row {
            if {![string is double -strict $value]} {fail "$path: not a number: $value"}
        }
        lset columns 0 end+1 [lindex $row 0]
        for {set k 0} {$k < $count} {incr k} {
            lset columns [expr {$k + 1}] end+1 [lindex $row [expr {2 * $k + 1}]]
        }
        incr rows
    }
    if {$rows < 10} {fail "$path: only $rows rows"}
    return $columns
}

# First time after start at which a signal crosses level in the given direction
proc crossing {time signal level direction start} {
    set n [llength $time]
    for {set k 1} {$k < $n} {incr k} {
        set t1 [lindex $time $k]
        if {$t1 < $start} continue
        set v0 [expr {[lindex $signal [expr {$k - 1}]] - $level}]
        set v1 [expr {[lindex $signal $k] - $level}]
        if {($direction eq "rise" && $v0 < 0 && $v1 >= 0) || ($direction eq "fall" && $v0 > 0 && $v1 <= 0)} {
            set t0 [lindex $time [expr {$k - 1}]]
            return [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1)}]
        }
    }
    return {}
}

proc value_at {time signal at} {
    set n [llength $time]
    for {set k 1} {$k < $n} {incr k} {
        set t1 [lindex $time $k]
        if {$t1 >= $at} {
            set t0 [lindex $time [expr {$k - 1}]]
            set v0 [lindex $signal [expr {$k - 1}]]
            set v1 [lindex $signal $k]
            if {$t1 == $t0} {return $v1}
            return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
        }
    }
    fail "time $at is past the end of the run"
}
