Block figures
=============

These are the figures of each analog block from its own bench in
``signoff/sar9.toml``, run once at each corner with no mismatch by ``make -j8
blocks`` on 2026-12-20. The switch, the drivers, the reference mux and both
arrays were run again for the gain steps on 2026-12-21 (``signoff sim`` of
each bench at each corner, and ``signoff run`` of ``signoff/sar9_cdac.toml``).
sar9_bootsw, sar9_drv, sar9_comp, sar9_decap and sar9_refmux are
schematics with junction areas and estimated wire loads. sar9_cdac is the
drawn array, extracted (capacitance only). Budgets are the plan's, and a
figure that misses one is on the pending list.

Sampling switch (sar9_bootsw)
-----------------------------

The switch is a 38 um nfet_01v8_lvt whose gate is lifted by a 32 x 32 um
cap_mim_m3_1 (about 2 pF). It was 18 um with a 22 um capacitor until array B
doubled the load, and every gate-drive device doubled with it. The devices
whose gate or drain rides on the boosted gate sit in an isolated p-well at
CBOT over a deep n-well at VDD, so gate and body ride together on the
bootstrap capacitor and the main switch has no body effect. bootsw_dc
measures Ron at seven input levels, a full-scale step, charge injection, the
off capacitance and the largest voltage between any two terminals of any
device over track and hold with the input at both ends of the range. bootsw
drives a pair of switches with a full-scale differential sine at 9.6875 MHz
(31/64 of 20 MS/s) through 100 ohm into both arrays' CT (one 72.5 um plate,
about 10.6 pF at tt) and takes THD from 64 held samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Ron, largest (ohm)
     - 32
     - 23.3
     - 30.5
     - 23.6
     - 19.2
   * - Ron spread (+/- %)
     - 10
     - 0.32
     - 0.41
     - 0.36
     - 0.24
   * - Tracking error after 12.5 ns (LSB)
     - 0.1
     - 0.083
     - 0.355
     - 0.240
     - 0.018
   * - Sampler THD near Nyquist (dBc)
     - -62
     - -86.9
     - -85.6
     - -89.3
     - -87.4
   * - Drain capacitance at VOUT (fF)
     - 24 (12 for each array)
     - 21.7
     - 23.5
     - 23.1
     - 20.1
   * - Largest terminal voltage (V)
     - 1.95 (row bootsw_stress)
     - 1.904
     - 1.865
     - 1.901
     - 1.932
   * - Charge injection on CT (mV, common mode)
     -
     - -10.1
     - -8.1
     - -8.2
     - -12.6
   * - Power per switch (uW)
     - 50
     - 12.0
     - 11.5
     - 10.5
     - 12.8

The tracking error misses its budget at the slow corners. The time constant
of 100 ohm of source and the switch into 12.4 pF is 1.6 ns at ss_hot, and
even an ideal switch would leave 0.04 LSB, so the budget is on the pending
list. The residue is linear in the step, a memory of one sample rather than
distortion, and the gains bench measures it on the worst change of step. The
largest terminal voltage is set by the kit buffer's overshoot on SAMPLE and
SAMPLEB, which the bench drives as the converter does.

DAC, drivers and reference decoupling (sar9_cdac, sar9_drv, sar9_decap)
-----------------------------------------------------------------------

The drawn array has 2 x 255 units of 3 x 3 um cap_mim_m3_1, common-centroid
inside a ring of dummies (``doc/sar9_cdac.png``, written by ``make
layout-png``). Each line's units are symmetric about the array's centre, and
line 1 is the centre unit. The scale dummy of the plan is left out, which buys
back one Cu of span. Top plates join by 0.5 um met4 links through the row gaps
and a met5 bar, and bottom plates by met2 tracks under their own row's plates
to met1 collectors on the nearer side, so no bottom-plate track runs under a
top-plate link outside a plate. The array covers 0.023 mm2.

