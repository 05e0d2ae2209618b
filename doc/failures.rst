Design failures
===============

Each entry is a failure met while building sar9, with its cause and the fix
that went in. Figures name the bench and corner that showed them.

Bus ports netlisted as one port
-------------------------------

- Seen: the first drv_step run failed its operating point with a singular
  matrix at ``xdrvn.in[2]``, and the array floated.
- Cause: xschem writes a top cell's ``.subckt`` card as a comment with its bus
  ports joined by commas (``BP[14],BP[13],...``). Restoring the comment kept
  the commas, and ngspice read each list as a single port.
- Fix: the Makefile netlists with ``top_is_subckt`` set, which writes a real
  ``.subckt`` with the bus bits as separate ports, and checks the card.

Driver pull-ups too slow when slow and cold
-------------------------------------------

- Seen: drv_step at ss_cold settled line 14 in 2.78 ns against 2.0 ns (1.62 ns
  at tt), with a 40/0.35 um pfet_01v8_lvt pull-up.
- Cause: the low-threshold pull-up still has only about 0.2 V of overdrive
  from a 0.9 V reference at ss_cold. The falling side waits on the pull-ups
  too, because its *a* halves at VREF are kicked by the falling top and
  recover through their PMOS.
- Fix: every pull-up was doubled (80 um on line 14). drv_step at ss_cold now
  settles in 1.65 ns.

Settling window of the drv_step post closed too early
-----------------------------------------------------

- Seen: the post reported the tops still outside 1/4 LSB.
- Cause: the window closed at line 12's 50 % point, but the small buf_1
  lines switch first.
- Fix: the window closes 0.5 ns before line 12 reaches 10 %.

VREF droop read with the wrong sign
-----------------------------------

- Seen: drv_step printed droops of -0.4 to -1.3 mV.
- Cause: the reference level was read at the input's 50 % point, when VREF
  had already started to move.
- Fix: the reference level is taken 0.4 ns before the edge.

eprint listing read past its end
--------------------------------

- Seen: the first dc8 run's post stopped on an unreadable line
  ``**** Messages ****``.
- Cause: ngspice's ``eprint`` appends message and statistics sections after
  the events.
- Fix: the event reader stops at the first line of asterisks, and the test
  cases carry the same trailer.

Sampling switch too weak
------------------------

- Seen: bootsw_dc gave Ron of 101 to 111 ohm at tt with a 10 um nfet_01v8.
- Cause: the hand estimate of drive was about twice too high, and the kit's
  diffusion resistance adds about 15 ohm at 18 um.
- Fix: a wider switch, then the change below.

Standard switch device cannot meet Ron and drain capacitance together
--------------------------------------------------------------------

- Seen: a 20 um nfet_01v8 met Ron at ss_cold but put 12.6 fF (tt) and 13.6 fF
  (ss_cold) on VOUT, against 12 fF.
- Cause: the width that gives 60 ohm at a standard threshold carries too much
  junction.
- Fix: the main switch is an 18 um nfet_01v8_lvt with VOUT on the inner
  drains, 9.6 to 11.2 fF. Ron at ss_hot is still 72.6 ohm (pending).

Switch sized at the wrong corner
--------------------------------

- Seen: the switch was sized at ss_cold, but bootsw_dc gives the highest Ron
  at ss_hot.
- Cause: the switch was sized at the corner expected to be slowest, and the
  other slow corner was not run until later.
- Fix: none yet. The Ron budget at ss_hot is on the pending list.

Protection device over-voltage in the bootstrap
-----------------------------------------------

- Seen: M9 saw 2.32 V drain to source at ss_cold, and VIN plus a threshold
  during every track.
- Cause: the pull-down's middle node floated while tracking.
- Fix: a small pfet keeper (M11) holds that node at VDD while tracking, and
  M9 was widened to 8 um. A 36 ps transient at turn-off remains (pending).

Slower gate pull-down cost distortion
-------------------------------------

