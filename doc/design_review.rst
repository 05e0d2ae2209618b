Design review
=============

The plan was reviewed before any circuit was designed, and a second review of
the plan added three cases later (R2). A review of the first design added four
more (RV). Each finding below gives the failing case, its severity, the fix and
the test or run that covers it. Figures name the run that made them.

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
       sized at ss_cold with cap high. No parallel nfet, since sar9_drv has no
       VDD port.
     - ``make drv-step``. In the ``make -j8 blocks`` run of 2026-12-20
       (drivers as schematic, array extracted) drv_step at ss_cold settles
       the largest step to 1/4 LSB in 1.84 ns, against 2.0 ns, and in 1.45 ns
       at the ss_cold_rclow crossing. The first cut with 40 um pull-ups took
       2.78 ns.
   * - DR-2
     - A decision captured by a register leaves only the low half cycle for
       the DAC to settle.
     - Breaks DNL on transistors.
     - Set-only latches, one for each polarity of each decision, load the
       comparator's return-to-zero outputs while a registered one-hot pointer
       selects the bit, and drive the DAC at once.
     - dc8 at every corner, with the inner inputs of R2-1. Cycle budget
       from the dc8 runs in the sign-off run of ``make test`` on 2026-12-20
       (schematic): at tt the comparator takes 0.27 ns from CLKC to OUTN on
       the first kept decision, the logic path 1.29 ns from OUTN to the line
       14 driver gate (kit buffers, bridges and the 1.07 ns slow-corner latch
       delay), and drv_step settles in 1.14 ns, so 2.70 of the 4.17 ns cycle.
       At ss_cold the logic path is 1.33 ns, and with comp_speed's 0.66 ns
       for 0.5 LSB and drv_step's 1.65 ns about 0.5 ns is left.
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
       300.5). In the sign-off run of ``make test`` on 2026-12-20 it gives
       300 at every corner.
   * - DR-5
     - At cap low the top-plate parasitic can push 256 Cu/CT below the 0.988
       that +/-0.97 FS needs with a 3-sigma offset.
     - Degrades margin.
     - Unit of 3 x 3 um (19.85 fF at tt, 16.61 fF at cap low), TOPP and TOPN
       routed apart, and the scale dummy unit left out, which buys back one
       Cu.
     - The coverage row on cdac_ratio in ``signoff/sar9_cdac.toml``, on the
       extracted array with the switch open and the comparator in reset, the
       state at each sampling and decision instant. The sign-off run of
       ``make test`` on 2026-12-20 gives 0.98941 at ff_cold (cap low) and
       ``make -j8 crossings`` 0.98915 at ss_cold_rclow. The array's own
       top-plate parasitic from the extraction is 45.8 fF, against the 13 fF
       wiring estimate, and the tops carry 65.9 fF with the switch and
       comparator. The extracted weights are 1.0 fF a unit above the kit's
       model, and an extraction of one unit alone gives 0.86 fF between its
       plates beside the device, which Magic takes from the met4 over the
       plate although the capm screens it. Were none of the 1.0 fF real, the
       ratio would be 0.9885 at ff_cold. dc8's end codes at ff_cold are 5
       and 506, at least 4 codes clear of 0 and 511.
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
     - The clean-clone run of ``.ci/run`` on 2026-12-20 took 9.8 minutes on
       8 cores (57 CPU minutes of ngspice, Magic and Netgen). From the run
       folders: a dc8 run took 5.3 minutes (plan 6), cm 2.5 (plan 2.5), a
       comp sample 10 s (plan 15 s), bootsw_dc, which is not in the plan,
       0.8 minutes, and the cm_move fault 6.7 minutes over four corners. The
       array's configuration (DRC, LVS, extraction, cdac_ratio and its fault)
       took under half a minute against the plan's 5. The model, agree, logic
       and flow benches and their faults are not built yet.
   * - R2-1
     - Inputs half an LSB past a transition sit where a lagging step gives
       the same decision, so a 20 LSB lag leaves all eight codes unchanged.
     - Breaks the check.
     - The inner inputs sit at ideal codes 69.5, 133.5, 189.5, 323.5, 379.5
       and 443.5, 2.5 to 5.5 LSB on the side of each major transition where
       a late step flips the decision.
     - dc8 at every corner. On a copy with the line 14 and 13 drivers cut to
       12/1.8 um (drv_step settling 6.26 ns at tt), dc8 at tt gave an endpoint
       error of 1.81 LSB with the old inputs, which passes, and 5.66 LSB with
       the new ones, which fails (``signoff sim`` on 2026-12-20, schematic).
   * - R2-2
     - An unresolved decision sets neither latch, the bit reads 0 and the
       code is wrong by up to a quarter of full scale.
     - Rare gross errors on a quiet input.
     - Both polarities are latched. The code takes the first bit with
       neither latch set as 1 and clears every lower bit, which is the
       threshold the DAC was left at.
     - The project's row unresolved_decision (ctrl_unresolved, controller in
       d_cosim) leaves decision 3 unresolved and needs code 320. The
       controller without the fix gave 298. The logic bench is to add the
       case (signoff/pending).
   * - R2-3
     - A sampler transfer taken against voltage alone loses the tracking
       error Ron(v) C dv/dt, which gives -45 dBc of third harmonic at
       9.94 MHz when Ron doubles at the ends.
     - The SNDR row can pass with a real SNDR below 50 dB.
     - The bootstrapped switch is run with a full-scale sine near Nyquist
       through 100 ohm into CT. The model, when built, takes the held error
       as a function of input and slope.
     - bootsw at 9.6875 MHz (31/64 of 20 MS/s, the coherent tone nearest
       9.94 MHz for 64 samples) gives THD of -88.0 dBc at tt and -86.2 to
       -89.7 dBc at the other corners, with a Ron spread within 0.5 %
       (``make -j8 blocks`` of 2026-12-20, the switch of RV-2). The model's
       sampler is on the pending list.
   * - RV-1
     - Every leaf was a grid of devices with a net label on every pin and no
       wire, written by a script, so its topology could not be read or
       reviewed (sar9_comp rendered as 25 unconnected transistors in rows).
     - Blocks review of every circuit.
     - Each leaf is a drawn xschem schematic: devices placed in their
       topology and wired, differential halves mirrored, supplies at top and
       bottom, ports as pins and a reason beside each size. The generators
       and ``make schematics`` are removed.
     - The sorted device lines of the old and new netlists, compared in the
       commits that drew the leaves: only the intended changes (the drivers'
       route estimate, the array's estimates leaving for the extraction, the
       decap plates, the switch of RV-2). comp_speed at tt gives the same
       figures before and after.
   * - RV-2
     - signoff checks no voltage across devices, and the bootstrapped switch
       put up to 2.10 V drain to source on M9 at turn-off and the boosted
       gate against a grounded body on M1, about 3.2 V, which no figure
       showed.
     - The 1.8 V models are used outside their valid range, and the devices
       are overstressed.
     - M1, M10, M6, M7, M9 and M12 sit in an isolated p-well at CBOT over a
       deep n-well at VDD, C2 holds CBOT at turn-off, M3, M9, M11 and C3 keep
       the turn-off within range, and M12, gated from CTOP, cascodes M7. bootsw_dc prints stress_max_v over every
       pair of terminals of every device, and the project's row
       bootsw_stress holds it to 1.95 V.
     - bootsw_stress in the sign-off run of ``make test`` on 2026-12-20,
       1.870 to 1.944 V over the four corners, and 1.786 to 1.944 V at the crossings (``signoff sim``
       of bootsw_dc). Ron, THD and drain capacitance are no worse than before
       at any corner (``doc/blocks.rst``).
   * - RV-3
     - The corners were taken as closed without running the crossings that
       the specification's ranges allow.
     - A block could fail at a crossing and no run would show it.
     - ``signoff/crossings.toml`` adds fast and hot at low supply
       (ff_hot_low) and passives against transistors (ss_cold_rclow,
       ff_cold_rchigh) to slow and cold (ss_cold). ``make crossings`` runs
       each block's shortest bench there once, outside CI, and dc8 at
       ff_hot_low.
     - The crossings table in ``doc/blocks.rst``, from ``make -j8
       crossings`` on 2026-12-20.
   * - RV-4
     - sar9_decap gave 17.7 pF at cap low, under its 20 pF floor.
     - VREF recovers more slowly than budgeted at cap low.
     - 23 plates of 22.24 x 22.24 um.
     - An AC run of the cell gives 20.35 pF at cap low and 23.06 pF at tt.
       drv_step's droop at every corner and crossing is in
       ``doc/blocks.rst``.
