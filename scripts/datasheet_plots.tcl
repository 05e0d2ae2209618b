package require math::fourier

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_measure.tcl]

lassign $argv folder vcd label
if {$label eq ""} {
    puts stderr "usage: tclsh scripts/datasheet_plots.tcl MODEL_RUN_FOLDER VCD RUN_LABEL"
    exit 1
}
set work [file join $root build plots]
file mkdir $work
set stamp "written by scripts/datasheet_plots.tcl"

proc read_numbers {path} {
    set channel [open $path r]
    set values [regexp -all -inline {\S+} [read $channel]]
    close $channel
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$path holds '$value', not a number"
        }
    }
    return $values
}

proc write_columns {path args} {
    set channel [open $path w]
    foreach row [lindex $args 0] {
        puts $channel $row
    }
    close $channel
}

proc gnuplot {script png} {
    global stamp
    exec gnuplot << $script
    exec convert $png -set comment $stamp -strip $png
}

set terminal "set terminal pngcairo size 640,360 font 'DejaVu Sans,10'"

# TRANSFER, DNL AND INL
set levels [read_numbers [file join $folder ramp.levels]]
set codes [model_measure::read_codes [file join $folder ramp.codes]]
set lsb [expr {1.8 / 512}]
set step [expr {[lindex $levels 1] - [lindex $levels 0]}]
set linearity [model_measure::linearity [model_measure::transition_levels [lindex $levels 0] $step $codes]]

set rows {}
foreach level $levels code $codes {
    lappend rows "[expr {$level / $lsb}] $code"
}
write_columns [file join $work transfer.dat] $rows
gnuplot "$terminal
set output '[file join $root doc model_transfer.png]'
set title 'Transfer, model at tt ($label)'
set xlabel 'differential input (LSB from mid-scale, 1 LSB = 3.52 mV)'
set ylabel 'code'
set grid
set key off
set xrange \[-265:265\]
set yrange \[-10:521\]
plot '[file join $work transfer.dat]' using 1:2 with steps lw 1.5
" [file join $root doc model_transfer.png]

set rows {}
set code 1
foreach dnl [dict get $linearity dnl] inl [lrange [dict get $linearity inl] 0 end-1] {
    lappend rows "$code $dnl $inl"
    incr code
}
write_columns [file join $work linearity.dat] $rows
gnuplot "$terminal
set output '[file join $root doc model_linearity.png]'
set multiplot layout 2,1 title 'DNL and INL, model at tt ($label)'
set grid
set key off
set xrange \[0:511\]
set ylabel 'DNL (LSB)'
set yrange \[-0.6:0.6\]
plot '[file join $work linearity.dat]' using 1:2 with impulses
set xlabel 'code'
set ylabel 'INL (LSB)'
set yrange \[-0.5:0.5\]
plot '[file join $work linearity.dat]' using 1:3 with lines lw 1.5
unset multiplot
" [file join $root doc model_linearity.png]

# SPECTRUM
# 1024 coherent samples, so no window. Full scale is a 256-code amplitude.
set sine [model_measure::read_codes [file join $folder sine.codes]]
set count [llength $sine]
set mean [expr {[tcl::mathop::+ {*}$sine] / double($count)}]
set spectrum [math::fourier::dft [lmap value $sine { list [expr {$value - $mean}] 0.0 }]]
set rows {}
for {set bin 1} {$bin <= $count / 2} {incr bin} {
    lassign [lindex $spectrum $bin] real imaginary
    set magnitude [expr {2.0 * hypot($real, $imaginary) / $count / 256.0}]
    set frequency [expr {$bin * 20.0 / $count}]
    lappend rows "$frequency [expr {20.0 * log10(max($magnitude, 1e-9))}]"
}
write_columns [file join $work spectrum.dat] $rows
set fit [model_measure::sine_fit $sine 509]
gnuplot "$terminal
set output '[file join $root doc model_spectrum.png]'
set title sprintf('Spectrum of a 9.94 MHz sine at -0.5 dBFS, model at tt with noise ($label), SNDR %.1f dB', [dict get $fit sndr_db])
set xlabel 'frequency (MHz)'
set ylabel 'dBFS'
set grid
set key off
set xrange \[0:10\]
set yrange \[-110:0\]
plot '[file join $work spectrum.dat]' using 1:(-110):(0):(\$2 + 110) with vectors nohead
" [file join $root doc model_spectrum.png]