The drivers are inverters from VREF with pfet_01v8_lvt pull-ups at
L = 0.35 um, 140 um wide on the 64-unit lines and scaled with the capacitor
below that, with nfet pull-downs of 36 um there. They were 200 um while the
controller's path took 2.55 ns of the cycle, and went back to 0.7 of that
width once the loop became one latch (1.03 ns at the flow's slow corner),
which brings the DAC and driver power under its 200 uW share. The kit cells
ahead of them are buf_12 on line 14 and bufinv_16 on line 13, with inverting
cells on every *b* half. sar9_decap is 23 plates of 22.24 x 22.24 um again.
The driver figures below are from ``signoff sim`` of drv_step and cdac_power
at each corner on 2026-12-21, after that change and before array B was added.
The next section has the figures with both arrays on the rail. drv_step switches the
largest pair as after the first decision, with VREF through 10 ohm, and
settle time runs from the input edge's 50 % point to the last time the
differential top is outside 1/4 LSB. Its tops carry the plan's budget loads
(12 fF for the switch and 25 fF for the comparator) on the extracted array.
cdac_power runs two conversions at 20 MS/s. cdac_ratio, in
``signoff/sar9_cdac.toml``, takes the array's weights and top-plate
parasitic from AC runs with the real switch open and the comparator in reset,
the state at each sampling and decision instant.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Settle time of the largest step (ns)
     - 1.3
     - 1.01
     - 1.19
     - 1.28
     - 0.86
   * - VREF droop 2 ns after the edge (mV)
     - 0.88 (1/4 LSB)
     - 0.09
     - 0.23
     - 0.26
     - 0.03
   * - 256 Cu/CT in drv_step, budget loads
     -
     - 0.9885
     - 0.9908
     - 0.9908
     - 0.9857
   * - Line 14 input capacitance (fF)
     -
     - 239
     - 236
     - 220
     - 247
   * - DAC and driver power (uW)
     - 200
     - 199
     - 197
     - 193
     - 199

The extraction gives the array's own top-plate parasitic as 45.8 fF a side,
against the 13 fF wiring estimate, and each top carries 65.9 to 67.1 fF with
the switch and comparator. The coverage row (256 Cu/CT on cdac_ratio, at
least 0.988) is met at every corner, 0.98941 at ff_cold in the sign-off run,
because the comparator loads the tops with 11 fF in reset, not with its
25 fF budget, and the dummy unit is gone. drv_step's figure, on the budget
loads, is 0.9857 at cap low and is not the row's.

The extracted lines also couple to each other: 233 fF from line 13 to the
other lines, and 12 to 49 fF on each of lines 1 to 8. This is driver load,
which the settle times above include. The extracted weights are about 1.0 fF
a unit above the kit's model, of which an extraction of a single unit puts
0.86 fF between its plates beside the device, from met4 over the plate that
the capm screens in silicon. The weights keep their ratios, because every
unit carries the same amount.

The decap is 23 plates, 23.06 pF at tt and 20.35 pF at cap low (an AC run of
the cell), which meets the plan's 20 pF floor with 10 ohm x C of 0.26 ns at
cap high. While the controller's path left the drivers about 1 ns it held its
droop into the next decision, and it was cut to 10 plates then. With the
one-latch loop the rail recovers before each decision: about 0.3 ns of the
1.28 ns settle time at ss_cold is the rail, and with an ideal rail the same
step settles in 1.00 ns.

Gain steps: array B, the drivers from either reference and the mux (sar9_cdacb, sar9_refmux)
-----------------------------------------------------------------------------------------------

Array B is array A drawn by the same script with a 2.95 um unit, with the same
pitch, placement and wiring. It is a second cell of ``signoff/sar9_cdac.toml``,
so one run checks both arrays' DRC, LVS and extraction and the coverage bench
loads the tops with both. Its unit is 0.9696 of array A's at tt (20.23 fF
against 20.86 fF extracted), so the +6 and +9 dB steps sit about 0.1 dB under
their nominal gains and keep room for the comparator's offset. The project's
unit_b row holds that ratio between 0.96 and 0.98. cdac_ratio now drives the
tops in antiphase with both arrays, one switch on each top and the comparator
in reset, and cu_ratio is the switched capacitance of both arrays over CT.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Coverage, both arrays (row at least 0.988)
     - 0.99230
     - 0.99390
     - 0.99392
     - 0.99032
   * - Unit B over unit A
     - 0.96956
     - 0.97028
     - 0.97028
     - 0.96884
   * - Unit A, extracted (fF)
     - 20.86
     - 24.50
     - 24.50
     - 17.63
   * - Unit B, extracted (fF)
     - 20.23
     - 23.77
     - 23.77
     - 17.08
   * - Parasitic on each top (fF)
     - 122.8
     - 124.1
     - 123.9
     - 121.6

