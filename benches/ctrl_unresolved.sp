* ctrl_unresolved: controller codes when a decision sets neither latch

* CLOCK AND RESET
Vclk clk 0 PULSE(0 1.8 1n 100p 100p 1.9833n 4.1667n)
Vrst rst_src 0 PWL(0 0 5n 0 5.2n 1.8)

* COMPARATOR PATTERN
* CLKC of decision k rises with CLK at 26.05 + 4.1667 (k - 1) ns and falls half
* a period later, each edge late by the tree and CLKC delays of the corner.
* Each pulse crosses mid-supply 0.35 ns after CLKC rises and again 0.3 ns after
* it falls, as the comparator's outputs do. The first conversion decides 1 0,
* leaves decision 3 unresolved, then alternates. The second decides 1 on every
* decision.
.param period=4.1667n
.param on={26.05n+ctrl_tree_rise+ctrl_clkc_rise+0.3n}
.param off={28.1333n+ctrl_tree_fall+ctrl_clkc_fall+0.25n}
Vp outp 0 PWL(0 0
+ {on} 0 {on+0.1n} 1.8 {off} 1.8 {off+0.1n} 0
+ {on+3*period} 0 {on+3*period+0.1n} 1.8 {off+3*period} 1.8 {off+3*period+0.1n} 0
+ {on+5*period} 0 {on+5*period+0.1n} 1.8 {off+5*period} 1.8 {off+5*period+0.1n} 0
+ {on+7*period} 0 {on+7*period+0.1n} 1.8 {off+7*period} 1.8 {off+7*period+0.1n} 0
+ {on+12*period} 0 {on+12*period+0.1n} 1.8 {off+20*period} 1.8 {off+20*period+0.1n} 0)
Vn outn 0 PWL(0 0
+ {on+period} 0 {on+period+0.1n} 1.8 {off+period} 1.8 {off+period+0.1n} 0
+ {on+4*period} 0 {on+4*period+0.1n} 1.8 {off+4*period} 1.8 {off+4*period+0.1n} 0
+ {on+6*period} 0 {on+6*period+0.1n} 1.8 {off+6*period} 1.8 {off+6*period+0.1n} 0
+ {on+8*period} 0 {on+8*period+0.1n} 1.8 {off+8*period} 1.8 {off+8*period+0.1n} 0)
Rp outp 0 1meg
Rn outn 0 1meg

* GAIN
Vgain1 gain1_src 0 0
Vgain0 gain0_src 0 0

* CONTROLLER
.include $ROOT/benches/sar9_controller.spice

* CODE loads a cycle after SAMPLE rises and DONE half a cycle later, so the
* second conversion's DONE comes about 119 ns in
.control
tran 20p 124n 0 20p
eprint sample done code8 code7 code6 code5 code4 code3 code2 code1 code0 > ctrl_events.txt
.endc
