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
