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
ground. SAMPLE falls half a cycle before the first decision. The comparator
clock CLKC is CLK gated by the conversion, so it rises nine times, once a
decision. Each decision sets a latch in the controller that switches the
drivers at once, and the DAC settles until the next CLKC rise. CODE is loaded
at the falling edge that ends the conversion, and DONE rises half a cycle
later.

.. figure:: timing.png

   One conversion of the model at tt (``make datasheet-plots``). The code
   shown is the previous conversion's until CODE changes.

After RST_N rises the controller holds SAMPLE low for at least one cycle with
the drivers in their sampling state, so the bootstrap capacitors charge, and
then samples for three full cycles.

Specification
-------------

SPEC_TABLE

Power
-----

POWER_TABLE

Transfer and linearity
----------------------

LINEARITY_TEXT

.. figure:: model_transfer.png

   Transfer of the model at tt, a 64-point-per-code ramp with noise off.

.. figure:: model_linearity.png

   DNL and INL of the model at tt from the same ramp's code histogram,
   against the line through the first and last transition levels.

Dynamic performance
-------------------

SPECTRUM_TEXT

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

NOT_RUN_TEXT
