#!/usr/bin/env tclsh

# TIMING OF ONE CORNER
# openroad runs this same file with FLOW_RESULTS, FLOW_LIBERTY and FLOW_SDC
# set, and FLOW_ACTIVITY and FLOW_SCOPE for the power, and it prints its
# figures as "figure NAME VALUE".
if {[namespace exists ::ord]} {
    read_liberty $env(FLOW_LIBERTY)
    read_db [file join $env(FLOW_RESULTS) 6_final.odb]
    read_sdc $env(FLOW_SDC)
    read_spef [file join $env(FLOW_RESULTS) 6_final.spef]
    set_propagated_clock [all_clocks]

    # POWER
    if {[info exists env(FLOW_ACTIVITY)]} {
        read_vcd -scope $env(FLOW_SCOPE) $env(FLOW_ACTIVITY)
        with_output_to_variable text { report_activity_annotation }
        puts $text
        if {![regexp -line {^\s*vcd\s+(\d+)} $text -> annotated]} {
            set annotated 0
        }
        puts "figure annotated $annotated of [llength [get_pins -hierarchical *]]"
        with_output_to_variable text { report_power }
        puts $text
        if {[regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $text -> total]} {
            puts "figure power $total"
        }
        exit
    }

    set half [expr {[get_property [get_clocks clk] period] / 2.0}]

    # Arrival at an object for one clock edge and one transition, the latest
    # of the object's pins, from report_arrival's "(clk ^) r min:max f min:max".
    # A clock pin takes the earliest, which is the tree's own path, since a
    # latch gate also sees the pointer's register through its AND.
    proc arrival {objects clock edge transition {bound max}} {
        set latest {}
        foreach object $objects {
            # with_output_to_variable runs its body in another namespace
            set ::arrival_object $object
            with_output_to_variable text { report_arrival -digits 5 $::arrival_object }
            set found 0
            foreach row [split $text \n] {
                if {[regexp {^\((\S+) ([v^])\) r (\S+):(\S+) f (\S+):(\S+)} $row -> name sign \
                        rise_min rise_max fall_min fall_max]
                        && $name eq $clock && $sign eq [expr {$edge eq "rise" ? "^" : "v"}]} {
                    set value [set ${transition}_$bound]
                    if {![string is double -strict $value]} {
                        error "no $transition arrival at [get_full_name $object] from $clock $edge"
                    }
                    if {$latest eq "" || $value > $latest} {
                        set latest $value
                    }
                    set found 1
                }
            }
            if {!$found} {
                error "no arrival at [get_full_name $object] from $clock $edge"
            }
        }
        return $latest
    }

    proc mean {values} {
        return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    }

    # Line ports of both arrays and the comparator output each one takes
    set line_sources {}
    foreach suffix {{} b} {
        for {set line 1} {$line <= 14} {incr line} {
            set same [expr {$line <= 2 || $line % 2 == 0}]
            dict set line_sources "dp$suffix\[$line\]" [expr {$same ? "outp" : "outn"}]
            dict set line_sources "dn$suffix\[$line\]" [expr {$same ? "outn" : "outp"}]
        }
    }

    # SETUP AND HOLD
    # A latch that borrows time shows zero slack at its D by definition, so
    # its path is judged where it ends. A latch D with negative slack, which
    # asked for more than the largest borrow, still counts.
    with_output_to_variable text {
        report_checks -path_delay max -group_path_count 100000 -endpoint_path_count 1 -format end -digits 4
    }
    set setup {}
    set rows 0
    foreach row [split $text \n] {
        if {![regexp {^(\S+) \((\S+)\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)} $row -> endpoint cell \
                required actual slack]} {
            continue
        }
        incr rows
        if {[string match */D $endpoint] && [string match *__dl* $cell] && $slack >= 0} {
            continue
        }
        if {$setup eq "" || $slack < $setup} {
            set setup $slack
        }
    }
    if {$rows == 0 || $setup eq ""} {
        error "no setup endpoint in report_checks"
    }
    puts "figure setup $setup"
    puts "figure hold [sta::worst_slack -min]"

    # LOOP
    # From OUTP or OUTN at the line's latch to the line port. The latch passes
    # the decision on as time borrowed from CLK's rise, so the line's arrival
    # is read against that edge. The comparator's buf_4 into the routed input
    # net comes before it, and the benches carry that net as a load.
    set latches [dict create]
    dict for {line source} $line_sources {
        set driver [get_pins -of_objects [get_nets $line] -filter "direction == output"]
        dict set latches $line [get_full_name [get_cells -of_objects $driver]]
    }

    proc line_delay {line latch transition} {
        return [expr {[arrival [get_ports $line] clk rise $transition]
                      - [arrival [get_pins $latch/D] clkc rise $transition]}]
    }

    set worst 0
    dict for {line latch} $latches {
        foreach transition {rise fall} {
            set worst [expr {max($worst, [line_delay $line $latch $transition])}]
        }
    }
    puts "figure comp_to_line $worst"

    # DELAYS FOR THE BENCHES
    # Without the derate, since the benches want the corner's own delays. Each
    # group counts from the clock pins of the line latches, which the tree
    # reaches tree_rise after CLK rises and tree_fall after it falls.
    unset_timing_derate
    set gates [lmap latch [dict values $latches] {get_pins $latch/GATE}]
    set tree_rise [mean [lmap gate $gates {arrival $gate clk rise rise min}]]
    set tree_fall [expr {[mean [lmap gate $gates {arrival $gate clk fall fall min}]] - $half}]
    set delays [dict create tree_rise $tree_rise tree_fall $tree_fall]
    foreach transition {rise fall} {
        set line 0
        dict for {port latch} $latches {
            set line [expr {max($line, [line_delay $port $latch $transition])}]
        }
        dict set delays line_$transition $line
        dict set delays clkc_$transition [expr {$transition eq "rise"
            ? [arrival [get_ports clkc] clkc rise rise] - $tree_rise
            : [arrival [get_ports clkc] clkc fall fall] - $half - $tree_fall}]
        dict set delays sample_$transition \
            [expr {[arrival [get_ports sample] clk fall $transition] - $half - $tree_fall}]
        dict set delays sell_$transition \
            [expr {[arrival [get_ports sell] clk fall $transition] - $half - $tree_fall}]
        dict set delays code_$transition \
            [expr {[arrival [get_ports {code[*] gainq[*]}] clk fall $transition] - $half - $tree_fall}]
        dict set delays done_$transition [expr {[arrival [get_ports done] clk rise $transition] - $tree_rise}]
    }
    dict for {name value} $delays {
        puts "figure delay_$name $value"
    }

    # The routed input net of each comparator output, pins and wire, in pF
    set load 0
    foreach port {outp outn} {
        set ::net_port $port
        with_output_to_variable text { report_net -digits 5 $::net_port }
        if {![regexp -line {^\s*Total capacitance: (\S+)-(\S+)} $text -> low high]} {
            error "no total capacitance in report_net $port"
        }
        set load [expr {max($load, $high)}]
    }
    puts "figure delay_input_load $load"
    exit
}

