sar9 datasheet
==============

sar9 is a 9-bit, 20 MS/s differential SAR ADC in SKY130 for one receive
channel of an in-probe 3-D ultrasound chip. It takes the echo from the TIA
through 100 ohm per side, samples it on the top plates of a split-capacitor
DAC through bootstrapped switches, and delivers a 9-bit offset-binary code
with a done strobe every 50 ns. The six largest capacitors of each side are
split in half and switched in opposite directions, so the comparator's input
common mode stays fixed through the conversion and its offset is a constant.
The converter has no trim, and offset and gain error are given untrimmed.
Four input ranges in steps of 3 dB, picked by GAIN[1:0] between conversions,
serve time-gain compensation (section Gain steps).

The analog blocks are transistor-level schematics on the sky130A PDK, and the
DAC unit array is drawn in Magic and extracted. The controller is synthesisable
SystemVerilog that goes through the stock OpenROAD flow on sky130_fd_sc_hd.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 18 56

   * - Pin
     - Direction
     - Level
     - Function
   * - VINP, VINN
     - in
     - vcm +/- 0.45 V
     - Differential input, 1.8 Vpp full scale at 0 dB (1 LSB = 3.52 mV),
       vcm at mid-supply. Each pin must be driven through about 100 ohm, and
       sees the switch and about 10.4 pF of DAC (both arrays) while SAMPLE
       is high.
   * - VREF
     - in
     - 0.9 V
     - DAC reference at 0 and +6 dB, fed through 10 ohm. sar9_refmux puts
       the drivers' rail VREFD on it, and sar9_decap (20.35 pF at cap low)
       decouples VREFD on chip.
   * - VREFL
     - in
     - 0.636 V
     - DAC reference at +3 and +9 dB (VREF over the root of two), fed
       through 10 ohm.
   * - GAIN[1:0]
     - in
     - 1.8 V
     - Gain step of the next conversion (00 0 dB, 01 +3 dB, 10 +6 dB,
       11 +9 dB), taken at the falling edge of CLK where SAMPLE rises. It
       must settle within 1 ns of the CLK rise before that edge.
   * - CLK
     - in
     - 1.8 V
     - 240 MHz at 50 % duty, 12 cycles a conversion.
   * - RST_N
     - in
     - 1.8 V
     - Controller reset, active low, asynchronous. The first conversion after
       its release is a valid one.
   * - CODE[8:0]
     - out
     - 1.8 V
     - Offset binary, 0 at -FS. Changes half a cycle before DONE rises and
       holds for the whole next conversion.
   * - DONE
     - out
     - 1.8 V
     - High for one CLK cycle when CODE is new. Strobe CODE on its rise.
   * - GAINQ[1:0]
     - out
     - 1.8 V
     - Gain step of the conversion in CODE, loaded with it.
   * - SELL
     - controller to analog
     - 1.8 V
     - Puts VREFD on VREFL at +3 and +9 dB. It changes where SAMPLE rises.
   * - VDD, VSS
     - supply
     - 1.7 to 1.9 V
     - Analog supply and ground. The controller's logic has its own supply.

Operation
---------

Each conversion takes 12 cycles of CLK. SAMPLE is high for three cycles
(12.5 ns), from the falling edge that ends the previous conversion, while the
*a* halves and the monotonic capacitors sit at VREF and the *b* halves at
ground. SAMPLE falls half a cycle before the first decision. The controller
gates CLK into the comparator clock CLKC, which rises nine times, once a
decision. Each decision passes through one latch in the controller, open
while CLK is high in that decision, straight to its DAC lines, and the DAC
settles until the next CLKC rise. At the falling edge where SAMPLE rises the
line latches are copied and cleared, so the drivers return to their sampling
state as tracking starts, and GAIN is taken for the conversion that samples
then. Array B's line latches take the same comparator outputs on the same
edges, but open only at 0 and +3 dB. CODE loads a cycle later, at the next falling edge,
and DONE rises half a cycle after that.

.. figure:: timing.png

   One conversion of the model at tt, each controller output drawn at the
   routed flow's typical-corner delay (``make datasheet-plots``). The code
   shown is the previous conversion's until CODE changes.

