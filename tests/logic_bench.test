package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts logic_bench.tcl]

set bench_good {failures = 0
conversions = 1158
- model/logic_bench.sv:455: Verilog $finish
}
set bench_failing {failure: conversion 2 at 164.557 ns, code 0 for -0.894727 V (dead band 0.000000 V), expected 1
failure: conversion 7 at 414.517 ns, code 511 for 0.894727 V (dead band 0.000000 V), expected 510
failures = 1042
conversions = 1158
- model/logic_bench.sv:455: Verilog $finish
}
set reset_good "reset_unknowns = 0\n"
set reset_failing {unknown: 9 bits of CODE at 4.168 ns
unknown: 14 bits of DP at 4.168 ns
reset_unknowns = 684
}

test logic-record-good {a clean record gives its three figures} -body {
    logic_bench::summary $bench_good $reset_good
} -result {failures 0 reset_unknowns 0 conversions 1158}

test logic-record-failing {failures and unknowns are passed on} -body {
    logic_bench::summary $bench_failing $reset_failing
} -result {failures 1042 reset_unknowns 684 conversions 1158}

test logic-record-missing {a record without its conversion count fails} -body {
    logic_bench::summary "failures = 0\n" $reset_good
} -returnCodes error -result {no conversions figure}

test logic-record-missing-reset {an empty reset record fails} -body {
    logic_bench::summary $bench_good ""
} -returnCodes error -result {no reset_unknowns figure}

test logic-record-doubled {a figure printed twice fails} -body {
    logic_bench::summary "failures = 0\n$bench_good" $reset_good
} -returnCodes error -result {failures is printed more than once}

test logic-record-garbled {a garbled line fails} -body {
    logic_bench::summary "failures = 0\nconversions = 11%8\n" $reset_good
} -returnCodes error -result {line 2 does not parse: conversions = 11%8}

test logic-record-unknown-line {a line that is no figure and no known detail fails} -body {
    logic_bench::summary $bench_good "Segmentation fault\nreset_unknowns = 0\n"
} -returnCodes error -result {line 1 does not parse: Segmentation fault}

test logic-record-unknown-figure {a figure of another name fails} -body {
    logic_bench::summary "$bench_good\nfailure_count = 0\n" $reset_good
} -returnCodes error -match glob -result {line * prints an unknown figure: failure_count = 0}

test logic-record-short {fewer than 1000 conversions fail} -body {
    logic_bench::summary "failures = 0\nconversions = 999\n" $reset_good
} -returnCodes error -result {the bench checked 999 conversions, fewer than 1000}

test logic-record-uncounted {failure lines with a zero count fail} -body {
    logic_bench::summary "failure: no DONE for 40 cycles\nfailures = 0\nconversions = 1158\n" $reset_good
} -returnCodes error -result {the run reports faults in words but failures is 0}

test logic-record-uncounted-unknowns {unknown bits with a zero count fail} -body {
    logic_bench::summary $bench_good "unknown: 1 bits of DONE at 4.168 ns\nreset_unknowns = 0\n"
} -returnCodes error -result {the run reports faults in words but reset_unknowns is 0}

cleanupTests
