package require tcltest 2
tcltest::configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
if {[tcltest::runAllTests]} {
  exit 1
}
