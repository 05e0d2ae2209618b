lassign $argv dir tau_ns skew_ns

# The tops settle with tau_ns from the earlier input edge (50 % at 2.05 ns), and
# line 14's edge comes skew_ns after line 13's (before, where negative).
set tau [expr {$tau_ns * 1e-9}]
set skew [expr {$skew_ns * 1e-9}]
set vdd 1.8
set edge13 2.05e-9
set edge14 [expr {$edge13 + $skew}]
set edge [expr {min($edge13, $edge14)}]

proc ramp {t mid rising} {
    set x [expr {($t - ($mid - 50e-12)) / 100e-12}]
    set x [expr {$x < 0 ? 0.0 : ($x > 1 ? 1.0 : $x)}]
    return [expr {$rising ? 1.8 * $x : 1.8 * (1 - $x)}]
}

proc pulse {t start area} {
    # triangle of 200 ps base with the given area
    set x [expr {$t - $start}]
    if {$x < 0 || $x > 200e-12} {return 0.0}
    set peak [expr {$area / 100e-12}]
    return [expr {$x < 100e-12 ? $peak * $x / 100e-12 : $peak * (200e-12 - $x) / 100e-12}]
}

# The run at VREFL steps by 1/sqrt(2) of the run at VREF, rail dip included.
proc write_step {path scale count} {
    global edge edge13 edge14 tau
    set step [open $path w]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * 10e-12}]
        set settled [expr {$t < $edge ? 0.0 : 1 - exp(-($t - $edge) / $tau)}]
        set topp [expr {0.9 - 0.2 * $scale * $settled}]
        set topn [expr {0.9 + 0.2 * $scale * $settled}]
        set rail [expr {$t < $edge ? 0.9 * $scale : (0.9 - 0.004 * exp(-($t - $edge) / 2e-9)) * $scale}]
        set inp14 [ramp $t $edge14 1]
        set inn13 [ramp $t $edge13 0]
        set inp12 [ramp $t 10.6e-9 1]
        puts $step [join [list $t $topp $t $topn $t $rail $t $inp14 $t $inn13 $t $inp12] " "]
    }
    close $step
}
write_step [file join $dir step_vref.txt] 1.0 1850
write_step [file join $dir step_vrefl.txt] [expr {1 / sqrt(2)}] 1250

set array [open [file join $dir array.txt] w]
for {set k 0} {$k <= 1850} {incr k} {
    set t [expr {$k * 10e-12}]

    # whole-array step at 14 ns: bottom plates 0 to 0.9 V, tops by 0.99 of that
    set up [expr {$t < 14.05e-9 ? 0.0 : 1 - exp(-($t - 14.05e-9) / 0.2e-9)}]
    set row [list $t [expr {0.45 + 0.891 * $up}] $t [expr {0.9 * $up}] $t [ramp $t 14.05e-9 0]]
    foreach line {14 13 12 11 10 9 8 7 6 5 4 3 2 1} {
        # line k draws (10 k + 10) fF times vdd
        lappend row $t [expr {-[pulse $t 14.0e-9 [expr {(10 * $line + 10) * 1e-15 * $vdd}]]}]
    }
    puts $array [join $row " "]
}
close $array