- Seen: with M8 at 1 um to spare M9, bootsw THD moved from -84 to -67.5 dBc at
  tt and the injection spread from 0.26 to 1.3 mV.
- Cause: a slower gate fall makes the instant the switch opens depend on the
  input.
- Fix: M8 back at 2 um.

Bootstrap bench errors
----------------------

- Seen: Ron came out negative, an AC run had no vectors, and a printed vector
  came from the wrong plot.
- Cause: the ammeter's current direction, a ``save`` list that dropped the AC
  branch currents, and a print after ``linearize`` had switched plots.
- Fix: all three corrected in the decks.

Comparator latch stalled behind the preamplifier
------------------------------------------------

- Seen: with an nfet-input latch on a delayed clock, both latch nodes stuck
  near mid-rail and the outputs were partial. An earlier cut with a weak tail
  raised both outputs to about 0.9 V together.
- Cause: the preamplifier outputs fell to ground before the latch
  regenerated, which removed its drive.
- Fix: a pfet-input latch that wakes as the preamplifier outputs fall by
  |Vtp|, with its nodes reset to VSS and a high-trip first inverter.

Slow comparator clock edge
--------------------------

- Seen: CLKC rose in about 300 ps.
- Cause: and2_1 driving a tail of L = 1 um.
- Fix: a short tail (3/0.15) and and2_2 in the comp benches (and2_4 in
  sar9_analog).

Comparator offset bench gave a flip point that depended on direction
--------------------------------------------------------------------

- Seen: with a smooth ramp one sample flipped at 3.05 mV going up and about
  1.6 mV going down, and decisions toggled near the flip at a 100 ps step.
- Cause: numerical. Step and long DC runs showed no memory in the circuit,
  and a 50 ps step still moved the flip by 0.3 mV.
- Fix: a staircase that holds each level through a decision, a 20 ps step
  with ``trtol=1``, and two passes (1 mV, then 0.1 mV) to stay near 12 s of
  CPU a sample.

Hand runs that did not match signoff
------------------------------------

- Seen: ngspice runs by hand gave other flip points than signoff's runs of
  the same sample.
- Cause: signoff's start-up file sets ``ngbehavior=hsa``.
- Fix: hand runs use the same start-up file through ``SPICE_USERINIT_DIR``.

A search measure became a figure
--------------------------------

- Seen: signoff picked up a figure named ``decision`` from the comp deck.
- Cause: ``meas`` lines of the coarse search print ``name = value``.
- Fix: the search reads the linearised record by index.

Magic saved cells into the project root
---------------------------------------

- Seen: after the first run of the layout script, ``sar9_cu.mag`` and
  ``sar9_cdac.mag`` stood in the project's root.
- Cause: Magic's ``save`` writes to the working folder, which is the root.
- Fix: the script saves nothing and only writes the GDS into build/layout.

Units placed by their bounding box
----------------------------------

- Seen: the units sat 0.14 um off the tracks and links drawn for them.
- Cause: ``getcell`` puts the cell's bounding box, which starts at the
  plate's edge, at the box corner.
- Fix: the units are placed by their origin (``child 0 0 parent x y``), and
  the N array's units are flipped about the same point.

Substrate capacitance on a floating node
----------------------------------------

- Seen: the first extraction put 21 fF from each top and the plates' own
  substrate capacitance on a node ``untied_substrate``.
- Cause: the array had no substrate contact.
- Fix: a substrate tie in the gap between the arrays, on the VSS strap that
  joins the two dummy rings.

Wide top-plate straps
---------------------

- Seen: with a met4 strap as wide as the contact over every column, the
  extraction gave 30 fF from each top to ground and a top-to-line coupling of
  1.17 fF a unit on line 14 but 1.12 fF on line 13, which would show as a
  weight error between the halves of the largest pair.
- Cause: the strap's edges over the row gaps fringe to the neighbouring
  plates, and the rows at the ends of a column had one gap fewer.