# TIMING
# One conversion from the model's trace: the controller's own signals and
# the comparator clock of its analog front
proc read_vcd {path names} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set codes [dict create]
    foreach {whole width code name} [regexp -all -inline {\$var wire (\d+) (\S+) (\S+)} $text] {
        if {$name in $names && ![dict exists $codes $code]} {
            dict set codes $code $name
        }
    }
    foreach name $names {
        if {$name ni [dict values $codes]} {
            error "$path has no signal $name"
        }
    }
    set changes [dict create]
    set time 0
    foreach line [split $text \n] {
        if {[regexp {^#(\d+)} $line -> time]} {
            continue
        }
        if {[regexp {^([01xz])(\S+)$} $line -> value code] && [dict exists $codes $code]} {
            dict lappend changes [dict get $codes $code] [list $time $value]
        } elseif {[regexp {^b([01xz]+) (\S+)$} $line -> value code] && [dict exists $codes $code]} {
            dict lappend changes [dict get $codes $code] [list $time $value]
        }
    }
    return $changes
}

set changes [read_vcd $vcd {clk sample clkc code done}]

# The model's controller has no delay, so each output is drawn at the routed
# flow's typical-corner delay: the tree to the line latches for its CLK edge,
# then the output's own delay, in fs like the VCD.
source [file join $root scripts ctrl_delays.tcl]
set flow [ctrl_delays::read_include [file join $root benches ctrl_delays.spice]]
proc flow_delay {flow name edge value} {
    if {$name eq "code"} {
        set own [expr {max([dict get $flow typ_code_rise], [dict get $flow typ_code_fall])}]
    } else {
        set own [dict get $flow typ_${name}_[expr {$value eq "1" ? "rise" : "fall"}]]
    }
    return [expr {round(([dict get $flow typ_tree_$edge] + $own) * 1e6)}]
}
set launch {sample fall clkc {} code fall done rise}
dict for {name edge} $launch {
    set moved {}
    foreach change [dict get $changes $name] {
        lassign $change time value
        set from [expr {$edge ne "" ? $edge : ($value eq "1" ? "rise" : "fall")}]
        lappend moved [list [expr {$time + [flow_delay $flow $name $from $value]}] $value]
    }
    dict set changes $name $moved
}
# The second conversion: from the rise of its SAMPLE to just past its DONE
set sample_rises [lmap change [dict get $changes sample] { if {[lindex $change 1] ne "1"} continue; lindex $change 0 }]
set done_rises [lmap change [dict get $changes done] { if {[lindex $change 1] ne "1"} continue; lindex $change 0 }]
set start [lindex $sample_rises 1]
set stop [expr {[lindex $done_rises 1] + 8000000}]
set scale 1e-6                     ;# fs to ns

set signals {clk sample clkc done}
set index 0
foreach name $signals {
    set rows {}
    set level 0
    foreach change [dict get $changes $name] {
        lassign $change time value
        if {$time <= $start} {
            set level [expr {$value eq "1"}]
            continue
        }
        if {$time > $stop} {
            break
        }
        if {![llength $rows]} {
            lappend rows "0 [expr {$level * 0.7 - 1.2 * $index}]"
        }
        lappend rows "[expr {($time - $start) * $scale}] [expr {$level * 0.7 - 1.2 * $index}]"
        set level [expr {$value eq "1"}]
        lappend rows "[expr {($time - $start) * $scale}] [expr {$level * 0.7 - 1.2 * $index}]"
    }
    if {![llength $rows]} {
        lappend rows "0 [expr {$level * 0.7 - 1.2 * $index}]"
    }
    lappend rows "[expr {($stop - $start) * $scale}] [expr {$level * 0.7 - 1.2 * $index}]"
    write_columns [file join $work timing_$name.dat] $rows
    incr index
}
set labels ""
set rows {}
set previous 0
foreach change [dict get $changes code] {
    lassign $change time value
    if {$time > $stop} {
        break
    }
    set time [expr {max(0, ($time - $start) * $scale)}]
    lappend rows $time
    set code [expr "0b$value"]
    append labels "set label '$code' at [expr {$time + 1.2}],[expr {-1.2 * $index + 0.35}]\n"
}
set bus_y [expr {-1.2 * $index}]
set arrows ""
foreach time $rows {
    append arrows "set arrow from $time,[expr {$bus_y}] to $time,[expr {$bus_y + 0.7}] nohead\n"
}
gnuplot "set terminal pngcairo size 720,300 font 'DejaVu Sans,10'
set output '[file join $root doc timing.png]'
set title 'One conversion, model at tt with the typical delays of the routed controller ($label)'
set xlabel 'time from SAMPLE rising (ns)'
set ytics ('CLK' 0.35, 'SAMPLE' -0.85, 'CLKC' -2.05, 'DONE' -3.25, 'CODE' [expr {$bus_y + 0.35}])
set yrange \[[expr {$bus_y - 0.3}]:1\]
set xrange \[0:[expr {($stop - $start) * $scale}]\]
set grid xtics
set xtics 4.1667
set format x '%.0f'
set key off
set arrow from 0,$bus_y to [expr {($stop - $start) * $scale}],$bus_y nohead
set arrow from 0,[expr {$bus_y + 0.7}] to [expr {($stop - $start) * $scale}],[expr {$bus_y + 0.7}] nohead
$arrows
$labels
plot for \[name in '[join $signals { }]'\] '[file join $work timing_]'.name.'.dat' using 1:2 with lines lw 1.5
" [file join $root doc timing.png]

puts "wrote doc/model_transfer.png, doc/model_linearity.png, doc/model_spectrum.png and doc/timing.png"