After RST_N rises the controller holds SAMPLE low for at least one cycle with
the drivers in their sampling state, so the bootstrap capacitors charge, and
then samples for three full cycles.

The controller's outputs leave at these delays in its routed layout, from the
flow bench (``signoff sim`` of flow on 2026-12-21, OpenSTA on the routed
netlist with its parasitics and no derate). Each is counted from the CLK edge
at the controller's clock pin. A DAC line follows its comparator output
through one latch. The benches take the slow figures at 1.7 V, the typical
ones at 1.8 V and the fast ones at 1.9 V.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Output, from
     - ss_n40C_1v60 (ns)
     - tt_025C_1v80 (ns)
     - ff_n40C_1v95 (ns)
   * - Line latch clock pins, from CLK rising
     - 1.116
     - 0.584
     - 0.393
   * - CLKC rising, from CLK rising
     - 1.191
     - 0.621
     - 0.413
   * - SAMPLE falling, from CLK falling
     - 1.710
     - 0.819
     - 0.544
   * - DAC line rising, from OUTP or OUTN (arrays A and B)
     - 1.085
     - 0.460
     - 0.267
   * - SELL, later edge, from CLK falling
     - 1.858
     - 0.888
     - 0.591
   * - CODE and GAINQ, latest bit, from CLK falling
     - 2.489
     - 1.197
     - 0.792
   * - DONE rising, from CLK rising
     - 1.548
     - 0.776
     - 0.511

Specification
-------------

