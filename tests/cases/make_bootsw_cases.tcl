set here [file dirname [file normalize [info script]]]
set pi [expr {acos(-1)}]

# 66 held samples of a bin-31 tone in 64, 50 ns apart, as the bootsw deck writes them
proc write_record {name count value_of} {
  global here
  set handle [open [file join $here $name] w]
  puts $handle " time                     held"
  for {set n 0} {$n < $count} {incr n} {
    set value [apply $value_of $n]
    if {[string is double -strict $value]} { set value [format %.9e $value] }
    puts $handle [format " %.9e  %s" [expr {$n * 50e-9}] $value]
  }
  close $handle
}

# 0.9 V fundamental with a third harmonic 60 dB down
write_record bootsw_held_hd3.txt 66 {{n} {
  set phase [expr {2 * acos(-1) * 31 * $n / 64 + 0.3}]
  expr {0.9 * sin($phase) + 0.0009 * sin(3 * $phase)}
}}

# a clean tone with one value that is no number
write_record bootsw_held_garbled.txt 66 {{n} {
  if {$n == 20} { return nan(ind) }
  expr {0.9 * sin(2 * acos(-1) * 31 * $n / 64)}
}}

# too few samples for a 64-point record
write_record bootsw_held_short.txt 40 {{n} {
  expr {0.9 * sin(2 * acos(-1) * 31 * $n / 64)}
}}
