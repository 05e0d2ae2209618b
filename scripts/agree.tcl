set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_measure.tcl]
source [file join $root scripts model_setup.tcl]
source [file join $root model blocks.tcl]

set folder [model_setup::run_folder]
set binary [model_setup::model_binary $root]

# INPUTS
# Taken from the deck, so that both sides convert exactly its levels
set levels [model_setup::dc8_levels $root]

# MODEL PARAMETERS
# The block runs also leave the run folder's .spiceinit
set parameters [model_setup::block_run $root $folder]

# TRANSISTORS
# Copies of the dc8 deck, its harness, the controller and its delays, with
# $ROOT filled in as signoff fills it for its own decks. ngspice reads $ROOT
# from the environment in .include but not inside d_cosim's library path.
foreach name {dc8.sp sar9_harness.spice sar9_controller.spice ctrl_delays.spice} {
    set channel [open [file join $root benches $name] r]
    set text [read $channel]
    close $channel
    set text [string map [list {$ROOT/benches/} $folder/ {$ROOT} $root] $text]
    set channel [open [file join $folder $name] w]
    puts -nonewline $channel $text
    close $channel
}
set kit [file join $folder dc8_kit_cells.spice]
blocks::kit_cells $kit [list [file join $root spice sar9_analog.spice] \
    {*}[lmap name {dc8.sp sar9_harness.spice sar9_controller.spice} {file join $folder $name}]]
blocks::wrap $folder agree_dc8 "sar9 agree: the dc8 deck on transistors" \
    [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $kit [file join $folder dc8.sp]]
blocks::simulate $folder agree_dc8 {dc8_events.txt dc8_inputs.txt dc8_tops.txt dc8_latches.txt}
if {[catch {exec tclsh [file join $root scripts dc8_post.tcl] $folder 2>@1} post]} {
    error "the dc8 post failed: $post"
}
set transistor_codes {}
for {set index 1} {$index <= 8} {incr index} {
    if {![regexp -line "^code_$index = (\\d+)$" $post -> code]} {
        error "the dc8 post printed no code_$index:\n$post"
    }
    lappend transistor_codes $code
}

# MODEL
model_setup::write_parameters [file join $folder dc8.params] $parameters 0 1
set model_codes [lrange [model_setup::convert $binary $folder dc8 $levels] 1 end]

# The post lists its codes by ascending input, and the deck's inputs ascend
# after the first, so the two lists pair up in order.
set sorted [lsort -real [lrange $levels 1 end]]
if {$sorted ne [lrange $levels 1 end]} {
    error "the deck's eight kept inputs do not ascend"
}

# FIGURES
set worst 0
for {set index 0} {$index < 8} {incr index} {
    set model [lindex $model_codes $index]
    set transistor [lindex $transistor_codes $index]
    puts "model_code_[expr {$index + 1}] = $model"
    puts "transistor_code_[expr {$index + 1}] = $transistor"
    set worst [expr {max($worst, abs($model - $transistor))}]
}
puts "code_diff_lsb = $worst"