Figures are from the sign-off run of ``make test`` in a clean clone of commit df0c5ca on
2026-12-21 unless a row names another run. They are at 0 dB, where both arrays switch. Minimum and maximum are over the
corners tt (1.8 V, 27 C), ss_hot (1.7 V, 85 C), ss_cold (1.7 V, -10 C) and
ff_cold (1.9 V, -10 C), and typical is tt. "Extracted array" means the whole
converter on transistors with the drawn DAC array extracted and every other
block as a schematic, "model" the real-number model fed by block runs at the
same corner and mismatch sample.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 12 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Source
   * - Resolution
     -
     - 9 bits
     -
     -
     -
   * - Conversion rate
     -
     - 20 MS/s
     -
     -
     - 240 MHz CLK, 12 cycles
   * - Full scale, differential
     -
     - 1.8 Vpp
     -
     -
     - VREF = 0.9 V
   * - Endpoint error of eight DC inputs (LSB)
     - 0.408
     - 0.408
     - 0.411
     - at most 2
     - extracted array, dc8
   * - Least code step of the eight inputs (codes)
     - 56
     - 57
     - 57
     - at least 1
     - extracted array, dc8
   * - Codes at -0.97 and +0.97 FS (ideal 7.7 and 504.3)
     - 5 and 505
     - 6 and 505
     - 6 and 506
     -
     - extracted array, dc8
   * - DNL, worst of 20 mismatch seeds (LSB)
     - 0.1001
     - 0.1001
     - 0.2079
     - at most 0.6
     - model, the worst seed at each corner. The least is at tt, the most
       at ss_cold, where the rail has not recovered by the decision.
   * - INL, worst of 20 seeds (LSB)
     - 0.096
     - 0.096
     - 0.199
     - at most 0.5 (stretch, tt)
     - model, the worst seed at each corner
   * - SNDR, 9.94 MHz at -0.5 dBFS (dB)
     - 54.01
     - 54.45
     - 55.01
     - at least 50 (slow corners)
     - model with comparator noise and kT/C, 20 seeds at ss_hot and
       ss_cold; typical from a nominal model run at tt (``signoff sim``
       of model on 2026-12-21)
   * - Comparator input common-mode spread in a conversion (mV)
     - 5.29
     - 5.52
     - 5.65
     - at most 40
     - extracted array, cm
   * - Comparator offset, sigma of 30 samples (mV)
     - 2.58
     -
     - 2.79
     - at most 4 (stretch 2)
     - schematic, comp
   * - Comparator input noise (mV rms)
     - 0.37
     - 0.46
     - 0.51
     -
     - estimate from ``.noise`` over the integration window (model block run)
   * - Model against transistors on the dc8 inputs (LSB)
     -
     - 0
     -
     - at most 1
     - agree at tt. The model gives the transistors' eight codes.
   * - Sampling switch Ron, largest (ohm)
     - 19.2
     - 23.3
     - 30.5
     -
     - schematic, bootsw_dc (``signoff sim`` at each corner, 2026-12-21)
   * - Sampler THD at 9.69 MHz, full scale (dBc)
     - -89.3
     - -86.9
     - -85.6
     -
     - schematic, bootsw (``signoff sim`` at each corner, 2026-12-21)
   * - Largest voltage across any switch device (V)
     - 1.865
     - 1.904
     - 1.932
     - at most 1.95
     - schematic, bootsw_dc
   * - Full-scale coverage, switched capacitance of both arrays over CT
     - 0.99032
     - 0.99230
     - 0.99392
     - at least 0.988
     - extracted arrays, cdac_ratio
   * - Controller setup slack, 240 MHz, 5 % derate (ns)
     -
     - 0.166
     -
     - at least 0
     - OpenROAD flow, slow and fast corners
   * - Controller hold slack (ns)
     -
     - 0.123
     -
     - at least 0
     - OpenROAD flow
   * - OUTP or OUTN to a DAC line, ss_n40C_1v60 with the derate (ns)
     -
     - 1.139
     -
     - at most 1.2
     - OpenROAD flow, the project's comp_to_line row
   * - Top difference moving before a decision, decisions 2 to 9 (LSB)
     - 0.010
     - 0.020
     - 0.228
     - at most 0.25
     - extracted array, dc8 (the project's settled row)
   * - Switch off before the first CLKC rise (ns)
     - 1.311
     - 1.703
     - 1.794
     - at least 0.3
     - extracted array, dc8 (the project's sample_lead row)
   * - Controller route violations
     -
     - 0
     -
     - 0
     - OpenROAD flow
   * - Controller testbench, failing conversions of 1158
     -
     - 0
     -
     - 0
     - Verilator, ideal front
   * - Unknown outputs after reset
     -
     - 0
     -
     - 0
     - Icarus

Power
-----

Power at 20 MS/s and 0 dB, from the runs of dc8 over eight conversions in the
clean-clone run of commit df0c5ca (VDD, VREF and VREFL at each corner), and
from each block's own bench at tt. For the other steps, the section Gain steps
gives the power over the conversions that follow a change into each step.
Their steady power has not been measured.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 28

   * - Supply or block
     - tt
     - Range
     - Source
   * - VDD
     - 0.345 mW
     - 0.289 to 0.391 mW
     - dc8
   * - VREF (the 0.9 V source through 10 ohm)
     - 0.205 mW
     - 0.183 to 0.232 mW
     - dc8
   * - VREFL (the 0.636 V source through 10 ohm), idle at 0 dB
     - under 0.001 mW
     -
     - dc8
   * - VDD, VREF and VREFL together
     - 0.550 mW
     - 0.518 to 0.574 mW
     - dc8 (row limit 1.2 mW at tt)
   * - Both arrays and their four drivers (VREF 223 uW, driver gates 184 uW and the pull-up inverters 12 uW on VDD)
     - 0.418 mW
     -
     - cdac_power (``signoff sim`` at tt, 2026-12-21)
   * - Comparator
     - 0.056 mW
     -
     - comp_speed (``make -j8``, 2026-12-21)
   * - Sampling switches, two
     - 0.024 mW
     -
     - bootsw (``signoff sim`` at tt, 2026-12-21)
   * - Controller logic at 240 MHz, own supply
     - 1.01 mW
     -
     - OpenROAD flow at tt_025C_1v80 with the port activity of the
       controller's testbench (flow bench, 2026-12-21)

The kit buffers on SAMPLE, SELL and the DAC lines draw the rest of VDD. The
controller's figure is OpenSTA's report of the routed design with the
activity of its ports only, taken from the testbench's VCD, and the clock
network at its full rate, so it counts the activity of no inner net. It rose
from 0.60 mW with the second set of line latches and their clock tree.

Transfer and linearity
----------------------

The transfer, DNL and INL below are the model's at tt with nominal
parameters, from a ramp of 64 steps a code with noise off (``make
datasheet-plots`` on 2026-12-21, DNL 0.070 LSB and INL 0.070 LSB). With the
one-latch loop every step has settled by the next decision at tt and at the
fast corner, so DNL there is set by mismatch. At the slow corners the
drivers' rail is still recovering from the largest step at decision 2
(dc8's settled row on the extracted arrays, 0.228 LSB at ss_cold in the
clean-clone run of commit 3147d6b), which adds to DNL at the codes where
decision 2 decides.

.. figure:: model_transfer.png

   Transfer of the model at tt, a 64-point-per-code ramp with noise off.

.. figure:: model_linearity.png

   DNL and INL of the model at tt from the same ramp's code histogram,
   against the line through the first and last transition levels.

Dynamic performance
-------------------

The model's SNDR for a 9.94 MHz sine at -0.5 dBFS over 1024 conversions is
54.73 dB at tt (nominal, noise on, ``make datasheet-plots`` on 2026-12-21).
The model with ideal parameters (model_run with no parameter file) gives
55.7 dB on the same record. On transistors, ``make spectrum`` (2026-12-21,
tt, nominal, no device noise) converted 64 samples of a 9.6875 MHz sine at
-0.5 dBFS with an SNDR of 56.28 dB, where the model on the same record gave
55.18 dB without noise. That run predates the one-latch loop and was not
repeated. It takes about 45 CPU minutes and is not part of CI.

.. figure:: model_spectrum.png

   1024 conversions of a 9.94 MHz sine at -0.5 dBFS, model at tt with
   comparator noise and kT/C on.

Gain steps
----------

Time-gain compensation shrinks the input range as the echo fades. GAIN[1:0]
picks one of four ranges in steps of 3 dB by reference and capacitor
selection. Array B hangs on the same tops as array A and samples the input
in every step. At 0 and +3 dB its lines switch exactly with array A's, so
the pair acts as one DAC of twice the capacitance. At +6 and +9 dB its lines
stay in their sampling state through the conversion, so it only loads the
tops and every step of array A is halved. sar9_refmux puts the drivers' rail
on VREFL at +3 and +9 dB. No switch sits on a top plate, and the common mode
stays fixed in every step. Array B's unit is 3 % smaller than array A's, so
the +6 and +9 dB steps sit about 0.1 dB under their nominal gains and keep
room for the comparator's offset at the ends of the range.

The gain is measured on transistors by the gains bench from the codes of
+/-0.97 of each step's full scale, and each step's linearity and SNDR come
from the model with 20 mismatch seeds at each corner (the clean-clone run of commit df0c5ca).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - 0 dB
     - +3 dB
     - +6 dB
     - +9 dB
   * - GAIN[1:0]
     - 00
     - 01
     - 10
     - 11
   * - Reference on the drivers' rail
     - VREF
     - VREFL
     - VREF
     - VREFL
   * - Array B during the conversion
     - switches
     - switches
     - held
     - held
   * - Full scale, nominal (Vpp differential)
     - 1.80
     - 1.27
     - 0.90
     - 0.64
   * - LSB, nominal (mV)
     - 3.52
     - 2.49
     - 1.76
     - 1.24
   * - Code width at tt (mV, model)
     - 3.495
     - 2.470
     - 1.775
     - 1.254
   * - Gain against 0 dB, over the corners (dB, transistors)
     - 0
     - 3.016
     - 5.880 to 5.916
     - 8.896 to 8.914
   * - DNL, worst of 20 seeds at every corner (LSB, model)
     - 0.208
     - 0.239
     - 0.189
     - 0.205
   * - INL, worst of 20 seeds at every corner (LSB, model)
     - 0.199
     - 0.201
     - 0.143
     - 0.149
   * - SNDR at -0.5 dBFS of the step, 9.94 MHz, least of 20 seeds at the slow corners (dB, model)
     - 54.01
     - 53.30
     - 51.92
     - 50.54
   * - Least room from the codes of +/-0.97 FS to 1 and 510, with each seed's offset (codes, model)
     - 2
     - 1
     - 4
     - 2
   * - Comparator input noise at tt, estimate from .noise (LSB rms)
     - 0.13
     - 0.19
     - 0.26
     - 0.37
   * - VDD, VREF and VREFL power over the first conversions after a change into the step, tt (mW, transistors)
     - 0.630
     - 0.463
     - 0.567
     - 0.354

The rows dnl_g1 to dnl_g3 (at most 0.6 LSB), sndr_g1 to sndr_g3 (at least
50 dB at ss_hot and ss_cold), ends_g0 to ends_g3 (codes inside 1 to 510),
gain_step_1 to gain_step_3 (within 0.3 dB of 3, 6 and 9 dB) and
first_after_change (at most 1 LSB) are the project's own and hold at every
corner. The power of each step is the gains bench's average at tt over the
conversions that follow the change into that step, with inputs at the ends of
its range (transistors with the extracted arrays, clean-clone run of commit
3147d6b), so it includes the switching of the reference and of array B and is
not the step's steady power. At 0 dB, dc8 gives 0.550 mW for steady
conversions in the same run. The +9 dB step has the least SNDR margin, because
the comparator's noise does not shrink with the range.

A change of step takes effect at the falling edge of CLK where SAMPLE rises.
SELL and the enables of array B's latches change there, while the tops track,
so the rail has the whole 12.5 ns of sampling to move. It is within
0.016 LSB of the new reference at the end of sampling at every corner
(refmux bench, rail_after_gain_change row). GAINQ loads with CODE and names
the step of that conversion. The first conversion after a change is as good
as a settled one: a conversion of +0.97 FS at 0 dB followed by -0.97 FS at
+9 dB, and the return to 0 dB, differ from the settled conversions of the
same inputs by 0 to 1 LSB over the corners (gains bench).

.. figure:: gain_steps_sndr.png

   SNDR of the model at tt against input amplitude for the four steps, from
   -60 dBFS to full scale of the 0 dB step, from a nominal model run at tt
   (``signoff sim`` of model on 2026-12-21, then ``scripts/gain_plot.tcl``).
   Together the steps give a dynamic range of 60.2 dB.

Layout
------

.. figure:: sar9_cdac.png

   The DAC unit array (``make layout-png``): 2 x 255 units of 3 x 3 um
   cap_mim_m3_1 in common centroid, in a ring of dummies, with the whole array
   above and one corner below.

Array B is drawn by the same script with a 2.95 um unit and looks the same.
Both arrays are DRC clean in the kit's KLayout deck and in Magic's rules, and
each matches its schematic in Netgen (510 units and 31 ports). The other
blocks are schematics.

Estimated and not run
---------------------

- The benches take each controller output at the routed flow's delay for
  its Liberty corner, chosen by supply. CLKC leaves its gate 7 to 52 ps
  after the line latches' clock, less than d_cosim's output bridge needs,
  so the Verilated controller's clock runs 58 to 103 ps early and its
  latches close that much before the routed ones. That can only add
  undecided decisions, and dc8 counts none. At the ff_hot_low crossing the
  slow figures apply, since a deck cannot see the process.
- Comparator noise is an estimate from ``.noise`` of the preamplifier at
  its integrating operating point over its integration window, because
  ngspice has no periodic noise analysis and its devices are silent in
  transient. kT/C noise is computed from the loaded top capacitance. Both
  are drawn in the model with a fixed seed and are absent from the
  transistor runs.
- DNL, INL and SNDR come from the model only. The transistor spectrum
  (``make spectrum``) is one nominal run of 64 conversions at tt and is not
  part of CI.
- Only the DAC unit array is drawn and extracted. The switches, drivers,
  comparator, decap and the kit cells between them are schematics with
  junction areas and estimated wire loads, and the controller has no layout
  in the converter's runs beyond its own flow.
- Gain error and offset are untrimmed and are given only through the end
  codes of dc8. No trim exists.