proc fail {message} {
    puts stderr "run_flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {fail "missing $path"}
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc last_lines {path count} {
    return [join [lrange [split [string trimright [read_text $path]] \n] end-[expr {$count - 1}] end] \n]
}

# FOLDERS
set script [file normalize [info script]]
set root [file dirname [file dirname $script]]
set config [file join $root flow config.mk]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out [file normalize $env(SIGNOFF_DIR)]
} else {
    set out [file join $root build flow]
}
set work [file join $out orfs]
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {fail "$name is not set"}
}
file delete -force $work [file join $out delays.txt]
file mkdir $work
cd $work

# FLOW
# Yosys's abc hangs on a long TMPDIR when TERM is unset or dumb.
set env(TMPDIR) /tmp
set make [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config WORK_HOME=$work]
set log [file join $work flow.log]
if {[catch {exec {*}$make >& $log}]} {
    fail "the flow failed, last lines of $log:\n[last_lines $log 30]"
}
set results [file join $work results sky130hd sar_ctrl base]
set logs [file join $work logs sky130hd sar_ctrl base]
set reports [file join $work reports sky130hd sar_ctrl base]
foreach name {6_final.odb 6_final.spef} {
    if {![file exists [file join $results $name]]} {fail "the flow wrote no $name"}
}

# ROUTING
set route [read_text [file join $logs 5_2_route.json]]
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} $route -> violations]} {
    fail "no detailed-route violation count in 5_2_route.json"
}

