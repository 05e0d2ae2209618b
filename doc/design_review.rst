Design review
=============

The plan was reviewed before any circuit was designed, and a second review of
the plan added three cases later. Each finding below gives the failing case,
its severity, the fix and the test or run that covers it. Figures name the run
that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A pfet_01v8 pull-up fed from VREF = 0.9 V has almost no overdrive at
       ss_cold, so the *b* half of the largest pair rises too slowly.
     - Breaks linearity, monotonic and cm_move at ss_cold.
     - Pull-ups are pfet_01v8_lvt at L = 0.35 um with the n-well at VREF,
       sized at ss_cold with cap high. No nfet helper, since sar9_drv has no
       VDD port.
     - ``make drv-step`` (drv_step at ss_cold). RESULT_DR1
   * - DR-2
     - A decision captured by a register leaves only the low half cycle for
       the DAC to settle.
     - Breaks DNL on transistors.
     - Set-only latches, one for each polarity of each decision, load the
       comparator's return-to-zero outputs while a registered one-hot pointer
       selects the bit, and drive the DAC at once.
     - dc8 at every corner, with the inner inputs of R2-1. Cycle budget
       RESULT_DR2
   * - DR-3
     - Evenly spaced dc8 inputs sit far from the major transitions, so an
       unsettled step changes no code.
     - Breaks the check.
     - Superseded by R2-1, which moves the inner inputs to the side of each
       transition where a late step flips the decision.
     - dc8 endpoint_error_lsb at every corner.
   * - DR-4
     - The first conversion after reset decided on tops that were never
       sampled.
     - Breaks function_tt, linearity and agreement.
     - After reset the controller holds SAMPLE low with the drivers in their
       sampling state for at least one cycle, then tracks for three cycles.
       dc8 leaves the first conversion out of its line.
     - dc8 prints first_code for its first conversion (input at ideal code
       300.5). RESULT_DR4
   * - DR-5
     - At cap low the top-plate parasitic can push 256 Cu/CT below the 0.988
       that +/-0.97 FS needs with a 3-sigma offset.
     - Degrades margin.
     - Unit of 3 x 3 um (19.85 fF at tt, 16.61 fF at cap low), Cp budgeted
       at 50 fF per side, TOPP and TOPN routed apart, no unit dropped yet.
     - drv_step prints cu_ratio. RESULT_DR5
   * - DR-6
     - Model weights taken from the DAC's own capacitors miss the gain error
       of Cp, about 3 LSB at the ends.
     - Breaks agreement.
     - The model's weights are to be measured as top-plate steps with the
       real switches and comparator.
     - Open: the model is not built yet (signoff/pending).
   * - DR-7
     - CODE and DONE left on the same edge, so a reader at DONE's rise saw
       CODE mid-transition.
     - Garbles code_k.
     - CODE loads at the falling edge that ends the conversion and DONE
       rises half a cycle later.
     - tcltest cases ``codes-with-done`` and ``dc8-post-code-with-done``:
       the code reader fails where CODE changes within 1 ns of DONE.
   * - DR-8
     - The run time was over the 30-minute aim.
     - Breaks CI's aim.
     - Benches sized to the plan's table of CPU minutes.
     - RESULT_DR8
   * - R2-1
     - Inputs half an LSB past a transition sit where a lagging step gives
       the same decision, so a 20 LSB lag leaves all eight codes unchanged.
     - Breaks the check.
     - The inner inputs sit at ideal codes 69.5, 133.5, 189.5, 323.5, 379.5
       and 443.5, 2.5 to 5.5 LSB on the side of each major transition where
       a late step flips the decision.
     - dc8 at every corner.
   * - R2-2
     - An unresolved decision sets neither latch, the bit reads 0 and the
       code is wrong by up to a quarter of full scale.
     - Rare gross errors on a quiet input.
     - Both polarities are latched. The code takes the first bit with
       neither latch set as 1 and clears every lower bit, which is the
       threshold the DAC was left at.
     - RTL done. The logic bench that is to check it is not built yet
       (signoff/pending).
   * - R2-3
     - A sampler transfer taken against voltage alone loses the tracking
       error Ron(v) C dv/dt, which gives -45 dBc of third harmonic at
       9.94 MHz when Ron doubles at the ends.
     - The SNDR row can pass with a real SNDR below 50 dB.
     - The bootstrapped switch is run with a full-scale 9.94 MHz sine through
       100 ohm into CT. The model, when built, takes the held error as a
       function of input and slope.
     - RESULT_R23
