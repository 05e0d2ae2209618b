* ctrl_unresolved: controller codes when a decision sets neither latch

* CLOCK AND RESET
Vclk clk 0 PULSE(0 1.8 1n 100p 100p 1.9833n 4.1667n)
Vrst rst_src 0 PWL(0 0 5n 0 5.2n 1.8)

* COMPARATOR PATTERN
* Decision k is evaluated while CLK is high from 26.05 + 4.1667 (k - 1) ns. Each
* pulse rises 0.35 ns into that phase and returns 0.3 ns after CLK falls, as the
* comparator's outputs do. The first conversion decides 1 0, leaves decision 3
* unresolved, then alternates. The second decides 1 on every decision.
.param t1=26.4n period=4.1667n
Vp outp 0 PWL(0 0
+ {t1} 0 {t1+0.1n} 1.8 {t1+1.95n} 1.8 {t1+2.05n} 0
+ {t1+3*period} 0 {t1+3*period+0.1n} 1.8 {t1+3*period+1.95n} 1.8 {t1+3*period+2.05n} 0
+ {t1+5*period} 0 {t1+5*period+0.1n} 1.8 {t1+5*period+1.95n} 1.8 {t1+5*period+2.05n} 0
+ {t1+7*period} 0 {t1+7*period+0.1n} 1.8 {t1+7*period+1.95n} 1.8 {t1+7*period+2.05n} 0
+ {t1+12*period} 0 {t1+12*period+0.1n} 1.8 {t1+20*period+1.95n} 1.8 {t1+20*period+2.05n} 0)
Vn outn 0 PWL(0 0
+ {t1+period} 0 {t1+period+0.1n} 1.8 {t1+period+1.95n} 1.8 {t1+period+2.05n} 0
+ {t1+4*period} 0 {t1+4*period+0.1n} 1.8 {t1+4*period+1.95n} 1.8 {t1+4*period+2.05n} 0
+ {t1+6*period} 0 {t1+6*period+0.1n} 1.8 {t1+6*period+1.95n} 1.8 {t1+6*period+2.05n} 0
+ {t1+8*period} 0 {t1+8*period+0.1n} 1.8 {t1+8*period+1.95n} 1.8 {t1+8*period+2.05n} 0)
Rp outp 0 1meg
Rn outn 0 1meg

* CONTROLLER
.include $ROOT/benches/sar9_controller.spice

.control
tran 20p 120n 0 20p
eprint sample done code8 code7 code6 code5 code4 code3 code2 code1 code0 > ctrl_events.txt
.endc
