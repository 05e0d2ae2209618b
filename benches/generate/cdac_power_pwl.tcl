set T [expr {50.0/12}]
set patterns {{1 0 1 0 1 0 1 0} {0 1 1 0 0 1 0 1}}
set tr 0.1
# line roles
proc role {line} {
    if {$line >= 3} {return [expr {$line % 2 == 0 ? "a" : "b"}]}
    return mono
}
proc decision {line} {
    if {$line >= 3} {return [expr {$line % 2 == 0 ? (16 - $line) / 2 : (15 - $line) / 2}]}
    if {$line == 2} {return 7}
    return 8
}
foreach side {p n} {
    foreach line {14 13 12 11 10 9 8 7 6 5 4 3 2 1} {
        set r [role $line]
        set idle [expr {$r eq "b" ? "{vdd}" : "0"}]
        set points [list 0 $idle]
        set k [decision $line]
        foreach d $patterns c {0 1} {
            set base [expr {$c * 50.0}]
            if {$k > 0} {
                set dk [lindex $d [expr {$k - 1}]]
                set higher [expr {($side eq "p" && $dk == 1) || ($side eq "n" && $dk == 0)}]
                set t [expr {$base + 10.4 + $T / 2 + ($k - 1) * $T + 1.4}]
                set new $idle
                if {$r eq "a" && $higher} {set new "{vdd}"}
                if {$r eq "b" && !$higher} {set new 0}
                if {$r eq "mono" && $higher} {set new "{vdd}"}
                if {$new ne $idle} {
                    set treset [expr {$base + 11.5 * $T}]
                    lappend points [format %.3fn $t] $idle [format %.3fn [expr {$t + $tr}]] $new \
                        [format %.3fn $treset] $new [format %.3fn [expr {$treset + $tr}]] $idle
                }
            }
        }
        puts "Va$side$line a$side$line 0 PWL([join $points { }])"
    }
}
