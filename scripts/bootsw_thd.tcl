#!/usr/bin/env tclsh
package require math::fourier

namespace eval bootsw {}

# READ HELD SAMPLES
# wrdata writes "time value" rows, with one header row when wr_vecnames is set.
proc bootsw::read_held {path} {
    if {![file readable $path]} {
        error "no held samples at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set values {}
    set rows 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        incr rows
        if {$rows == 1 && ![string is double -strict [lindex $fields 0]]} continue
        if {[llength $fields] != 2} {
            error "garbled row $rows in $path: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "garbled row $rows in $path: $line"
            }
        }
        lappend values [lindex $fields 1]
    }
    return $values
}

# FOLD A BIN INTO THE FIRST NYQUIST ZONE
proc bootsw::fold {bin count} {
    set bin [expr {$bin % $count}]
    if {$bin > $count / 2} {
        set bin [expr {$count - $bin}]
    }
    return $bin
}

# SPECTRUM FIGURES
# Returns thd_dbc, sndr_db and the fundamental's peak amplitude from a coherent record.
proc bootsw::analyse {samples {harmonics 7}} {
    set count [llength $samples]
    if {$count < 16 || $count % 2} {
        error "need an even record of at least 16 samples, got $count"
    }

    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set centred {}
    foreach value $samples {
        lappend centred [expr {$value - $mean}]
    }

    # one-sided power, the Nyquist bin counted once
    set half [expr {$count / 2}]
    set power {}
    set bin 0
    foreach term [lrange [math::fourier::dft $centred] 0 $half] {
        lassign $term re im
        set weight [expr {($bin == 0 || $bin == $half) ? 1.0 : 2.0}]
        lappend power [expr {$weight * ($re*$re + $im*$im) / double($count*$count)}]
        incr bin
    }

    set fundamental 1
    for {set bin 2} {$bin <= $half} {incr bin} {
        if {[lindex $power $bin] > [lindex $power $fundamental]} {
            set fundamental $bin
        }
    }
    set signal [lindex $power $fundamental]
    if {$signal <= 0} {
        error "record has no signal"
    }

    set distortion 0.0
    set seen {}
    for {set order 2} {$order <= $harmonics} {incr order} {
        set bin [fold [expr {$order * $fundamental}] $count]
        if {$bin == 0 || $bin == $fundamental || $bin in $seen} continue
        lappend seen $bin
        set distortion [expr {$distortion + [lindex $power $bin]}]
    }

    set rest 0.0
    for {set bin 1} {$bin <= $half} {incr bin} {
        if {$bin != $fundamental} {
            set rest [expr {$rest + [lindex $power $bin]}]
        }
    }

    # a floor keeps an ideal record finite
    set floor [expr {$signal * 1e-30}]
    dict create \
        thd_dbc [expr {10.0 * log10(max($distortion, $floor) / $signal)}] \
        sndr_db [expr {10.0 * log10($signal / max($rest, $floor))}] \
        held_amplitude_v [expr {sqrt(2.0 * $signal)}] \
        fundamental_bin $fundamental
}

# MAIN
proc bootsw::main {arguments} {
    set options [dict create -samples 64 -file {}]
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    set path [dict get $options -file]
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "SIGNOFF_DIR is not set and no -file was given"
        }
        set path [file join $::env(SIGNOFF_DIR) bootsw_held.txt]
    }
    set count [dict get $options -samples]
    if {![string is integer -strict $count]} {
        error "-samples must be an integer"
    }

    # the first holds are start-up, so the record is the last samples
    set values [read_held $path]
    if {[llength $values] < $count} {
        error "$path holds [llength $values] samples, need $count"
    }
    set figures [analyse [lrange $values end-[expr {$count - 1}] end]]
    foreach name {thd_dbc sndr_db held_amplitude_v} {
        puts [format "%s = %.4g" $name [dict get $figures $name]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {bootsw::main $::argv} message]} {
        puts stderr "bootsw_thd: $message"
        exit 1
    }
}