# TIMING
# Each corner is timed alone, with its own Liberty only. Slack is judged at
# the slow and fast corners, and the typical one only gives the benches their
# delays at tt.
source [file join $root scripts ctrl_delays.tcl]
set liberty_folder [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set setup {}
set hold {}
set delays [dict create]
foreach corner {slow typ fast} {
    if {$corner eq "typ"} {
        set liberty [file join $liberty_folder sky130_fd_sc_hd__tt_025C_1v80.lib]
    } elseif {[catch {exec {*}$make -s print-[string toupper $corner]_LIB_FILES} printed]
            || ![regexp -line {^[A-Z]+_LIB_FILES: (\S+\.lib)\s*$} $printed -> liberty]} {
        fail "no Liberty for the $corner corner: $printed"
    }
    set env(FLOW_RESULTS) $results
    set env(FLOW_LIBERTY) $liberty
    set env(FLOW_SDC) [file join $root flow sar_ctrl.sdc]
    set timing_log [file join $work timing_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit $script >& $timing_log}]} {
        fail "timing at the $corner corner failed, last lines of $timing_log:\n[last_lines $timing_log 20]"
    }
    set text [read_text $timing_log]
    if {$corner ne "typ"} {
        foreach name {setup hold} {
            # No path at all gives a huge slack, which is no figure
            if {![regexp "figure $name (\\S+)" $text -> value] || ![string is double -strict $value]
                    || abs($value) > 1e3} {
                fail "no $name slack at the $corner corner in $timing_log"
            }
            lappend $name $value
        }
    }
    if {$corner eq "slow"} {
        if {![regexp {figure comp_to_line (\S+)} $text -> line] || ![string is double -strict $line]} {
            fail "no comparator-to-line path at the slow corner in $timing_log"
        }
    }
    foreach name $ctrl_delays::groups {
        if {![regexp "figure delay_$name (\\S+)" $text -> value] || ![string is double -strict $value]
                || $value < 0 || $value > 5} {
            fail "no $name delay at the $corner corner in $timing_log"
        }
        dict set delays ${corner}_$name $value
    }
    if {$corner eq "slow"} {
        if {![regexp {figure delay_input_load (\S+)} $text -> value] || ![string is double -strict $value]
                || $value <= 0 || $value > 1} {
            fail "no input net load in $timing_log"
        }
        dict set delays [ctrl_delays::load_name] $value
    }
}

# The committed include must be the one this run gives
set figures [file join $out delays.txt]
ctrl_delays::write_figures $figures $delays
if {[catch {ctrl_delays::read_include [file join $root benches ctrl_delays.spice]} committed]} {
    fail $committed
}
set drift 0
dict for {name value} $delays {
    if {![dict exists $committed $name]} {
        fail "benches/ctrl_delays.spice has no $name"
    }
    set difference [expr {abs($value - [dict get $committed $name]) * 1e3}]
    if {$name ne [ctrl_delays::load_name]} {
        set drift [expr {max($drift, $difference)}]
    } elseif {$difference > 0.05} {
        fail "benches/ctrl_delays.spice has an input load [dict get $committed $name] pF where this run gives $value pF: run make ctrl-delays"
    }
}

# POWER
# At the typical corner, with the activity of the controller's testbench
# rather than the tool's default rates
set activity [file join $out activity.vcd]
if {[catch {exec tclsh [file join $root scripts logic_bench.tcl] --activity $activity >& [file join $out logic.log]}]} {
    fail "the testbench run for the activity failed, last lines of [file join $out logic.log]:\n[last_lines [file join $out logic.log] 20]"
}
set env(FLOW_LIBERTY) [file join $liberty_folder sky130_fd_sc_hd__tt_025C_1v80.lib]
set env(FLOW_ACTIVITY) $activity
set env(FLOW_SCOPE) logic_bench/u_ctrl
set power_log [file join $work power_typ.log]
if {[catch {exec openroad -no_init -no_splash -exit $script >& $power_log}]} {
    fail "power at the typical corner failed, last lines of $power_log:\n[last_lines $power_log 20]"
}
set text [read_text $power_log]
if {![regexp {figure power (\S+)} $text -> power] || ![string is double -strict $power] || $power <= 0} {
    fail "no typical-corner power in $power_log"
}
if {![regexp {figure annotated (\d+) of (\d+)} $text -> annotated pins] || $annotated == 0} {
    fail "no activity was annotated from $activity (see $power_log)"
}

# FIGURES
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
puts "route_violations = $violations"
puts [format "comp_to_line_ns = %.3f" $line]
puts [format "logic_power_uw = %.2f" [expr {$power * 1e6}]]
puts [format "activity_pins = %d" $annotated]
puts [format "delay_drift_ps = %.2f" $drift]
puts [read_text $figures]
