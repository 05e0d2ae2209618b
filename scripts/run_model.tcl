set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_measure.tcl]
source [file join $root scripts model_setup.tcl]
source [file join $root model blocks.tcl]

set folder [model_setup::run_folder]
set binary [model_setup::model_binary $root]

# BLOCK RUNS
set parameters [model_setup::block_run $root $folder]
set seed [model_setup::sample_seed]

# RAMP
# 64 steps a code with noise off, from past -FS to past +FS
set lsb [expr {1.8 / 512}]
set step [expr {$lsb / 64}]
set start -0.93
set count [expr {int(round(1.86 / $step)) + 1}]
set levels {}
for {set index 0} {$index < $count} {incr index} {
    lappend levels [expr {$start + $index * $step}]
}
model_setup::write_parameters [file join $folder ramp.params] $parameters 0 $seed
set ramp_codes [model_setup::convert $binary $folder ramp $levels]
set linearity [model_measure::linearity [model_measure::transition_levels $start $step $ramp_codes]]

# SINE
# 1024 conversions of 509 cycles (9.94 MHz at 20 MS/s), -0.5 dBFS, noise on
set amplitude [expr {0.9 * pow(10, -0.5 / 20)}]
model_setup::write_parameters [file join $folder sine.params] $parameters 1 $seed
set sine_codes [model_setup::convert_sine $binary $folder sine 1024 509 $amplitude]
set fit [model_measure::sine_fit $sine_codes 509]

# FIGURES
puts "dnl_max_lsb = [format %.4f [dict get $linearity dnl_max_lsb]]"
puts "inl_max_lsb = [format %.4f [dict get $linearity inl_max_lsb]]"
puts "sndr_db = [format %.3f [dict get $fit sndr_db]]"
puts "code_width_mv = [format %.5f [expr {[dict get $linearity width] * 1e3}]]"
model_setup::print_parameters $parameters
