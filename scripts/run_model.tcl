set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_measure.tcl]
source [file join $root scripts model_setup.tcl]
source [file join $root model blocks.tcl]

set folder [model_setup::run_folder]
set binary [model_setup::model_binary $root]

# BLOCK RUNS
set parameters [model_setup::block_run $root $folder]
set seed [model_setup::sample_seed]

# Each gain step converts a ramp, a sine and its two ends with its own
# parameters. The 0 dB step's figures keep their plain names.
for {set step 0} {$step < 4} {incr step} {
    set suffix [expr {$step ? "_g$step" : ""}]
    set full_scale [model_setup::full_scale $step]
    set lsb [expr {2.0 * $full_scale / 512}]

    # RAMP
    # 64 steps a code with noise off, from past -FS to past +FS
    set ramp_step [expr {$lsb / 64}]
    set start [expr {-1.0333 * $full_scale}]
    set count [expr {int(round(-2.0 * $start / $ramp_step)) + 1}]
    set levels {}
    for {set index 0} {$index < $count} {incr index} {
        lappend levels [expr {$start + $index * $ramp_step}]
    }
    model_setup::write_parameters [file join $folder ramp$suffix.params] $parameters 0 $seed $step
    set ramp_codes [model_setup::convert $binary $folder ramp$suffix $levels $step]
    set linearity [model_measure::linearity [model_measure::transition_levels $start $ramp_step $ramp_codes]]

    # ENDS
    # +-0.97 of the step's full scale with the sample's offset, noise off
    model_setup::write_parameters [file join $folder ends$suffix.params] $parameters 0 $seed $step
    set ends [model_setup::convert $binary $folder ends$suffix [list [expr {-0.97 * $full_scale}] [expr {0.97 * $full_scale}]] $step]

    # SINE
    # 1024 conversions of 509 cycles (9.94 MHz at 20 MS/s), -0.5 dBFS, noise on
    set amplitude [expr {$full_scale * pow(10, -0.5 / 20)}]
    model_setup::write_parameters [file join $folder sine$suffix.params] $parameters 1 $seed $step
    set sine_codes [model_setup::convert_sine $binary $folder sine$suffix 1024 509 $amplitude $step]
    set fit [model_measure::sine_fit $sine_codes 509]

    # FIGURES
    puts "dnl_max_lsb$suffix = [format %.4f [dict get $linearity dnl_max_lsb]]"
    puts "inl_max_lsb$suffix = [format %.4f [dict get $linearity inl_max_lsb]]"
    puts "sndr_db$suffix = [format %.3f [dict get $fit sndr_db]]"
    puts "code_width_mv$suffix = [format %.5f [expr {[dict get $linearity width] * 1e3}]]"
    lassign $ends low high
    puts "end_low_g$step = $low"
    puts "end_high_g$step = $high"
    puts "end_room_codes_g$step = [expr {min($low - 1, 510 - $high)}]"
}
model_setup::print_parameters $parameters