- Fix: the contacts are joined by 0.5 um links through the gaps. The top-to-
  line coupling is now 0.99 to 1.06 fF a unit on every line. The array's own
  top parasitic is 45.8 fF, far over the 13 fF estimate (see the review
  table, DR-5).

Bottom-plate tracks under every plate of a row
----------------------------------------------

- Seen: with the lines interleaved along each row and every track running to
  a collector on the west, line 13 had 332 fF to the other lines and line 2
  24 fF against its own 40 fF. drv_step at ss_cold settled in 1.91 ns with a
  droop of 0.88 mV, on the edge of both budgets.
- Cause: a met2 track under a foreign plate couples to it by about 0.37 fF,
  mostly by fringe, and most tracks passed under ten or more foreign plates.
- Fix: each row keeps its small lines at the ends, and every unit goes to the
  collector on its own side of the centre column. The collectors are 1.0 um
  apart, because at 0.6 um the neighbouring lines coupled by 18 fF. Line 13
  now has 233 fF to the other lines, and drv_step at ss_cold settles in
  1.84 ns with 0.72 mV of droop.

Switch body at VSS under the boosted gate
-----------------------------------------

- Seen: counting every pair of terminals, the first switch put 3.18 V
  between the main switch's boosted gate and its grounded body, and 2.05 to
  2.10 V across M9 at turn-off.
- Cause: the bodies of the devices on the boosted nodes were at VSS.
- Fix: those devices sit in an isolated p-well at CBOT over a deep n-well,
  so gate and body ride together on C1.

Well dragged below VSS at turn-off
----------------------------------

- Seen: with the well alone, CBOT went to -0.30 V at turn-off and -0.19 V at
  turn-on at ff_cold, which put 2.20 V across the well diode and 2.18 V on M2.
- Cause: the gate's pull-down took C1, and with it CBOT, down through M4.
- Fix: C2 (12 x 12 um) from CBOT to VSS. A 2 um M2 instead cost 9 dB of THD
  at tt, because the sampling instant then followed the CBOT fall.

Top of C1 left above the falling gate
-------------------------------------

- Seen: with C2 in place, CTOP stood 2.16 V above the gate at turn-off, and
  M9 saw up to 2.01 V with NPULL lifted to 1.98 V by the SAMPLEB edge.
- Cause: M3 was too small to pull CTOP down with the gate, and NPULL had no
  capacitance of its own.
- Fix: M3 at 8 um, M9 at 20 um, C3 on NPULL and M11 at 8 um.

The kit's well diode stalls the transient
-----------------------------------------

- Seen: every transient with the kit's pw2dn diode stopped with "timestep too
  small", even a 20 ns run of one diode.
- Cause: the combined library writes its series resistance as 900e-12 ohm,
  about 7.5e-12 ohm at the well's area, while its libs.tech/ngspice copy has
  900.
- Fix: the schematic carries the combined library's card with the series
  resistance of the other copy, under its own name, and says so beside D1.

Switch over-voltage at the ff_cold_rchigh crossing
--------------------------------------------------

- Seen: ``make crossings`` gave 2.073 V from drain to gate on M7 at
  ff_cold_rchigh, which the four corners had not shown.
- Cause: at turn-off the gate falls within 0.1 ns and M5 ties PGATE to
  CTOP, which is still VDD above CBOT, because the larger C1 and C2 of cap
  high let CBOT fall slowly, while SAMPLE is already low.
- Fix, in three attempts at that crossing: a cascode M12 gated at VDD met
  1.95 V but cost up to 0.5 dB of THD, because it starved at high VIN while
  tracking; a 2.5 um M8 won the THD back but left CTOP 2.03 V above the
  gate; M12 gated from CTOP, with M8 at 2 um, gives 1.944 V there and at
  every corner, with THD within 0.4 dB of the switch before the change.

Model sine not coherent
-----------------------

