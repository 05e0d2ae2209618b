#!/usr/bin/env tclsh

namespace eval logic_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable minimum_conversions 1000

    # Lines other than figures that each run may print: the bench's own failure
    # lines, Verilator's note of $finish, and the reset test's unknown bits.
    variable bench_details {
        {^failure: \S}
        {^- \S+:\d+: Verilog \$finish$}
    }
    variable reset_details {
        {^unknown: \d+ bits of [A-Z]+ at [0-9.]+ ns$}
    }
}

# RECORD PARSING
# Every line must be a wanted figure, printed once, or a known detail line
proc logic_bench::read_figures {text names details} {
    set figures [dict create]
    set flagged 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^(\w+) = (\d+)$} $line -> name value]} {
            if {$name ni $names} {
                error "line $number prints an unknown figure: $line"
            }
            if {[dict exists $figures $name]} {
                error "$name is printed more than once"
            }
            dict set figures $name [scan $value %d]
            continue
        }
        set known 0
        foreach pattern $details {
            if {[regexp -- $pattern $line]} {
                set known 1
                break
            }
        }
        if {!$known} {
            error "line $number does not parse: $line"
        }
        if {![string match "- *" $line]} {
            incr flagged
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no $name figure"
        }
    }

    # A run that reports a fault in words must also count it
    if {$flagged > 0 && [dict get $figures [lindex $names 0]] == 0} {
        error "the run reports faults in words but [lindex $names 0] is 0"
    }
    return $figures
}

proc logic_bench::summary {bench_text reset_text} {
    variable bench_details
    variable reset_details
    variable minimum_conversions
    set bench [read_figures $bench_text {failures conversions} $bench_details]
    set reset [read_figures $reset_text {reset_unknowns} $reset_details]
    set conversions [dict get $bench conversions]
    if {$conversions < $minimum_conversions} {
        error "the bench checked $conversions conversions, fewer than $minimum_conversions"
    }
    return [list failures [dict get $bench failures] \
                 reset_unknowns [dict get $reset reset_unknowns] \
                 conversions $conversions]
}

# BUILD AND RUN
# Each run writes a log, and a non-zero exit fails with the end of it
proc logic_bench::run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set tail ""
        if {[file readable $log]} {
            set channel [open $log]
            set tail [lrange [split [string trimright [read $channel]] \n] end-15 end]
            close $channel
        }
        error "[file tail [lindex $args 0]] failed: $message\n[join $tail \n]"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

# ACTIVITY
# Verilator dumps every scope whatever $dumpvars names, so a configuration
# file keeps the VCD to the controller.
proc logic_bench::activity_options {folder activity} {
    if {$activity eq ""} {
        return [list {} {}]
    }
    set config [file join $folder logic_activity.vlt]
    set channel [open $config w]
    puts $channel "`verilator_config"
    puts $channel {tracing_off -scope "logic_bench.*"}
    puts $channel {tracing_on -scope "logic_bench.u_ctrl*"}
    close $channel
    file delete -force $activity
    return [list [list --trace-vcd -DACTIVITY $config] [list +activity=$activity]]
}

proc logic_bench::check_activity {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        error "the bench wrote no activity file $path"
    }
    set channel [open $path]
    set header [read $channel 262144]
    close $channel
    set end [string first {$enddefinitions} $header]
    if {$end < 0} {
        error "$path has no end of its definitions"
    }

    # Every variable must sit in the controller's scope or below it
    set scope {}
    set inside 0
    set tokens [regexp -all -inline {\S+} [string range $header 0 $end]]
    for {set index 0} {$index < [llength $tokens]} {incr index} {
        switch -- [lindex $tokens $index] {
            {$scope} {
                lappend scope [lindex $tokens [incr index 2]]
            }
            {$upscope} {
                set scope [lrange $scope 0 end-1]
            }
            {$var} {
                if {[lrange $scope 0 1] ne {logic_bench u_ctrl}} {
                    error "$path holds more than the controller ([join $scope .])"
                }
                incr inside
            }
        }
    }
    if {$inside == 0} {
        error "$path has no variables in logic_bench.u_ctrl"
    }
}

proc logic_bench::build_and_run {folder {activity ""}} {
    variable root
    if {$activity ne ""} {
        set activity [file normalize $activity]
    }
    cd $root
    file mkdir $folder

    # Patched copies rerun only this script, so nothing is reused
    foreach name {logic_obj logic_bench logic_build.log logic_run.log logic_activity.vlt
                  reset_test.vvp reset_build.log reset_run.log} {
        file delete -force [file join $folder $name]
    }

    lassign [activity_options $folder $activity] build_options run_options
    run [file join $folder logic_build.log] \
        verilator --binary --timing -Wno-fatal --timescale 1ns/1ps -O2 {*}$build_options \
        --top-module logic_bench --Mdir [file join $folder logic_obj] -o ../logic_bench \
        rtl/sar_ctrl.sv model/sar9_front.sv model/logic_bench.sv
    set bench_text [run [file join $folder logic_run.log] \
        [file join $folder logic_bench] +verilator+quiet {*}$run_options]
    if {$activity ne ""} {
        check_activity $activity
    }

    # The test's timescale carries into the RTL, which has none of its own
    run [file join $folder reset_build.log] \
        iverilog -g2012 -o [file join $folder reset_test.vvp] model/reset_test.sv rtl/sar_ctrl.sv
    set reset_text [run [file join $folder reset_run.log] \
        vvp -n [file join $folder reset_test.vvp]]

    return [summary $bench_text $reset_text]
}

# The only option is --activity PATH, for the VCD of the controller's power run
proc logic_bench::parse_options {arguments} {
    if {[llength $arguments] == 0} {
        return ""
    }
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "--activity"
        && [lindex $arguments 1] ne ""} {
        return [lindex $arguments 1]
    }
    error "usage: logic_bench.tcl ?--activity PATH?"
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic_bench::parse_options $argv} activity]} {
        puts stderr "logic_bench: $activity"
        exit 1
    }
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $env(SIGNOFF_DIR)]
    } else {
        set folder [file join $logic_bench::root build logic]
    }
    if {[catch {logic_bench::build_and_run $folder $activity} result]} {
        puts stderr "logic_bench: $result"
        exit 1
    }
    foreach {name value} $result {
        puts "$name = $value"
    }
}
