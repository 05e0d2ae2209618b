set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set deck [file join $root benches cdac_power.sp]
set T [expr {50.0/12}]
set patterns {{1 0 1 0 1 0 1 0} {0 1 1 0 0 1 0 1}}
set tr 0.1

# LINE ROLES
proc role {line} {
    if {$line >= 3} {return [expr {$line % 2 == 0 ? "a" : "b"}]}
    return mono
}
proc decision {line} {
    if {$line >= 3} {return [expr {$line % 2 == 0 ? (16 - $line) / 2 : (15 - $line) / 2}]}
    if {$line == 2} {return 7}
    return 8
}

# SOURCES
# Every cell input is low in the sampling state. The b halves sit behind inverting
# cells, so their inputs rise where their plates fall to ground.
set sources {}
foreach side {p n} {
    foreach line {14 13 12 11 10 9 8 7 6 5 4 3 2 1} {
        set r [role $line]
        set points [list 0 0]
        set k [decision $line]
        foreach d $patterns c {0 1} {
            set base [expr {$c * 50.0}]
            set dk [lindex $d [expr {$k - 1}]]
            set higher [expr {($side eq "p" && $dk == 1) || ($side eq "n" && $dk == 0)}]
            if {($r eq "b") == $higher} continue
            set t [expr {$base + 10.4 + $T / 2 + ($k - 1) * $T + 1.4}]
            set treset [expr {$base + 11.5 * $T}]
            lappend points [format %.3fn $t] 0 [format %.3fn [expr {$t + $tr}]] "{vdd}" \
                [format %.3fn $treset] "{vdd}" [format %.3fn [expr {$treset + $tr}]] 0
        }
        lappend sources "Va$side$line a$side$line 0 PWL([join $points { }])"
    }
}

# DECK
# The source lines are replaced where they stand, and every one must be found once.
set file [open $deck r]
set lines [split [read -nonewline $file] \n]
close $file
set found 0
set out {}
foreach line $lines {
    if {[regexp {^Va([pn])([0-9]+) } $line -> side number]} {
        set index [lsearch -glob $sources "Va$side$number *"]
        if {$index < 0} {error "$deck: no source for Va$side$number"}
        lappend out [lindex $sources $index]
        incr found
    } else {
        lappend out $line
    }
}
if {$found != [llength $sources]} {error "$deck: found $found of [llength $sources] source lines"}
set file [open $deck w]
puts $file [join $out \n]
close $file
