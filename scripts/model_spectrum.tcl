set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_measure.tcl]
source [file join $root scripts model_setup.tcl]
source [file join $root model blocks.tcl]

set folder [model_setup::run_folder]
set binary [model_setup::model_binary $root]
set parameters [model_setup::block_run $root $folder]
set seed [model_setup::sample_seed]
set amplitude [expr {0.9 * pow(10, -0.5 / 20)}]

foreach {name noise count cycles} {quiet64 0 64 31 noisy64 1 64 31 quiet1024 0 1024 509 noisy1024 1 1024 509} {
    model_setup::write_parameters [file join $folder $name.params] $parameters $noise $seed
    set codes [model_setup::convert_sine $binary $folder $name $count $cycles $amplitude]
    set fit [model_measure::sine_fit $codes $cycles]
    puts "sndr_${name}_db = [format %.3f [dict get $fit sndr_db]]"
}