sar9_refmux puts the drivers' rail VREFD on VREF or VREFL. Both switches are
nfet_01v8_lvt at L = 0.15 um gated from VDD, 3200 um on the VREF side and
500 um on the VREFL side, because a pfet from VREF has about 0.2 V of
overdrive when slow and cold. An inverter on SELL and two cross-coupled NOR
gates, each followed by two inverters, make the change break-before-make.
The refmux bench loads the rail with all four drivers and both arrays
tracking through a stand-in switch.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Switch on VREF (ohm)
     - 5
     - 1.00
     - 3.20
     - 4.42
     - 0.50
   * - Switch on VREFL (ohm)
     - 5
     - 2.94
     - 4.82
     - 3.68
     - 2.04
   * - SELL to 1/4 LSB of VREFL (ns)
     - 4
     - 6.10
     - 7.82
     - 7.58
     - 4.96
   * - SELL to 1/4 LSB of VREF (ns)
     - 4
     - 5.27
     - 6.94
     - 7.39
     - 4.32
   * - Gap with both switches off, to VREFL (ns)
     -
     - 0.217
     - 0.276
     - 0.286
     - 0.162
   * - Rail 12.5 ns after SELL, worst (LSB, row 0.25)
     -
     - 0.0024
     - 0.0170
     - 0.0145
     - 0.0003

Every driver line carries an nfet_01v8_lvt pull-up beside its LVT pfet,
gated from a small inverter on VDD (24 um on lines 14 and 13), because the
pfet has about 80 mV of overdrive from VREFL at ss_cold. drv_step now runs
both arrays from the mux, once at VREF and once at VREFL.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - ss_hot
     - ss_cold
   * - Settle time of the largest step from VREF (ns)
     - 1.3
     - 2.06
     - 2.13
   * - Settle time of the largest step from VREFL (ns)
     - 1.3
     - 2.17
     - 1.92
   * - Rail 1.5 ns after the edge, VREF and VREFL (LSB of the step)
     - 0.25
     - 1.22 and 1.39
     - 1.29 and 1.02
   * - Rail dip, VREF and VREFL (mV)
     -
     - 29.2 and 24.7
     - 30.2 and 25.5

The settle times and the rail miss their budgets. The rail recovers through
the 10 ohm feed with about 0.5 ns, and a short in place of the mux still
leaves 0.525 LSB, so both are on the pending list. In the converter the
decision comes about 2.3 ns after a line's edge at ss_cold, later than
drv_step's 1.5 ns, and dc8's settled row holds at 0.228 LSB there. The DAC
and its drivers draw 418 uW at tt at 0 dB with both arrays (cdac_power),
222 uW of it from VREF.

Comparator (sar9_comp)
----------------------

