# Writes the comparator records that tests/model_blocks.test reads: tclsh tests/cases/make_block_cases.tcl

set here [file dirname [file normalize [info script]]]
set period 4.1667e-9
set high 2.0833e-9
set edge 200e-12
set step 100e-12
set supply 1.8

# CLKC rises at k*period with its half swing edge/2 later. The output of
# each decision (1 for OUTP, -1 for OUTN) passes half the supply delay after
# the start of the rise, holds until CLKC is low and then returns, and the
# latch node passes 0.2 V at wake. Every crossing lies on a straight piece.
proc comparator_rows {inputs decisions delays wake} {
    global period high edge step supply
    set count [llength $inputs]
    set rows {}
    set total [expr {$count * $period}]
    for {set index 0} {$index * $step <= $total + 1e-15} {incr index} {
        set time [expr {$index * $step}]
        set cycle [expr {min($count - 1, int(floor($time / $period)))}]
        set phase [expr {$time - $cycle * $period}]
        set input [lindex $inputs $cycle]
        set delay [lindex $delays $cycle]
        set decision [lindex $decisions $cycle]

        if {$phase < $edge} {
            set clock [expr {$supply * $phase / $edge}]
        } elseif {$phase < $high} {
            set clock $supply
        } elseif {$phase < $high + $edge} {
            set clock [expr {$supply * (1 - ($phase - $high) / $edge)}]
        } else {
            set clock 0.0
        }

        if {$phase < $high + $edge} {
            set swing [expr {$supply * (0.5 + ($phase - $delay) / $edge)}]
        } else {
            set swing [expr {$supply * (1 - ($phase - $high - $edge) / $edge)}]
        }
        set swing [expr {min($supply, max(0.0, $swing))}]
        if {$decision > 0} {
            set outp $swing
            set outn 0.0
        } else {
            set outp 0.0
            set outn $swing
        }

        set latch 0.0
        if {$phase < $high} {
            set latch [expr {min($supply, max(0.0, 0.2 + ($phase - $wake) * 1e9))}]
        }
        lappend rows [list $time $input $outp $outn $clock $latch]
    }
    return $rows
}

proc record_lines {rows columns} {
    lmap row $rows {join [lmap column $columns {format %.6e [lindex $row $column]}] " "}
}

proc write_record {name names lines} {
    global here
    set channel [open [file join $here $name] w]
    puts $channel "# Written by tests/cases/make_block_cases.tcl"
    puts $channel " [join $names " "]"
    puts $channel [join $lines \n]
    close $channel
}

set staircase {time vdiff v(outp) v(outn) v(clkc)}

# STAIRCASE
# Seven levels 0.1 mV apart from 0.9 mV, flipping between 1.2 and 1.3 mV.
# The first decision, off the staircase at 1.0 mV, goes to OUTP.
set inputs {1.0e-3}
set decisions {1}
for {set k 1} {$k <= 7} {incr k} {
    set input [expr {(0.8 + 0.1 * $k) * 1e-3}]
    lappend inputs $input
    lappend decisions [expr {$input > 1.25e-3 ? 1 : -1}]
}
set lines [record_lines [comparator_rows $inputs $decisions [lrepeat 8 0.55e-9] 0.35e-9] {0 1 2 3 4}]
write_record block_staircase.txt $staircase $lines

# The same with a line cut short halfway down
set middle [expr {[llength $lines] / 2}]
lset lines $middle [string range [lindex $lines $middle] 0 30]
write_record block_staircase_garbled.txt $staircase $lines

# DECISION RUN
# Two decisions at +1.76 mV, crossing 0.47 ns and then 0.42 ns after CLKC's half swing
set rows [comparator_rows {1.76e-3 1.76e-3} {1 1} {0.57e-9 0.52e-9} 0.33e-9]
write_record block_decision.txt [list {*}$staircase v(xdut.xa)] [record_lines $rows {0 1 2 3 4 5}]

# The same with the slower decision last, 0.37 ns and then 0.47 ns
set slow [comparator_rows {1.76e-3 1.76e-3} {1 1} {0.47e-9 0.57e-9} 0.33e-9]
write_record block_decision_slow.txt [list {*}$staircase v(xdut.xa)] [record_lines $slow {0 1 2 3 4 5}]

# A record that stops after three rows
write_record block_short.txt $staircase [lrange [record_lines $rows {0 1 2 3 4}] 0 2]
