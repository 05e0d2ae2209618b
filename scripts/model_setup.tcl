namespace eval model_setup {}

proc model_setup::run_folder {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set: the model runs under signoff, once a corner and sample"
        }
    }
    return $env(SIGNOFF_DIR)
}

# The model is built by make, once, and never here
proc model_setup::model_binary {root} {
    set binary [file join $root build model model_run]
    if {![file executable $binary]} {
        error "no model at $binary: run make first"
    }
    return $binary
}

proc model_setup::sample_seed {} {
    global env
    set seed 0
    if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
        set seed $env(SIGNOFF_SEED)
        if {![string is integer -strict $seed]} {
            error "SIGNOFF_SEED is '$seed', not a number"
        }
    }
    return [expr {$seed + 1}]
}

# LOGIC DELAY
# From a comparator output to a driver gate: the input bridge, the
# controller's d_cosim delay, the line buffers and the output bridge's half
# edge, as the benches have them
proc model_setup::logic_delay {root} {
    set text ""
    foreach name {sar9_harness.spice sar9_controller.spice} {
        set channel [open [file join $root benches $name] r]
        append text [read $channel]
        close $channel
    }
    set path "benches/sar9_harness.spice and benches/sar9_controller.spice"
    if {![regexp {d_cosim\([^)]*delay=([0-9.]+)n} $text -> cosim]} {
        error "no d_cosim delay in $path"
    }
    if {![regexp {adc_bridge\([^)]*rise_delay=([0-9.]+)p} $text -> bridge]} {
        error "no input bridge delay in $path"
    }
    if {![regexp {d_buffer\([^)]*rise_delay=([0-9.]+)n} $text -> line]} {
        error "no line buffer delay in $path"
    }
    if {![regexp {dac_bridge\([^)]*t_rise=([0-9.]+)p} $text -> edge]} {
        error "no output bridge edge in $path"
    }
    return [expr {$cosim * 1e-9 + $bridge * 1e-12 + $line * 1e-9 + $edge * 0.5e-12}]
}

# Block runs of this corner and sample through signoff's header and cells,
# with the benches' own logic delay
proc model_setup::block_run {root folder} {
    global env
    return [block_params $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $folder [logic_delay $root]]
}

# The dc8 deck's nine differential inputs, the first after reset
proc model_setup::dc8_levels {root} {
    set channel [open [file join $root benches dc8.sp] r]
    set deck [read $channel]
    close $channel
    set levels {}
    for {set index 0} {$index <= 8} {incr index} {
        if {![regexp "\\mcode$index=(\[0-9.\]+)" $deck -> code]} {
            error "benches/dc8.sp has no code$index"
        }
        lappend levels [expr {($code - 256) * 1.8 / 512}]
    }
    return $levels
}

# PARAMETERS
proc model_setup::write_parameters {path parameters noise seed} {
    global env
    set channel [open $path w]
    set grid [dict get $parameters decide_grid_s]
    set index 0
    foreach decide $grid {
        puts $channel "decide_grid_$index $decide"
        incr index
    }
    for {set line 1} {$line <= 14} {incr line} {
        foreach name [list step_p_$line step_n_$line] {
            puts $channel "$name [dict get $parameters $name]"
        }
        for {set index 0} {$index < [llength $grid]} {incr index} {
            foreach side {p n} {
                puts $channel "settled_$side $line $index [dict get $parameters settled_${side}_${line}_$index]"
            }
        }
    }
    set index 0
    foreach coefficient [dict get $parameters sampler_coefficients] {
        puts $channel "sampler_$index $coefficient"
        incr index
    }
    if {$index != 7} {
        error "the sampler fit has $index coefficients, expected 7"
    }
    foreach name {ct_p_f ct_n_f offset_v noise_v t_decide_s tau_s v_unresolved_v} {
        puts $channel "$name [dict get $parameters $name]"
    }
    puts $channel "temperature_c $env(SIGNOFF_TEMP)"
    puts $channel "noise_on $noise"
    puts $channel "seed $seed"
    close $channel
}

proc model_setup::print_parameters {parameters} {
    set settled 1.0
    for {set line 1} {$line <= 14} {incr line} {
        set settled [expr {min($settled, [dict get $parameters settled_p_$line], [dict get $parameters settled_n_$line])}]
    }
    puts "settled_min = [format %.5f $settled]"
    puts "offset_mv = [format %.4f [expr {[dict get $parameters offset_v] * 1e3}]]"
    puts "noise_mv = [format %.4f [expr {[dict get $parameters noise_v] * 1e3}]]"
    puts "vref_droop_mv = [format %.4f [dict get $parameters vref_droop_mv]]"
    puts "sampler_residual_uv = [format %.3f [expr {[dict get $parameters sampler_residual_v] * 1e6}]]"
    puts "ct_ff = [format %.2f [expr {[dict get $parameters ct_p_f] * 1e15}]]"
}

# CONVERSIONS
proc model_setup::run {binary folder name arguments} {
    set codes [file join $folder $name.codes]
    file delete $codes
    set log [file join $folder $name.log]
    if {[catch {exec $binary +params=[file join $folder $name.params] +codes=$codes {*}$arguments > $log 2>@1} message]} {
        error "the model failed on $name: $message (see $log)"
    }
    return [model_measure::read_codes $codes]
}

proc model_setup::convert {binary folder name levels} {
    set path [file join $folder $name.levels]
    set channel [open $path w]
    foreach level $levels {
        puts $channel [format %.9f $level]
    }
    close $channel
    set codes [run $binary $folder $name [list +levels=$path]]
    if {[llength $codes] != [llength $levels]} {
        error "the model gave [llength $codes] codes for [llength $levels] levels on $name"
    }
    return $codes
}

proc model_setup::convert_sine {binary folder name count cycles amplitude} {
    set codes [run $binary $folder $name [list +sine=$count +cycles=$cycles +amplitude=$amplitude]]
    if {[llength $codes] != $count} {
        error "the model gave [llength $codes] codes for $count samples on $name"
    }
    return $codes
}

# tclsh scripts/model_setup.tcl dc8-levels prints the dc8 inputs, one a line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argv ne "dc8-levels"} {
        puts stderr "usage: tclsh scripts/model_setup.tcl dc8-levels"
        exit 1
    }
    foreach level [model_setup::dc8_levels [file dirname [file dirname [file normalize [info script]]]]] {
        puts [format %.9f $level]
    }
}