An integrating preamplifier (nfet pair 8/0.6 um, no static bias) feeds a
StrongARM latch with a pfet input pair that wakes once the preamplifier
outputs have fallen by |Vtp|, after a gain of about 11. Two inverters on each
side return both outputs to zero while CLKC is low. comp_speed gives the
decision time for a 0.5 LSB input with CT on the inputs and a kit buf_4 on
each output, as in sar9_analog since the controller's flow (``make -j8`` of
comp_speed on 2026-12-21). The noise figure is an estimate from ``.noise`` of the
preamplifier held at its integrating operating point, not a transient noise
run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Decision time at 0.5 LSB (ns)
     - 0.8 at ss
     - 0.420
     - 0.576
     - 0.662
     - 0.305
   * - Input noise, estimated from .noise (mV rms)
     - 0.6
     - 0.45
     - 0.49
     - 0.36
     - 0.43
   * - Input capacitance, reset / evaluating (fF)
     - 25
     - 11.2 / 28.3
     - 11.3 / 27.3
     - 11.4 / 28.3
     - 11.2 / 29.2
   * - Kickback residual before the next decision (LSB)
     - 0.25
     - 0.00003
     - 0.00000
     - 0.00003
     - 0.00003
   * - Power at 20 MS/s (mW)
     - 0.15
     - 0.056
     - 0.050
     - 0.045
     - 0.066

Offset sigma over 30 fixed-seed mismatch samples comes from the comp bench in
the sign-off run and is given in the README.

Crossings
---------

The four corners of the specification leave out some crossings of its
ranges. ``make -j8 crossings`` on 2026-12-20 ran each block's shortest bench
once at slow and cold (ss_cold), at fast and hot with low supply (ff_hot_low:
ff, 1.7 V, 85 C, res and cap low) and with the passives against the
transistors (ss_cold_rclow: ss, 1.7 V, -10 C, res and cap low; ff_cold_rchigh:
ff, 1.9 V, -10 C, res and cap high), and dc8 at ff_hot_low. The drv_step rows
and dc8 are from ``make -j5`` of those runs on 2026-12-21, after the drivers
and decap of the review's RV-5. The corners are in ``corners/crossings.toml``,
which only ``signoff sim`` reads. The array is the extraction and the other
blocks are schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold
     - ff_hot_low
     - ss_cold_rclow
     - ff_cold_rchigh
   * - bootsw_dc largest terminal voltage (V)
     - 1.95
     - 1.915
     - 1.786
     - 1.901
     - 1.944
   * - bootsw_dc Ron, largest (ohm)
     - 60
     - 50.0
     - 53.9
     - 50.5
     - 40.4
   * - bootsw_dc drain capacitance (fF)
     - 12
     - 11.0
     - 10.0
     - 11.0
     - 9.6
   * - drv_step settle time (ns)
     - 2.0
     - 1.05
     - 0.79
     - 0.85
     - 0.88
   * - drv_step VREF droop (mV)
     - 0.88
     - 0.04
     - 0.00
     - 0.01
     - 0.01
   * - cdac_ratio 256 Cu/CT
     - 0.988
     - 0.99325
     - 0.98928
     - 0.98915
     - 0.99344
   * - comp_speed decision time (ns)
     - 0.8
     - 0.659
     - 0.396
     - 0.659
     - 0.302

dc8 at ff_hot_low converts the eight inputs to 5, 67, 132, 188, 324, 380, 445
and 506, an endpoint error of 0.411 LSB with steps of at least 56 codes, and
0.298 mW (``make -j5`` of the crossings on 2026-12-21, with the controller's
flow-timed path of the time). That run predates the one-latch loop and the
resized drivers and was not repeated. The benches now pick the flow's
corner by supply, so ff_hot_low would take the slow corner's delays (on the
pending list).

The first run of the crossings gave 2.073 V from drain to gate on the
switch's M7 at ff_cold_rchigh. The gate had fallen and M5 tied PGATE to CTOP,
but CTOP was still VDD above CBOT, which the larger C1 and C2 of cap high let
fall slowly, while SAMPLE was already low. M12 now cascodes M7, gated from
CTOP, and the switch figures above and in the table are after that change
(``signoff sim`` of bootsw_dc at each crossing). The largest terminal voltage
at ff_cold and ff_cold_rchigh, 1.944 V, is then set by the kit buffer's
overshoot on SAMPLEB.
