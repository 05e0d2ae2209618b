package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_measure.tcl]
set cases [file join $root tests cases]

# An ideal 9-bit ramp, with chosen codes widened or narrowed by whole ramp steps
proc ramp_codes {per_code changes} {
  set codes {}
  for {set code 0} {$code <= 511} {incr code} {
    set count $per_code
    if {$code == 0 || $code == 511} {
      set count [expr {2 * $per_code}]
    }
    if {[dict exists $changes $code]} {
      incr count [dict get $changes $code]
    }
    lappend codes {*}[lrepeat $count $code]
  }
  return $codes
}

proc sine_record {amplitude cycles count extra extra_cycles} {
  set pi [expr {acos(-1.0)}]
  set values {}
  for {set n 0} {$n < $count} {incr n} {
    lappend values [expr {256 + $amplitude * sin(2 * $pi * $cycles * $n / $count + 0.7)
                          + $extra * sin(2 * $pi * $extra_cycles * $n / $count)}]
  }
  return $values
}

# CODE RECORD

test codes-read {a code record reads back} -body {
  model_measure::read_codes [file join $cases model_codes_short.txt]
} -result {0 17 256 511}

test codes-garbled {a code that is not a number fails} -body {
  model_measure::read_codes [file join $cases model_codes_garbled.txt]
} -returnCodes error -match glob -result {line 3 of * holds '2x5', not a code}

test codes-range {a code past 511 fails} -body {
  set path [file join [temporaryDirectory] codes_range.txt]
  makeFile "12\n512\n" $path
  model_measure::read_codes $path
} -returnCodes error -match glob -result {line 2 of * holds '512', not a code}

test codes-missing {a missing record fails} -body {
  model_measure::read_codes [file join $cases no_such_codes.txt]
} -returnCodes error -match glob -result {no code record at *}

# LINEARITY

test linearity-ideal {an ideal ramp has no DNL or INL} -body {
  set levels [model_measure::transition_levels -1.0 0.001 [ramp_codes 16 {}]]
  set figures [model_measure::linearity $levels]
  list [format %.4f [dict get $figures dnl_max_lsb]] [format %.4f [dict get $figures inl_max_lsb]] \
       [format %.4f [lindex $levels 1]] [format %.5f [dict get $figures width]]
} -result {0.0000 0.0000 -0.9685 0.01600}

test linearity-wide-code {code 100 half a code wide and 101 half a code narrow} -body {
  set figures [model_measure::linearity [model_measure::transition_levels 0.0 1.0 [ramp_codes 16 {100 8 101 -8}]]]
  list [format %.3f [dict get $figures dnl_max_lsb]] [format %.3f [dict get $figures inl_max_lsb]]
} -result {0.500 0.500}

test linearity-narrow-first {the same pair in the other order} -body {
  set figures [model_measure::linearity [model_measure::transition_levels 0.0 1.0 [ramp_codes 16 {100 -8 101 8}]]]
  list [format %.3f [dict get $figures dnl_max_lsb]] [format %.3f [dict get $figures inl_max_lsb]]
} -result {0.500 0.500}

test linearity-worst-late {the larger of two errors is found when it comes last} -body {
  set figures [model_measure::linearity [model_measure::transition_levels 0.0 1.0 [ramp_codes 16 {40 4 41 -4 400 12 401 -12}]]]
  format %.3f [dict get $figures dnl_max_lsb]
} -result {0.750}

test linearity-worst-early {and when it comes first} -body {
  set figures [model_measure::linearity [model_measure::transition_levels 0.0 1.0 [ramp_codes 16 {40 12 41 -12 400 4 401 -4}]]]
  format %.3f [dict get $figures dnl_max_lsb]
} -result {0.750}

test linearity-missing-code {a missing code is a DNL of -1} -body {
  set figures [model_measure::linearity [model_measure::transition_levels 0.0 1.0 [ramp_codes 16 {300 -16 301 16}]]]
  format %.3f [dict get $figures dnl_max_lsb]
} -result {1.000}

test linearity-short-ramp {a ramp that misses code 511 fails} -body {
  model_measure::transition_levels 0.0 1.0 [lrange [ramp_codes 4 {}] 0 end-8]
} -returnCodes error -result {the ramp does not reach both end codes}

test linearity-bad-step {a ramp with no step fails} -body {
  model_measure::transition_levels 0.0 0.0 [ramp_codes 4 {}]
} -returnCodes error -result {the ramp step must be positive}

# SINE FIT

test sndr-known {a 100-code sine with a 1-code harmonic gives 40 dB} -body {
  set figures [model_measure::sine_fit [sine_record 100.0 509 1024 1.0 503] 509]
  list [format %.1f [dict get $figures sndr_db]] [format %.2f [dict get $figures amplitude]] \
       [format %.2f [dict get $figures offset]]
} -result {40.0 100.00 256.00}

test sndr-half-error {halving the error gains 6 dB} -body {
  set figures [model_measure::sine_fit [sine_record 100.0 509 1024 0.5 503] 509]
  format %.1f [dict get $figures sndr_db]
} -result {46.1}

test sndr-quantised {a -0.5 dBFS sine rounded to 9 bits} -body {
  set values [lmap value [sine_record [expr {256 * pow(10, -0.5 / 20)}] 509 1024 0.0 1] { expr {round($value)} }]
  set sndr [dict get [model_measure::sine_fit $values 509] sndr_db]
  expr {$sndr > 55.0 && $sndr < 56.0}
} -result 1

test sndr-short {too short a record fails} -body {
  model_measure::sine_fit {1 2 3} 1
} -returnCodes error -match glob -result {a sine fit needs at least 16 samples*}

test sndr-garbled {a record with a word in it fails} -body {
  set values [sine_record 100.0 509 1024 0.0 1]
  lset values 10 x
  model_measure::sine_fit $values 509
} -returnCodes error -result {the record holds 'x', not a number}

cleanupTests
