set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_measure.tcl]
source [file join $root scripts model_setup.tcl]

lassign $argv folder label
if {$label eq ""} {
    puts stderr "usage: tclsh scripts/gain_plot.tcl MODEL_RUN_FOLDER RUN_LABEL"
    exit 1
}
set binary [model_setup::model_binary $root]
set work [file join $root build plots gains]
file mkdir $work
set png [file join $root doc gain_steps_sndr.png]

# SWEEP
# Each step converts the model's near-Nyquist sine, noise on, from -60 dBFS of
# the 0 dB step up to -0.5 dBFS of its own full scale, in 3 dB steps.
set full_scale0 [model_setup::full_scale 0]
set curves {}
for {set step 0} {$step < 4} {incr step} {
    set suffix [expr {$step ? "_g$step" : ""}]
    set source [file join $folder sine$suffix.params]
    if {![file readable $source]} {
        error "no parameters at $source: run the model bench at tt first"
    }
    file copy -force $source [file join $work step$step.params]
    set top [expr {20 * log10([model_setup::full_scale $step] / $full_scale0) - 0.5}]
    set rows {}
    for {set level -60.0} {$level <= $top + 1e-9} {set level [expr {$level + 3.0}]} {
        set amplitude [expr {$full_scale0 * pow(10, $level / 20)}]
        set codes [model_setup::convert_sine $binary $work step$step 1024 509 $amplitude $step]
        lappend rows [list $level [dict get [model_measure::sine_fit $codes 509] sndr_db]]
    }
    set amplitude [expr {$full_scale0 * pow(10, $top / 20)}]
    set codes [model_setup::convert_sine $binary $work step$step 1024 509 $amplitude $step]
    lappend rows [list $top [dict get [model_measure::sine_fit $codes 509] sndr_db]]
    dict set curves $step $rows
    set channel [open [file join $work step$step.dat] w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# DYNAMIC RANGE
# From the largest input of the 0 dB step down to the input at which the
# +9 dB step's SNDR, carried from its lowest point at 1 dB per dB, reaches 0 dB
lassign [lindex [dict get $curves 3] 0] lowest sndr
set floor [expr {$lowest - $sndr}]
set largest [lindex [dict get $curves 0] end 0]
set range [expr {$largest - $floor}]
foreach step {0 1 2 3} {
    puts [format "step %d: peak SNDR %.2f dB at %.1f dBFS" $step \
        [lindex [dict get $curves $step] end 1] [lindex [dict get $curves $step] end 0]]
}
puts [format "dynamic range %.1f dB (0 dB SNDR at %.1f dBFS)" $range $floor]

# PLOT
set plot "set terminal pngcairo size 640,360 font 'DejaVu Sans,10'
set output '$png'
set title 'SNDR against input, model at tt, four gain steps ($label)'
set xlabel 'input amplitude (dBFS of the 0 dB step, 1.8 Vpp differential)'
set ylabel 'SNDR (dB)'
set grid
set key top left
set xrange \[-62:2\]
set yrange \[-5:60\]
set label 1 sprintf('dynamic range %.1f dB', $range) at graph 0.62, graph 0.1
plot '[file join $work step0.dat]' using 1:2 with linespoints title '0 dB', \\
     '[file join $work step1.dat]' using 1:2 with linespoints title '+3 dB', \\
     '[file join $work step2.dat]' using 1:2 with linespoints title '+6 dB', \\
     '[file join $work step3.dat]' using 1:2 with linespoints title '+9 dB'
"
exec gnuplot << $plot
exec convert $png -set comment "written by scripts/gain_plot.tcl" -strip $png