- Seen: the first model run on an ideal front gave 35.0 dB of SNDR for the
  near-Nyquist sine, and its fit put the tone at 508.92 cycles.
- Cause: Verilator rounded the 2.083333 ns half period to 2.083 ns at a 1 ps
  precision, so 1024 conversions fell 8 ns short and the record was not
  coherent.
- Fix: the model is built at a 1 fs precision, and model_run sets the sine's
  frequency from the simulated clock. The ideal front now gives 55.7 dB.

d_cosim library path left unexpanded in the agree bench
-------------------------------------------------------

- Seen: the agree bench's dc8 run failed on a measure, "clkc_rise out of
  interval", with CLKC never rising.
- Cause: ngspice takes ``$ROOT`` from the environment in ``.include`` lines
  but not inside d_cosim's ``simulation`` string, which signoff fills in for
  its own decks. d_cosim failed to load and said so only as a note.
- Fix: the bench writes copies of dc8 and its harness with ``$ROOT`` filled
  in, and the block runs' log check now fails on a model that did not load.

The controller's real path left no time to settle
-------------------------------------------------

- Seen: with the benches' logic delay set from the flow (2.481 ns from OUTN
  to a line at ss_n40C_1v60, against the 1.07 ns estimate), dc8 at ss_cold
  gave an endpoint error of 4.598 LSB. Codes 189.5 and 443.5 came out 192 and
  448.
- Cause: the comparator (0.40 ns), the controller (2.48 ns) and buf_8
  (0.27 ns) left about 1.0 ns of the 4.17 ns cycle, while the drivers took
  1.84 ns to settle to 1/4 LSB at ss_cold with cap high. The plan's budget of
  0.6 ns for the logic path is well below what the stock sky130hd cells give
  at their slow corner.
- Fix: every driver is 2.5 times wider (200 um pull-up on line 14) and the kit
  buffers ahead of them one size up (buf_16 on lines 14 and 13). drv_step at
  ss_cold settles in 1.26 ns, and dc8 at ss_cold gives 0.408 LSB with the
  flow's delay.

One d_cosim delay for every output
----------------------------------

- Seen: with the whole 2.36 ns in d_cosim's delay, dc8 at ss_cold saw DONE
  rise 8 times instead of 9.
- Cause: d_cosim delays every output alike, so CONV moved past the next CLK
  rise, cutting CLKC pulses, and the last DONE moved past the run's end.
- Fix: the line path's extra 1.411 ns sits in a digital buffer on each DP and
  DN line, and SAMPLE, CONV, CODE and DONE keep 0.95 ns. The flow has CONV
  late at its slow corner too, which the open flow_setup row records.

ctrl_unresolved pulses too short for a transparent latch
--------------------------------------------------------

- Seen: after the bit latches became transparent on the comparator outputs,
  ctrl_unresolved gave code 256 where 320 is right.
- Cause: the bench's comparator pulses ended 0.2 ns into the CLK high phase,
  which a comparator never does, and the open latches followed them back
  to 0.
- Fix: each pulse rises 0.35 ns into the high phase and returns 0.3 ns after
  CLK falls, as the comparator's outputs do.

Comparator outputs on the latch enables
---------------------------------------

- Seen: the first flow run timed the DAC lines from CLK alone and reported
  gating hold misses on OUTP and OUTN. When CONV rose, each latch's D rose
  before its enable closed, a race with 0.08 ns of margin at the fast corner
  that no check saw.
- Cause: synthesis built each set-only latch as enable = !conv or (clk and
  pointer and outp) with D = conv.
- Fix: the latches are transparent while CLK is high in their decision, with
  the comparator output (gated by CONV) on D, so OpenSTA times the decision
  as data and checks its hold at the closing edge.

Yosys's reader and the flow's pin spacing
-----------------------------------------

- Seen: synthesis stopped on the ``return`` in ``resolved_code``, and with
  the default 1 um core margin one met2 spacing violation next to a pin
  stayed after routing.
