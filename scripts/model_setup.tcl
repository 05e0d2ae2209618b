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
# The flow's delay from OUTP or OUTN to a DAC line's kit cell, port to port,
# is the whole logic delay of the loop. The benches pick the slow, typical or
# fast figure from the supply, and so does the model.
proc model_setup::controller_delays {path} {
    if {![file readable $path]} {
        error "no controller delays at $path: the routed flow writes them"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set statements {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $statements] > 0} {
            lset statements end 1 "[lindex $statements end 1] [string range $line 1 end]"
        } elseif {[regexp -nocase {^\.param\s+(.*)$} $line -> body]} {
            lappend statements [list $number $body]
        } else {
            error "line $number of $path is not a .param line: $line"
        }
    }

    set values [dict create]
    foreach statement $statements {
        lassign $statement number body
        set body [string trim $body]
        while {$body ne ""} {
            if {![regexp {^([A-Za-z_]\w*)\s*=\s*(\{[^\}]*\}|[^\s\{\}=]+)\s*(.*)$} $body -> name value body]} {
                error "line $number of $path does not parse at '$body'"
            }
            if {[dict exists $values $name]} {
                error "$path sets $name twice"
            }
            if {[string index $value 0] ne "\{"} {
                set number [spice_number $value]
                if {$number eq ""} {
                    error "$path sets $name to '$value', not a number"
                }
                set value $number
            }
            dict set values $name $value
        }
    }
    return $values
}

# A SPICE number with an optional scale factor (1.2n, 1.2e-9), or "" for anything else
proc model_setup::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?$} $text -> mantissa scale]} {
        return ""
    }
    if {$scale eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $scale]]}]
}

proc model_setup::delay_group {supply} {
    if {$supply < 1.75} {
        return slow
    } elseif {$supply < 1.85} {
        return typ
    }
    return fast
}

proc model_setup::logic_delay {path supply} {
    if {![string is double -strict $supply] || $supply <= 0} {
        error "the supply '$supply' is not a voltage"
    }
    set values [controller_delays $path]
    set group [delay_group $supply]
    set delays {}
    foreach edge {rise fall} {
        set name ctrl_${group}_line_$edge
        if {![dict exists $values $name]} {
            error "$path sets no $name"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || $value <= 0 || $value > 10e-9} {
            error "$path sets $name to $value, not a delay in seconds"
        }
        lappend delays $value
    }
    return [tcl::mathfunc::max {*}$delays]
}

# The run's supply: SIGNOFF_VDD, or the header's vdd outside signoff
proc model_setup::supply {header} {
    global env
    if {[info exists env(SIGNOFF_VDD)] && $env(SIGNOFF_VDD) ne ""} {
        if {![string is double -strict $env(SIGNOFF_VDD)]} {
            error "SIGNOFF_VDD is '$env(SIGNOFF_VDD)', not a voltage"
        }
        return $env(SIGNOFF_VDD)
    }
    return [dict get [blocks::header_parameters $header] vdd]
}

# Block runs of this corner and sample through signoff's header and cells,
# with the controller's delay at the run's supply
proc model_setup::block_run {root folder} {
    global env
    set delay [logic_delay [file join $root benches ctrl_delays.spice] [supply $env(SIGNOFF_HEADER)]]
    return [block_params $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $folder $delay]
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
# A parameter file serves one gain step, whose DAC steps and rail it carries
proc model_setup::write_parameters {path parameters noise seed {step 0}} {
    global env
    set steps [dict get $parameters gain_steps]
    if {![dict exists $steps $step]} {
        error "the block runs give no gain step $step"
    }
    set values [dict get $steps $step]
    set channel [open $path w]
    set grid [dict get $parameters decide_grid_s]
    set index 0
    foreach decide $grid {
        puts $channel "decide_grid_$index $decide"
        incr index
    }
    for {set line 1} {$line <= 14} {incr line} {
        foreach name [list step_p_$line step_n_$line stepb_p_$line stepb_n_$line] {
            puts $channel "$name [dict get $values $name]"
        }
        for {set index 0} {$index < [llength $grid]} {incr index} {
            foreach side {p n} {
                puts $channel "settled_$side $line $index [dict get $values settled_${side}_${line}_$index]"
            }
        }
    }
    set index 0
    foreach coefficient [dict get $parameters sampler_coefficients] {
        puts $channel "sampler_$index $coefficient"
        incr index
    }
    if {$index != 8} {
        error "the sampler fit has $index coefficients, expected 8"
    }
    foreach name {ct_p_f ct_n_f offset_v noise_v t_decide_s tau_s v_unresolved_v} {
        puts $channel "$name [dict get $parameters $name]"
    }
    puts $channel "low_reference [dict get $values low_reference]"
    puts $channel "temperature_c $env(SIGNOFF_TEMP)"
    puts $channel "noise_on $noise"
    puts $channel "seed $seed"
    close $channel
}

# The rail's droop at the first decision is given in each step's LSB
proc model_setup::print_parameters {parameters} {
    set steps [dict get $parameters gain_steps]
    set settled 1.0
    dict for {step values} $steps {
        for {set line 1} {$line <= 14} {incr line} {
            set settled [expr {min($settled, [dict get $values settled_p_$line], [dict get $values settled_n_$line])}]
        }
    }
    puts "settled_min = [format %.5f $settled]"
    puts "offset_mv = [format %.4f [expr {[dict get $parameters offset_v] * 1e3}]]"
    puts "noise_mv = [format %.4f [expr {[dict get $parameters noise_v] * 1e3}]]"
    dict for {step values} $steps {
        set lsb_mv [expr {2e3 * [full_scale $step] / 512}]
        puts "rail_droop_lsb_g$step = [format %.4f [expr {[dict get $values vref_droop_mv] / $lsb_mv}]]"
    }
    puts "sampler_residual_uv = [format %.3f [expr {[dict get $parameters sampler_residual_v] * 1e6}]]"
    puts "ct_ff = [format %.2f [expr {[dict get $parameters ct_p_f] * 1e15}]]"
    puts "logic_delay_ns = [format %.4f [expr {[dict get $parameters t_logic_s] * 1e9}]]"
}

# Nominal full scale of each gain step, V differential peak
proc model_setup::full_scale {step} {
    set scales {0.9 0.636 0.45 0.318}
    if {![string is integer -strict $step] || $step < 0 || $step > 3} {
        error "'$step' is no gain step"
    }
    return [lindex $scales $step]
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

proc model_setup::convert {binary folder name levels {step 0}} {
    set path [file join $folder $name.levels]
    set channel [open $path w]
    foreach level $levels {
        puts $channel [format %.9f $level]
    }
    close $channel
    set codes [run $binary $folder $name [list +levels=$path +gain=$step]]
    if {[llength $codes] != [llength $levels]} {
        error "the model gave [llength $codes] codes for [llength $levels] levels on $name"
    }
    return $codes
}

proc model_setup::convert_sine {binary folder name count cycles amplitude {step 0}} {
    set codes [run $binary $folder $name [list +sine=$count +cycles=$cycles +amplitude=$amplitude +gain=$step]]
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
