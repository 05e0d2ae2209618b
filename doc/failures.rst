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