- Fix: the flow reads the RTL with the slang front end and keeps a 4 um core
  margin.

Comparator outputs on the line latches at SAMPLE's rise
-------------------------------------------------------

- Seen: the first cut of the one-latch loop cleared the line latches by
  holding them open while CONV was low. The logic bench flagged 1124 of 1186
  conversions with lines set just after SAMPLE rose, and 18 more in reset.
- Cause: CONV falls on the same CLK edge as CLKC, and the comparator returns
  to zero only 0.2 to 0.5 ns after CLKC falls. The opened latches passed
  decision 9's output to half the lines for that time, at the start of
  tracking and whenever reset landed in a decision. That reopening was not a
  timed path either.
- Fix: each line latch is the kit's latch with a reset (dlrtp), cleared from
  a register of its own at SAMPLE's rise and in reset, with nothing on D. The
  clear lets go more than a cycle before decision 1, while every latch is
  closed. The logic bench then gave 0 failures in 1158 conversions.

Comparator clock unknown in reset
---------------------------------

- Seen: the Icarus reset test counted 116 unknown output bits, and the logic
  bench saw CLKC high in reset.
- Cause: the latch-based gate of CLKC had no reset. With CLK still unknown in
  reset, CLKC was unknown, so were the comparator's outputs, and so every
  line. A reset inside a decision let CLKC run on to CLK's fall.
- Fix: RST_N enters the gate's AND, so CLKC is low from the assertion of
  reset. The reset test then counted 0 unknowns.

Two line latches merged in synthesis
------------------------------------

- Seen: the first flow run of the one-latch loop had a buf_6 between a latch
  and lines 14 and 13, and 1.25 ns from OUTN to a line at ss_n40C_1v60.
- Cause: the *a* half and the other side's *b* half take the same comparator
  output through latches with the same enable. Yosys merged them, so one
  latch drove two ports and the copy register, and the resizer buffered it.
- Fix: each line has a latch of its own, instantiated as a kit cell in
  synthesis, so none can be merged.

Buffers on the line ports
-------------------------

- Seen: with a latch for each line the flow still put a buf_6 on lines 14,
  13 and others.
- Cause: ABC buffered the latch outputs that drive ports, and timing-driven
  placement buffered them again after the floorplan removed its own buffers.
- Fix: REMOVE_ABC_BUFFERS, no timing-driven placement, and setup repair
  limited to unbuffering, sizing and swapping. DONT_BUFFER_PORTS keeps port
  buffers off.

CLKC's latency traced through its gate's enable
-----------------------------------------------

- Seen: with the decision stated as an input delay against the CLKC port by
  ``-reference_pin``, the flow put CLKC 3.4 ns after CLK, through the D to Q
  arc of the clock gate's enable latch, and the loop missed by 1.5 ns.
- Cause: a generated clock with ``-divide_by 1`` behind a gate takes the
  enable's register path as clock latency, as signoff's notes on closing
  warn.
- Fix: CLKC is a ``-combinational`` generated clock at the port, with no
  reference pin. Its latency is then the tree and the gate's AND, 1.19 ns at
  ss_n40C_1v60.

Clock gate enable behind a 28-load register
-------------------------------------------

- Seen: setup at ss_n40C_1v60 missed by 0.54 ns at the D of the CLKC gate's
  enable latch.
- Cause: CONV drove the gate and the 28 line latch resets, and its flip-flop
  took 1.44 ns into that load before a buffer.
- Fix: the line latches clear from a register of their own, and CONV drives
  only the gate and the decision logic.

Settling figure read the comparator's own kickback
--------------------------------------------------

- Seen: dc8's settled_lsb was 0.224 LSB at ff_cold against its 0.25 LSB
  limit, with the drivers as they were and with every smaller size tried.
- Cause: the window closed at CLKC's 50 % point, and at ff_cold the top
  difference moves by about 0.3 LSB on the first 90 ps of CLKC's own edge,
  as the comparator starts to decide. In the 0.3 ns before the edge begins
  it moved by 0.018 LSB.
