#!/usr/bin/env tclsh

# TIMING OF ONE CORNER
# openroad runs this same file with FLOW_RESULTS, FLOW_LIBERTY and FLOW_SDC set,
# and it prints its figures as "figure NAME VALUE".
if {[namespace exists ::ord]} {
    read_liberty $env(FLOW_LIBERTY)
    read_db [file join $env(FLOW_RESULTS) 6_final.odb]
    read_sdc $env(FLOW_SDC)
    read_spef [file join $env(FLOW_RESULTS) 6_final.spef]
    set_propagated_clock [all_clocks]

    puts "figure setup [sta::worst_slack -max]"
    puts "figure hold [sta::worst_slack -min]"

    # The bit latches split the path from OUTP and OUTN to a line, so the delay
    # is the latest line arrival less the pin arrival on the worst path from them.
    with_output_to_variable text {
        report_checks -to [get_ports {dp[*] dn[*]}] -format full_clock_expanded -digits 4
    }
    with_output_to_variable decision {
        report_checks -from [get_ports {outp outn}] -format full_clock_expanded -digits 4
    }
    if {[regexp {([-0-9.]+) [v^] out[pn] \(in\)} $decision -> pin]
            && [regexp {([-0-9.]+)\s+data arrival time} $text -> arrival]} {
        puts "figure comp_to_line [expr {$arrival - $pin}]"
    }
    puts $decision
    puts $text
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
file delete -force $work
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
# Each corner is timed alone, with its own Liberty only.
set setup {}
set hold {}
foreach corner {slow fast} {
    if {[catch {exec {*}$make -s print-[string toupper $corner]_LIB_FILES} printed]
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
    foreach name {setup hold} {
        # No path at all gives a huge slack, which is no figure
        if {![regexp "figure $name (\\S+)" $text -> value] || ![string is double -strict $value]
                || abs($value) > 1e3} {
            fail "no $name slack at the $corner corner in $timing_log"
        }
        lappend $name $value
    }
    if {$corner eq "slow"} {
        if {![regexp {figure comp_to_line (\S+)} $text -> line] || ![string is double -strict $line]} {
            fail "no comparator-to-line path at the slow corner in $timing_log"
        }
    }
}

# POWER
# From the flow's report at the fast corner, the higher of the two. The
# activity is OpenSTA's default: CLK at its own rate and every input,
# OUTP and OUTN too, changing in a tenth of the cycles, propagated through
# the logic.
set power {}
set corner {}
set in_power 0
foreach row [split [read_text [file join $reports 6_finish.rpt]] \n] {
    if {[string match "*report_power*" $row]} {
        set in_power 1
    } elseif {$in_power && [regexp {^Corner: (\S+)} $row -> corner]} {
        continue
    } elseif {$in_power && $corner eq "fast" && [regexp {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $row -> power]} {
        break
    }
}
if {![string is double -strict $power] || $power <= 0} {
    fail "no fast-corner power in 6_finish.rpt"
}

# FIGURES
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
puts "route_violations = $violations"
puts [format "comp_to_line_ns = %.3f" $line]
puts [format "power_mw = %.3f" [expr {$power * 1e3}]]
