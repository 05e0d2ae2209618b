Design review
=============

The plan was reviewed before any circuit was designed, and a second review of
the plan added three cases later (R2). Reviews of the design as it was built
added nine more (RV), and the review of the restructured decision loop and the
gain steps added R3, closed with the gain steps built. Each finding below gives the failing case, its severity,
the fix and the test or run that covers it. Figures name the run that made
them.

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
       VDD port. They are 140 um on line 14 since the loop of RV-7.
     - ``make drv-step``. drv_step at ss_cold settles the largest step to
       1/4 LSB in 1.28 ns (``signoff sim`` of drv_step on 2026-12-21,
       drivers as schematic, array extracted). The first cut with 40 um
       pull-ups took 2.78 ns, the 80 um drivers 1.84 ns and the 200 um
       drivers of RV-5 1.26 ns.
   * - DR-2
     - A decision captured by a register leaves only the low half cycle for
       the DAC to settle.
     - Breaks DNL on transistors.
     - Set-only latches, one for each polarity of each decision, load the
       comparator's return-to-zero outputs while a registered one-hot pointer
       selects the bit, and drive the DAC at once.
     - dc8 at every corner, with the inner inputs of R2-1, and the flow
       bench's timing of the latch path. The first flow runs put the path
       at 2.48 to 2.55 ns at ss_n40C_1v60 (RV-5). Since RV-7 it is one latch,
       1.029 ns with the 5 % derate, and the benches carry the flow's own
       delays.
   * - DR-3
     - Evenly spaced dc8 inputs sit far from the major transitions, so an
       unsettled step changes no code, and a model with settled weights
       shows no DNL from settling.
     - Breaks the check.
     - R2-1 moves the inner inputs to the side of each transition where a
       late step flips the decision. The model takes each line's settled
       share at the next decision, with the VREF droop, from a run of the
       real drivers, extracted array and decap with the benches' logic
       delay (the dac_steps block run).
     - dc8 endpoint_error_lsb at every corner, and the model's dnl row. The
       planted fault drv_line11_pullup_narrow (line 11's pull-up a tenth as
       wide) must fail dnl. Closed.
   * - DR-4
     - The first conversion after reset decided on tops that were never
       sampled.
     - Breaks function_tt, linearity and agreement.
     - After reset the controller holds SAMPLE low with the drivers in their
       sampling state for at least one cycle, then tracks for three cycles.
       dc8 leaves the first conversion out of its line.
     - dc8 prints first_code for its first conversion (input at ideal code
       300.5). In the sign-off run of ``make test`` on 2026-12-20 it gives
       300 at every corner. The logic bench checks the hold after reset,
       the three-cycle track and the drivers' sampling state of every
       conversion, the first after reset included, with reset asserted in
       each phase of every cycle of a conversion.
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
     - The model's weights are the top-plate steps of every line, measured
       on sar9_analog (the netlist dc8 runs) with the extracted array, the
       switches open and the comparator in reset (the dac_steps block run).
     - The agreement row. ``signoff sim`` of agree at tt on 2026-12-21 gave
       1 LSB: model codes 6, 68, 132, 189, 323, 380, 444 and 505 against
       5, 68, 132, 188, 324, 380, 444 and 506 on transistors. Closed.
   * - DR-7
     - CODE and DONE left on the same edge, so a reader at DONE's rise saw
       CODE mid-transition.
     - Garbles code_k.
     - CODE loads at the falling edge that ends the conversion and DONE
       rises half a cycle later.
     - tcltest cases ``codes-with-done`` and ``dc8-post-code-with-done``:
       the code reader fails where CODE changes within 1 ns of DONE. The
       logic bench fails a conversion whose CODE is not stable half a cycle
       before DONE rises and while DONE is high.
   * - DR-8
     - The run time was over the 30-minute aim.
     - Breaks CI's aim.
     - Benches sized to the plan's table of CPU minutes.
     - The last clean-clone run of ``.ci/run`` on 2026-12-21 (commit 4b218f6)
       took 23.0 minutes on 8 cores, and the one before it 29.3 minutes
       while the transistor spectrum of ``make spectrum`` held one core. From
       the last run's folders, in minutes of wall time per run while the
       runs shared the 8 cores (near CPU minutes, somewhat above them): dc8
       8.3 (plan 6), cm 4.1 (plan 2.5), a comp sample 0.16 (plan 0.25), a
       model sample 0.37 over its three block runs and the model (plan 0.5),
       agree 6.0 (plan 7), logic 0.35 (plan 1), flow 3.5 (plan 5), bootsw_dc
       0.82. The model runs 60 times (20 samples at tt for dnl and 20 at each
       slow corner for sndr) and its fault 20 more. The faults took
       4.7 minutes together. dc8 and cm grew with the wider drivers and
       larger kit buffers of RV-5 and were over their lines. Since RV-7 and
       R3-4 they are back under them.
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
       controller without the fix gave 298. The logic bench leaves each of
       decisions 1 to 9 unresolved in 37 conversions and checks the rule's
       code and the conversion after, and the model takes a decision inside
       the comparator's unresolved input (from its regeneration time
       constant) as neither output.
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
       sampler takes the held error as a cubic in the input plus a slope
       term times a quadratic in the input, fitted to 12 hold instants of
       an 11.667 MHz full-scale sine through 100 ohm into the real array
       at each corner and sample (the sampler block run). Its slope term
       is -0.37 to -0.61 ns, close to a pure delay. ``make spectrum`` on
       2026-12-21 ran the whole converter on transistors at tt with 64
       conversions of a 9.6875 MHz sine at -0.5 dBFS (31 cycles, after the
       conversion that follows reset): SNDR 56.28 dB, with no device noise.
       The model on the same record at the same corner, nominal as the
       transistors are, gives 55.18 dB without noise and 54.32 dB with it,
       and 55.64 and 54.64 dB over 1024 conversions. A 64-point record
       leaves about 1 dB of scatter from the quantisation pattern alone.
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
     - ``corners/crossings.toml`` adds fast and hot at low supply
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
   * - RV-5
     - The stock OpenROAD flow times the controller's path from a comparator
       output to a DAC line at 2.48 to 2.61 ns at ss_n40C_1v60 with the 5 %
       derate, against the plan's 0.6 ns and the 1.07 ns estimate the benches
       carried. With it, dc8 at ss_cold gave an endpoint error of 4.598 LSB.
     - Breaks linearity at the slow corners, and the model's DNL there.
     - The benches carry the flow's path at every corner, in d_cosim and a
       digital buffer on each line. The drivers are 2.5 times wider (200 um
       pull-ups on lines 14 and 13) with the kit buffers one size up, and
       sar9_decap is 10 plates, because a smaller decap recovers from each
       step sooner through the 10 ohm feed. The flow's setup slack is still
       negative, and is on the pending list after five attempts: (1) the
       first RTL, -1.694 ns; (2) transparent bit latches with the comparator
       output on D, buf_4 on OUTP and OUTN, and the next decision taken at
       CLKC, -1.410 ns; (3) the code of decision 9 loaded from the
       comparator, -1.493 ns, set back; (4) the line loads and the measured
       settling of the wider drivers, -1.327 ns; (5) the same with the
       10-plate decap, -1.319 ns.
     - dc8 at every corner, and the model's dnl row at every corner with 20
       samples. Before the sign-off run, ``signoff sim`` on 2026-12-21 gave
       dc8 endpoint errors of 0.408 LSB at ss_cold and ss_hot and 0.411 LSB
       at ff_cold, and model DNL of at most 0.468 LSB at ss_cold and
       0.531 LSB at ss_hot. The decap count was chosen from 2-sample model
       runs at ss_hot and ss_cold: 23 plates gave 0.78 and 0.58 LSB, 16
       plates with wider drivers 0.62 and 0.64, 12 plates 0.56 and 0.44, and
       10 plates 0.52 and 0.44. RV-7 replaces all of this: the loop is
       one latch, the flow closes (attempt 6), and the drivers and decap
       were sized again for the time it gives back.
   * - RV-6
     - The set-only bit latches put OUTP and OUTN on their enables. When CONV
       rose, each latch's D rose before its enable closed, a race with
       0.08 ns of margin at the fast corner that STA did not check.
     - A bit could be set at the start of a conversion.
     - The latches are transparent while CLK is high in their own decision,
       with the comparator output gated by CONV on D, and CONV low clears
       them. Since RV-7 a latch's own reset clears it and D carries no gate.
     - The flow bench's hold check at the closing edge (0.149 ns at the
       slow corner in attempt 5), the logic bench and ctrl_unresolved, whose
       comparator pulses now last until after CLK falls as the comparator's
       do.
   * - RV-7
     - The benches did not carry the flow's own delays. With SAMPLE and CONV
       arriving 2.18 and 2.47 ns after CLK fell, as the flow put them at
       ss_n40C_1v60, dc8 at ss_cold gave an endpoint error of 5.4 LSB, the
       comparator's common mode spread 45 to 54 mV, and every conversion had
       a runt tenth CLKC pulse.
     - Breaks linearity and cm_move at the slow corners, and the flow's
       setup row.
     - The loop is restructured (attempt 6 of the flow). Each DAC line is a
       kit latch with a reset whose D is OUTP or OUTN, cleared from its own
       register at SAMPLE's rise, and the *b* halves take inverting kit
       cells in sar9_analog. CLKC comes from a latch-based gate inside the
       controller, on the tree of the line latches. CODE loads a cycle after
       SAMPLE rises. The SDC states the loop against CLKC as a generated
       clock. The flow bench prints each output group's delay at the slow,
       typical and fast Liberty corners, ``make ctrl-delays`` writes them
       into ``benches/ctrl_delays.spice``, and every bench takes the figures
       of its supply's corner. The flow bench fails while the committed
       file differs from its run (the project's row delays_current).
     - The flow bench in the sign-off run of b1757cf: setup slack
       0.503 ns, hold slack 0.147 ns, no route violation, and 1.029 ns from
       OUTP or OUTN to a line at ss_n40C_1v60 with the derate, against the
       project's comp_to_line row of 1.2 ns. dc8 at every corner with those
       delays (``signoff sim`` on 2026-12-21, extracted array): endpoint
       error 0.408 to 0.661 LSB, cm 5.59 to 5.78 mV, 9 CLKC pulses a
       conversion. The logic bench checks the 9 pulses, each a whole CLK
       high phase, in 1158 conversions.
   * - RV-8
     - Even at the harness's 0.95 ns, TOPP - TOPN still moved by 2.3 to
       5.0 LSB in the 0.3 ns before the second decision at ss_cold. The
       model's DNL was 0.53 LSB at ss_hot, the drivers had grown 2.5 times,
       the decap had fallen to 8.85 pF and cm_move had risen to 16.2 mV.
     - Degrades DNL at the slow corners. The codes came out right only
       because no dc8 input sat near those thresholds.
     - With about 1 ns back from the loop the drivers are 0.7 times their
       width (140 um pull-ups on lines 14 and 13) and sar9_decap is 23
       plates again. dc8 prints settled_lsb, the largest move of TOPP - TOPN
       in the 0.3 ns before decisions 2 to 9, up to where CLKC leaves
       ground, and the project's row holds it to 0.25 LSB. The project's
       dnl_corners row holds the model's DNL at every corner.
     - dc8 (``signoff sim`` on 2026-12-21): settled_lsb 0.016 (tt), 0.028
       (ss_hot), 0.033 (ss_cold) and 0.019 LSB (ff_cold), cm_move 5.59 to
       5.78 mV. drv_step at ss_cold settles in 1.28 ns, and cdac_power
       gives 199 uW at tt. The sign-off run of ``make test`` (clean
       clone of commit b1757cf) gives the model's DNL as at most 0.100 to
       0.120 LSB over 20 seeds at each corner.
   * - RV-9
     - The model's end codes on the dc8 inputs were 6 and 505 where the
       transistors give 5 and 506, so agreement sat at its 1 LSB limit.
     - The agreement row has no margin.
     - The sampler block run fitted its held error to one 11.67 MHz sine,
       whose tracking through 100 ohm and the switch into the array loses
       (omega tau) squared of the amplitude, about 0.25 %. One frequency
       cannot tell that loss from a static gain, so the model took a gain
       of -0.40 % where a DC input holds with -0.155 %. The run now holds
       eight DC levels before the sine and fits an eighth term in the
       input's curvature. The DAC steps were right: against dc8 on the
       landed tree the model's top difference at the first decision was
       2.3 mV short at +/-0.97 FS, and the next eight decisions added at
       most 0.1 mV.
     - The agreement row. The model's end codes are 5 and 506, equal to
       the transistors', and its top difference at decision 1 is within
       0.11 mV of dc8's on every input (``signoff sim`` of model and dc8 at
       tt on 2026-12-21). Inputs 4 and 5 sit within 0.15 mV of a threshold
       on transistors and may still differ by one code.
   * - R3-1
     - Clearing the line latches a cycle into tracking throws the tops back
       by the whole DAC movement, 3.3 LSB left on dc8's code-69.5 input at
       ss_hot with both arrays.
     - Breaks linearity at the slow corners and the first conversion after
       a gain change.
     - The line latches clear at SAMPLE's rise, through their own reset,
       after decisions 1 to 8 are copied for the code. Only decision 9's
       pair, which drives no line, holds until CODE loads a cycle later.
       The switch was widened from 18 to 38 um for both arrays (Ron 30.5
       ohm at ss_hot). The plan's 0.04 LSB for a full-scale step was an
       arithmetic slip: with 100 ohm of source, the switch and 12.4 pF of CT
       the time constant is 1.6 ns, and the 38 um switch leaves 0.355 LSB
       at ss_hot and 0.240 LSB at ss_cold after 12.5 ns (bootsw_dc). Even
       a switch of 0 ohm leaves 0.04 LSB, and the 11 ohm that 0.1 LSB needs
       costs more drain capacitance than coverage allows, so that budget is
       on the pending list.
     - dc8 at every corner. The logic bench fails a conversion with any
       line set from SAMPLE's rise on. The gains bench's first conversion
       after +0.97 FS at 0 dB, at -0.97 FS of the +9 dB step, and the
       return to 0 dB differ from the settled ones by at most 1 LSB, 1 at
       tt and 0 at the other corners (first_after_change_lsb, clean-clone
       run of commit df0c5ca).
   * - R3-2
     - With CLKC leaving through the tree, a Verilated latch clocked by the
       bench's own CLK closes before the decision arrives, which silicon
       never does.
     - dc8, cm and agree would judge a bench artefact at the slow corners.
     - d_cosim's CLK passes through the flow's tree delay to the line
       latches, and each output group's delay counts from that pin. CLKC
       leaves the gate only 7 to 52 ps after the latches' clock, less than
       the bench's own output bridge needs, so the Verilated clock runs
       early by the shortfall, 58 to 103 ps. Its latches then close that
       much before the routed ones, which can only add undecided decisions.
     - dc8's undecided count, zero at every corner (``signoff sim`` on
       2026-12-21).
   * - R3-3
     - Both arrays draw about 58 Cu V from the drivers' rail at the first
       decision, and a mux switch in the rail adds to the feed's 10 ohm.
     - The dnl row at the slow corners in every gain step.
     - sar9_refmux puts VREFD on VREF or VREFL through nfet_01v8_lvt
       switches gated from VDD (3200 um and 500 um, 3.7 to 4.8 ohm at the
       slow corners), break-before-make. The drivers carry an nfet
       pull-up gated from VDD beside each LVT pfet, because the pfet has
       about 80 mV of overdrive from VREFL at ss_cold. The rail is still
       1.0 to 1.4 LSB away 1.5 ns after the largest step at the slow
       corners (drv_step), against 1/4 LSB, and a short in place of the mux
       gives 0.525 LSB, so the 10 ohm feed and the decap set most of it.
       The budget is on the pending list.
     - The model's DAC block run carries the rail of each step, and the
       dnl rows of every step hold at every corner over 20 seeds. dc8's
       settled row holds at 0.19 LSB at ss_hot and 0.228 LSB at ss_cold
       (``signoff sim`` on 2026-12-21).
   * - R3-4
     - The run-time table carried dc8 at 6 and cm at 2.5 CPU minutes where
       the last clean-clone run took 8.3 and 4.1, and array B adds about
       80 % to the devices.
     - Breaks CI's aim once array B is added.
     - The transistor gains bench covers only the changes of step and each
       step's gain, and each step's linearity and SNDR come from the model.
       The converter decks run on KLU with device bypass at a 50 ps step,
       which gave dc8 the same codes and figures as the default solver at
       20 ps in 10 CPU minutes instead of 25. The aim is still missed and is
       on the pending list.
     - The clean-clone run of commit df0c5ca took 74.6 minutes on 8 cores and
       391 CPU minutes: dc8 about 10, gains 11 and cm 5 CPU minutes a run,
       and the model about 2 a sample over 100 samples with the narrow
       pull-up fault's 20.
   * - R3-5
     - A 3-sigma offset of 8.4 mV is 6.7 LSB at +9 dB, and with two equal
       arrays the span reaches only about 5 LSB past +/-0.97 FS.
     - The +9 dB step's range for about one part in 25.
     - Array B is drawn with a 2.95 um unit, 0.9696 of array A's at tt
       (cdac_ratio), so the +6 and +9 dB steps sit 0.1 dB under their
       nominal gains (5.92 and 8.93 dB at tt, gains bench).
     - The model's end codes at +/-0.97 of each step's full scale with the
       sample's offset, rows ends_g0 to ends_g3 over 20 seeds at every
       corner (clean-clone run of commit df0c5ca).
   * - R3-6
     - A GAINQ loaded from the register that already serves the next
       conversion labels the first code after every change with the new
       step.
     - Wrong gain on one code at every change.
     - The step is copied with decisions 1 to 8 at SAMPLE's rise, and GAINQ
       loads from the copy with CODE.
     - The logic bench checks GAINQ against each conversion's step over
       random steps and changes. A copy that loaded GAINQ from the next
       step failed 564 conversions. The gains bench's post also fails when
       GAINQ differs from the step read at the sampling instant.