- Fix: the window closes where CLKC reaches a tenth of the supply, so it
  holds the DAC's settling, the reference's recovery and the kickback of the
  previous decision, and not the edge that starts this one.

Narrow pull-up fault gave no figure
-----------------------------------

- Seen: with the one-latch loop and the 140 um drivers, the planted fault of
  a line 11 pull-up a tenth as wide made the model's DAC block run stop
  ("the top moves by 8.4 mV and then 8.0 mV over the last 1 ns of its slot,
  which is no settling"), so the dnl row had no figure and the fault went
  uncaught. A third-wide pull-up rang back by 0.1 mV at the end of its slot,
  which the run refused too.
- Cause: the loop now leaves the DAC about 1 ns more, so a pull-up slow
  enough to move DNL past 0.6 LSB settles over several slots, beyond what
  one slot's extrapolation can tell. The refusal of a top that turns back
  took ringing within a hundredth of an LSB for no settling.
- Fix: the fault is a quarter-wide pull-up, which gives dnl_max_lsb of 0.62
  to 0.74 LSB at tt over four samples (``signoff sim`` of model on the
  patched copy). A top that turns back by under a tenth of an LSB is taken
  where it ends.

Comparator offset search lost its flip at ff_cold
-------------------------------------------------

- Seen: with DNL now judged at every corner, 4 of 20 mismatch samples of
  the model at ff_cold stopped in the comparator block run ("no flip between
  -1.999 and 0.664 mV").
- Cause: the coarse staircase carries each decision into the next, and its
  flip sat more than the 0.75 mV margin away from the flip of the constant
  inputs that the fine search runs, so every fine run decided one way.
- Fix: the fine search brackets a whole staircase step either side of the
  coarse flip and takes seven halvings instead of six, which still leaves
  the flip within 0.09 mV.

Array B's first row of top plates floating
------------------------------------------

- Seen: the first coverage run on array B reported singular-matrix warnings
  on plates of the first core row and a weight ratio of 0.906 against array
  A.
- Cause: the met4 top-plate link of each column started at the 3 um unit's
  contact edge. Array B's 2.95 um unit ends its contact 0.05 um lower, so
  the 17 units of that row on each side never touched the link.
- Fix: the link starts at the first row's contact edge, taken from the unit
  size. Array A's GDS is unchanged (KLayout XOR against the previous one).

Tracking budget for both arrays out of reach
--------------------------------------------

- Seen: the 38 um switch (30.5 ohm at ss_hot) leaves 0.355 LSB of a
  full-scale step after 12.5 ns at ss_hot and 0.240 LSB at ss_cold
  (bootsw_dc), against the plan's 0.1 LSB.
- Cause: the plan took (100 + 32) ohm x 12 pF as 1.35 ns. It is 1.6 ns,
  and with 12.4 pF of CT at ss_hot about 11 ohm would be needed, a switch
  whose drain capacitance takes coverage under 0.988.
- Fix: none within the coverage budget. The budget is on the pending list,
  and the gains bench measures the effect on the first conversion after a
  change of step.

Driver pull-ups without overdrive from VREFL
--------------------------------------------

- Seen: with the reference at 0.636 V, drv_step at ss_cold settled line 14
  in 5.0 ns against 1.3 ns.
- Cause: an LVT pfet whose source sits at 0.636 V has about 80 mV of
  overdrive at ss_cold (643 ohm per 100 um).
- Fix: every line gets an nfet_01v8_lvt pull-up beside its pfet, gated from
  a small inverter on VDD inside sar9_drv (17 ohm per 100 um at 0.636 V),
  which gives the cell a VDD port. Line 14 settles in 1.92 ns from VREFL
  and 2.13 ns from VREF at ss_cold with both arrays on the rail.

A pfet as the mux's 0.9 V switch
--------------------------------

- Seen: a pfet_01v8_lvt at L = 0.35 um gave 147 ohm per 100 um at ss_cold,
  so the 5 ohm budget needed millimetres of gate.
- Cause: its gate drive from VREF to ground is 0.9 V on a threshold near
  0.7 V when slow and cold.
- Fix: both mux switches are nfet_01v8_lvt at L = 0.15 um gated from VDD
  (141 ohm per 100 um for about 40 % of the gate area), with one gate
  polarity and a symmetric pair of NOR gates for break-before-make.

Rail error with both arrays switching
-------------------------------------

- Seen: drv_step with both arrays on the mux left the rail 1.0 to 1.4 LSB
  from its level 1.5 ns after the largest step at the slow corners.
- Cause: the first decision draws about 1.2 pC through the 10 ohm feed and
  the switch, and the rail recovers with about 0.5 ns.
- Fix: open. A larger decap lowers the dip but slows the recovery, and a
  short in place of the mux still leaves 0.525 LSB. The converter's settled
  row holds (0.228 LSB at ss_cold) and the budget is on the pending list.

Mode change slower than 4 ns
----------------------------

- Seen: VREFD took 4.3 to 7.8 ns to come within 1/4 LSB of the new
  reference (refmux).
- Cause: the tops track through the switches while the rail moves, and
  their current returns through the 10 ohm feed with a tail of about 1.5 ns
  that no switch size removes.
- Fix: open against the 4 ns budget. The rail is judged at the end of
  sampling instead (rail_after_gain_change, 0.017 LSB at worst).

Flow bench stopped on the new SELL group
----------------------------------------

- Seen: ``make flow`` failed once the flow printed SELL's delays.
- Cause: the committed bench delays had no ``ctrl_slow_sell_rise``, and the
  flow bench compares every group with them.
- Fix: ``make ctrl-delays`` wrote the include again from the flow's run.

Hold violations in OpenROAD's own finish report
-----------------------------------------------

- Seen: the flow's ``6_finish.rpt`` listed hold violations of -0.54 ns
  (OUTP to a B latch) and -0.72 ns (``dpb[1]`` against CLKC).
- Cause: with both Liberty corners loaded, the generated clock's latency
  mixes slow and fast figures.
- Fix: none in the design. The flow bench times each corner alone, where
  hold slack is at least 0.123 ns.

DAC block run read the rail's recovery as no settling
-----------------------------------------------------

- Seen: the model's block run stopped at the first decision of pattern A
  ("the top moves by -0.007 mV and then -0.114 mV over the last 1 ns of its
  slot").
- Cause: with both arrays the rail recovers over about 2 ns. At the deck's
  1 ns largest step the last points of a slot were 0.3 ns apart, so the
  linear reading of the top's tail grew towards the slot's end.
- Fix: the step is held to 250 ps, which resolves the tail (0.013 mV over
  the last 0.4 ns) and runs no slower.

Converter benches two and a half times slower with array B
----------------------------------------------------------

- Seen: dc8 at tt took 25 CPU minutes and the gains bench 31.
- Cause: array B, its two drivers and its 28 kit buffers about double the
  devices, and the default solver at a 20 ps step reloads all of them about
  three times a step.
- Fix: KLU and device bypass at a 50 ps step, which gave the same codes,
  settled, sample_lead and undecided figures at tt and power within 0.05 %,
  in 10.3 CPU minutes.

Narrow pull-up fault no longer caught
-------------------------------------

- Seen: with line 11's two pull-ups a quarter as wide, the model gave a
  dnl_max_lsb of 0.069 LSB at tt against 0.053 without the fault.
- Cause: the nfet pull-up added for VREFL is strong enough that a quarter of
  it still settles the line before the next decision.
- Fix: the fault draws both pull-ups a tenth as wide, a slipped decimal
  point, which gives 0.98 LSB at tt (``signoff sim`` of model on the
  patched copy).
