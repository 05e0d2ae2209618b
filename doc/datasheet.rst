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
     - Differential input, 1.8 Vpp full scale (1 LSB = 3.52 mV), vcm at
       mid-supply. Each pin must be driven through about 100 ohm, and sees
       the switch and 5.4 pF of DAC while SAMPLE is high.
   * - VREF
     - in
     - 0.9 V
     - DAC reference, fed through 10 ohm. sar9_decap (20.35 pF at cap low)
       decouples it on chip.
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
state as tracking starts. CODE loads a cycle later, at the next falling edge,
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
     - 0.876
     - 0.456
     - 0.307
   * - CLKC rising, from CLK rising
     - 0.928
     - 0.483
     - 0.319
   * - SAMPLE falling, from CLK falling
     - 1.679
     - 0.799
     - 0.529
   * - DAC line rising, from OUTP or OUTN
     - 0.980
     - 0.433
     - 0.261
   * - CODE, latest bit, from CLK falling
     - 2.379
     - 1.146
     - 0.757
   * - DONE rising, from CLK rising
     - 1.526
     - 0.768
     - 0.506

Specification
-------------

Figures are from the sign-off run of ``make test`` in a clean clone of commit b1757cf on
2026-12-21 unless a row names another run. Minimum and maximum are over the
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
     - 0.661
     - 0.661
     - at most 2
     - extracted array, dc8
   * - Least code step of the eight inputs (codes)
     - 56
     - 56
     - 57
     - at least 1
     - extracted array, dc8
   * - Codes at -0.97 and +0.97 FS (ideal 7.7 and 504.3)
     - 5 and 505
     - 5 and 506
     - 6 and 506
     -
     - extracted array, dc8
   * - DNL, worst of 20 mismatch seeds (LSB)
     - 0.0998
     - 0.1014
     - 0.1195
     - at most 0.6
     - model, the worst seed at each corner. The least is at ss_hot and
       ss_cold, the most at ff_cold.
   * - INL, worst of 20 seeds (LSB)
     - 0.106
     - 0.109
     - 0.124
     - at most 0.5 (stretch, tt)
     - model, the worst seed at each corner
   * - SNDR, 9.94 MHz at -0.5 dBFS (dB)
     - 54.09
     - 54.73
     - 55.33
     - at least 50 (slow corners)
     - model with comparator noise and kT/C, 20 seeds at ss_hot and
       ss_cold; typical from the nominal tt run of ``make datasheet-plots``
   * - Comparator input common-mode spread in a conversion (mV)
     - 5.59
     - 5.75
     - 5.78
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
     - 1
     -
     - at most 1
     - agree at tt. The end codes are equal (5 and 506). Inputs 4 and 5
       sit within 0.15 mV of a threshold on transistors.
   * - Sampling switch Ron, largest (ohm)
     - 40.6
     - 49.3
     - 64.7
     -
     - schematic, bootsw_dc (``make -j8 blocks``, 2026-12-20)
   * - Sampler THD at 9.69 MHz, full scale (dBc)
     - -89.6
     - -87.9
     - -86.1
     -
     - schematic, bootsw (``make -j8 blocks``, 2026-12-20)
   * - Largest voltage across any switch device (V)
     - 1.870
     -
     - 1.944
     - at most 1.95
     - schematic, bootsw_dc
   * - 256 Cu/CT, full-scale coverage
     - 0.98941
     -
     - 0.99325
     - at least 0.988
     - extracted array, cdac_ratio
   * - Controller setup slack, 240 MHz, 5 % derate (ns)
     -
     - 0.503
     -
     - at least 0
     - OpenROAD flow, slow and fast corners
   * - Controller hold slack (ns)
     -
     - 0.147
     -
     - at least 0
     - OpenROAD flow
   * - OUTP or OUTN to a DAC line, ss_n40C_1v60 with the derate (ns)
     -
     - 1.029
     -
     - at most 1.2
     - OpenROAD flow, the project's comp_to_line row
   * - Top difference moving before a decision, decisions 2 to 9 (LSB)
     - 0.016
     - 0.016
     - 0.033
     - at most 0.25
     - extracted array, dc8 (the project's settled row)
   * - Switch off before the first CLKC rise (ns)
     - 1.107
     - 1.611
     - 1.727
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

Power at 20 MS/s, from the extracted-array runs of dc8 over eight
conversions (VDD and VREF, ``signoff sim`` at each corner on 2026-12-21) and
from each block's own bench at tt.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 28

   * - Supply or block
     - tt
     - Range
     - Source
   * - VDD
     - 0.192 mW
     - 0.160 to 0.219 mW
     - dc8
   * - VREF (the 0.9 V source through 10 ohm)
     - 0.106 mW
     - 0.095 to 0.118 mW
     - dc8
   * - VDD and VREF together
     - 0.298 mW
     - 0.275 to 0.314 mW
     - dc8 (row limit 1.2 mW at tt)
   * - DAC and drivers (VREF 114 uW, driver gates 85 uW on VDD)
     - 0.199 mW
     - 0.193 to 0.199 mW
     - cdac_power (``signoff sim`` at each corner, 2026-12-21)
   * - Comparator
     - 0.056 mW
     -
     - comp_speed (``make -j8``, 2026-12-21)
   * - Sampling switches, two
     - 0.023 mW
     -
     - bootsw (``make -j8 blocks``, 2026-12-20)
   * - Controller logic at 240 MHz, own supply
     - 0.599 mW
     -
     - OpenROAD flow at tt_025C_1v80 with the port activity of the
       controller's testbench (flow bench, 2026-12-21)

The kit buffers on SAMPLE and the DAC lines draw the rest of VDD. The
controller's figure is OpenSTA's report of the routed design with the
activity of its 44 ports taken from the testbench's VCD and the clock
network at its full rate. The clock tree and the registers' clock pins
take 62 % and 38 % of it. The copy and code registers, idle for all but
one cycle of twelve, sit behind clock gates.

Transfer and linearity
----------------------

The transfer, DNL and INL below are the model's at tt with nominal
parameters, from a ramp of 64 steps a code with noise off (``make
datasheet-plots`` on 2026-12-21, DNL 0.070 LSB and INL 0.070 LSB). With the
one-latch loop every step has settled by the next decision at every corner,
so DNL is set by mismatch.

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

Layout
------

.. figure:: sar9_cdac.png

   The DAC unit array (``make layout-png``): 2 x 255 units of 3 x 3 um
   cap_mim_m3_1 in common centroid, in a ring of dummies, with the whole array
   above and one corner below.

The array is the only block drawn so far. It is DRC clean in the kit's
KLayout deck and in Magic's rules, and matches its schematic in Netgen (510
units and 31 ports). The other blocks are schematics.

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
