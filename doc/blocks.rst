Block figures
=============

These are the first-cut figures of each analog block, from its own bench in
``signoff/sar9.toml``. Every figure here is from the schematic (transistors
with junction areas and estimated wire loads) and was made by ``make -j8
blocks`` on 2026-12-20, which runs each block bench once at each corner with
no mismatch. Budgets are the plan's, and a figure that misses one is on the
pending list.

Sampling switch (sar9_bootsw)
-----------------------------

The switch is an 18 um nfet_01v8_lvt whose gate is lifted by a 22 x 22 um
cap_mim_m3_1 (about 1 pF). bootsw_dc measures Ron at seven input levels, a
full-scale step, charge injection and the off capacitance. bootsw drives a
pair of switches with a full-scale differential sine at 9.6875 MHz (31/64 of
20 MS/s) through 100 ohm into CT and takes THD from 64 held samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Ron, largest (ohm)
     - 60
     - 53.7
     - 72.6
     - 55.4
     - 43.2
   * - Ron spread (+/- %)
     - 10
     - 2.4
     - 3.6
     - 3.1
     - 1.6
   * - Tracking error after 12.5 ns (LSB)
     - 0.1
     - 0.0003
     - 0.0054
     - 0.0016
     - 0.00001
   * - Sampler THD near Nyquist (dBc)
     - -62
     - -83.2
     - -79.0
     - -80.1
     - -76.6
   * - Drain capacitance at VOUT (fF)
     - 12
     - 10.4
     - 11.2
     - 11.0
     - 9.6
   * - Charge injection on CT (mV, common mode)
     -
     - -7.5
     - -5.6
     - -5.7
     - -9.9
   * - Power per switch (uW)
     - 50
     - 8.2
     - 8.3
     - 7.1
     - 8.6

Note that some devices see more than vdd for tens of picoseconds at turn-off
(2.09 V at tt, 2.10 V at ss_cold). The stress is not judged by any check and is
listed as pending.

DAC, drivers and reference decoupling (sar9_cdac, sar9_drv, sar9_decap)
-----------------------------------------------------------------------

Each unit is its own 3 x 3 um cap_mim_m3_1, so each draws its own mismatch as
the drawn array will. The drivers are inverters from VREF with
pfet_01v8_lvt pull-ups at L = 0.35 um, 80 um wide on the 64-unit lines and
scaled with the capacitor below that. sar9_decap is 20 plates of
22.24 x 22.24 um. drv_step switches the largest pair as after the first
decision, with VREF through 10 ohm, and settle time runs from the input
edge's 50 % point to the last time the differential top is outside 1/4 LSB.
cdac_power runs two conversions at 20 MS/s.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Settle time of the largest step (ns)
     - 2.0
     - 1.14
     - 1.45
     - 1.65
     - 0.90
   * - VREF droop 2 ns after the edge (mV)
     - 0.88 (1/4 LSB)
     - 0.08
     - 0.32
     - 0.39
     - 0.02
   * - 256 Cu/CT
     - 0.988 at cap low
     - 0.9902
     - 0.9917
     - 0.9917
     - 0.9883
   * - Line 14 input capacitance (fF)
     -
     - 125
     - 124
     - 114
     - 129
   * - DAC and driver power (uW)
     - 200
     - 124
     - 131
     - 128
     - 123

The decap is 20.05 pF at tt but 17.7 pF at cap low, and 10 ohm x C is
0.236 ns at cap high. Both miss the plan's figures, while the settling and
droop above hold at every corner.

Comparator (sar9_comp)
----------------------

An integrating preamplifier (nfet pair 8/0.6 um, no static bias) feeds a
StrongARM latch with a pfet input pair that wakes once the preamplifier
outputs have fallen by |Vtp|, after a gain of about 11. Two inverters on each
side return both outputs to zero while CLKC is low. comp_speed gives the
decision time for a 0.5 LSB input with CT on the inputs and a kit-cell input
on the outputs. The noise figure is an estimate from ``.noise`` of the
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
     - 0.418
     - 0.573
     - 0.659
     - 0.302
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
     - 0.00006
     - 0.00003
     - 0.00003
   * - Power at 20 MS/s (mW)
     - 0.15
     - 0.056
     - 0.049
     - 0.044
     - 0.066

Offset sigma over 30 fixed-seed mismatch samples comes from the comp bench in
the sign-off run and is given in the README.
