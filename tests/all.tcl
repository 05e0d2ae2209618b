# Runs every tcltest file here. A failing case named in tests/misses is printed as a listed miss
# and does not fail the run; any other failure, or a test file that errors, does.
package require tcltest 2

set here [file dirname [file normalize [info script]]]
set log [file join [pwd] build tcltest.log]
file mkdir [file dirname $log]
file delete $log
tcltest::configure -testdir $here -tmpdir [file dirname $log] -singleproc 1 -outfile $log -errfile $log {*}$argv
tcltest::runAllTests

set handle [open $log]
set text [read $handle]
close $handle
puts $text

# LISTED MISSES
set misses [dict create]
set path [file join $here misses]
if {[file exists $path]} {
  set handle [open $path]
  foreach line [split [read $handle] \n] {
    if {[regexp {^\s*(\S+)\s+(.+)$} $line -> name reason]} {
      dict set misses $name $reason
    }
  }
  close $handle
}

set failed [regexp -all -inline -line {^==== (\S+) .*FAILED$} $text]
set failed [lsort -unique [lmap {whole name} $failed { set name }]]
set unlisted [lmap name $failed { if {[dict exists $misses $name]} continue; set name }]
foreach name $failed {
  if {[dict exists $misses $name]} {
    puts "listed miss: $name ([dict get $misses $name])"
  }
}
foreach name [dict keys $misses] {
  if {$name ni $failed} {
    puts "listed miss $name passed: take it off tests/misses"
  }
}

if {![regexp -line {^all\.tcl:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total passed skipped count]} {
  puts "tcltest printed no totals"
  exit 1
}
puts "$passed passed, $count failed"
if {[llength $unlisted] || [regexp {Test files exiting with errors|Test file error} $text]} {
  puts "failed and not listed: [join $unlisted {, }]"
  exit 1
}
