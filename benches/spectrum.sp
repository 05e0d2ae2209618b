* spectrum: the whole converter on a near-Nyquist sine, 64 kept conversions
.include $ROOT/spice/sar9_analog.spice
.include $ROOT/benches/sar9_harness.spice

* GAIN
* 0 dB, where both arrays switch
Vgain1 gain1_src 0 0
Vgain0 gain0_src 0 0

* INPUT
* 31 cycles in 64 conversions of 12 clock periods, -0.5 dBFS. The first
* conversion follows reset and is dropped by the post.
.param fsample={1/(12*4.1667n)}
.param fin={31/64*fsample}
.param amplitude={0.9*pow(10,-0.5/20)}
VINP inp_src 0 SIN({vcm} {amplitude/2} {fin})
VINN inn_src 0 SIN({vcm} {-amplitude/2} {fin})

.control
* KLU and device bypass with a 50 ps step give dc8 the same codes and figures
* as the default solver at 20 ps (tt), in 10 CPU minutes instead of 25
option klu bypass=1
save v(inp_src) v(inn_src)
tran 20p 3270n 0 50p
eprint sample done code8 code7 code6 code5 code4 code3 code2 code1 code0 > spectrum_events.txt
.endc
