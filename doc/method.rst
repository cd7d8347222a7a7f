Method
======

ebpulse measures recovery, removal and minimum pulse width of sky130_fd_sc_hd flops with ngspice and writes the results as Liberty tables on the shipped index grid, refined where interpolation needs it. This page describes what is built now. The parts of the plan that are not built yet stand on ``signoff/pending``.

Stages
------

Each stage reads only what the stage before it wrote, and make decides what is stale.

.. list-table::
   :header-rows: 1

   * - stage
     - command
     - writes
   * - conventions
     - ``python -m ebpulse.conventions CORNER CELL ...``
     - ``build/conventions/CORNER.json``: units, thresholds, derate, operating conditions, driver waveform, and each cell's pins, sequential group and timing groups with the shipped tables
   * - netlists
     - ``python -m ebpulse.netlist CELL`` and ``python -m ebpulse.extract CELL``
     - ``build/netlists/plain/CELL.spice`` (the kit's .subckt, unchanged) and ``build/extracted/CELL.spice`` (Magic's flat extraction with ground and coupling capacitance and no resistance, in the schematic's port order)
   * - characterisation
     - ``python -m ebpulse.characterise``
     - ``build/runs/CORNER/NETLIST/CELL/``, ``build/cache/KEY.json`` and ``build/results/CORNER/NETLIST/CELL.json``
   * - views
     - ``python -m ebpulse.liberty cell`` and ``merge``
     - ``build/lib/CORNER/NETLIST/CELL.lib`` with ``CELL.omitted.json``, and the merged ``ebpulse__CORNER.lib``
   * - reports
     - ``python -m ebpulse.report``
     - ``build/reports/CORNER/NETLIST/kit.md`` and ``kit.csv``, every measured entry against the shipped one

The ngspice session
-------------------

One ngspice process runs for each cell, corner and netlist, in its own run folder, with ``num_threads`` set to 1. It loads ``decks/session.sp``: the title line, the combined device models of the corner's section, the cell's subcircuit text, one PWL source for each input pin, the output load and a control block that saves only the outputs and the input sources' currents.

Python then feeds the process one transient at a time through ngspice's pipe mode. Each transient is the ``trial`` macro of a measurement template (``decks/constraint.sp``, ``decks/pulse.sp`` or ``decks/capacitance.sp``): it alters every input source's PWL vector, runs ``tran``, evaluates the measures and destroys the plot. The search therefore stays in Python, where the tests reach it, while the models load once per session. This departs from the plan, which puts the search loop into the deck's control block.

Every line that ngspice prints is read. A measure result, an allowed failure of a measure that the template lists in ``may_fail``, and a short list of ngspice's own status lines are accepted. Any other line, a failure of an unlisted measure, a missing measure, an ngspice error or a non-zero exit stops the session, and nothing of it is cached or written. Each finished point is written to the run folder's ``points.txt`` as a line ``ebpulse POINT key=value ...``, and the commands sent are kept in ``commands.sp``.

Input edges are linear ramps. A ramp lasts the slew times ``slew_derate_from_library`` divided by the difference of the slew thresholds, so a 0.5 ns slew with the 20 and 80 % thresholds of the hd corners ramps in 0.833 ns. Times between edges are taken between the 50 % points.

Recovery and removal
--------------------

.. list-table::
   :header-rows: 1

   * - arc
     - swept time
     - state
     - pass
     - written value
   * - recovery_rising
     - release of RESET_B or SET_B to the CLK rise
     - control asserted, D at the opposite of the asserted value, CLK low
     - Q ends within 10 % of VDD of D's level, 2 ns after the later edge
     - push-out: CLK-to-Q delay at most 1 + p/100 times the delay with the release 2 ns further ahead
   * - removal_rising
     - CLK rise to the release
     - as for recovery
     - Q ends at the asserted level, and its highest and lowest value from before the first edge to the sample stay within 10 % of VDD of it
     - pass-fail

p is the shipped group's ``violation_delay_degrade_pct``, 10 in sky130_fd_sc_hd. Every state of the data pins that steers the capture is measured, and the largest value of each point is written. For dfrtp_1 and dfstp_2 that is D alone.

Minimum pulse width
-------------------

Both senses of the clock and of every control pin are measured on the shipped slew grid of the pin. The width is taken between the pulse's 50 % points. Before the pulse, the preparation sets Q to the level that the pulse must change: a control that sets that level is asserted and released 1 ns before the pulse, or else the old data is clocked in with 0.01 ns edges.

.. list-table::
   :header-rows: 1

   * - pulse
     - table
     - states measured
     - pass
     - written value
   * - clock pulse of the capturing level (high on CLK)
     - rise_constraint
     - D = 0 and D = 1
     - Q ends at the new data
     - push-out of the delay from the capturing edge to Q
   * - clock pulse of the other level (low on CLK)
     - fall_constraint
     - D = 0 and D = 1
     - Q ends at the new data
     - push-out of the delay from the capturing edge at the pulse's end to Q
   * - asserting pulse of a control (low on RESET_B or SET_B)
     - fall_constraint
     - CLK low and CLK high, D at the level the control overrides
     - Q ends at the level the control sets
     - push-out of the delay from the asserting edge to Q
   * - releasing pulse of a control (high on RESET_B or SET_B)
     - rise_constraint
     - CLK low and CLK high
     - Q keeps the level the control sets, within 10 % of VDD throughout
     - none: no failure mode, so no arc

A pulse narrower than the full ramp of its slew never reaches the rail, so each point first tries the full-ramp width. When every state works there, the value is the full-ramp width and the point is marked ramp-limited. Otherwise the searches run upward from it. A table whose every point is ramp-limited has no failure mode, is recorded as unconstrained and gets no arc. Where a table changes from a point that needs more than the ramp to a ramp-limited one, the slew at which the cell's width meets the ramp is found by bisection on the slew to 1 ps, and that slew and the slews 10 % either side of it join the index.

Search
------

A point passes at and above its boundary. Its search starts from a prediction. The first point of a table row is the shipped entry moved by the distance that the first point of the row before showed, and the next points follow the slope of the two measured points before them on the row. Five swept times are scanned over a window of the larger of 20 ps and half the last step. Exactly one change from fail to pass is bisected until the bracket is at most 0.5 ps wide, and the value is the passing end. A window with no change is shifted once toward the side that it points to, then widened to 2 ns and to 8 ns. Two changes, or one from pass to fail, stop the point as non-monotonic, and a window that passes or fails everywhere stops it as unconstrained or not working. Each criterion of a point may use 40 simulations, counted. None of these outcomes yields a number, and a table with such a point is left out of the written library.

The push-out search starts from the pass-fail result and uses one reference run for each point: the release 2 ns plus both full ramps ahead of the clock edge, or the pulse 2 ns wider than its full ramp. The reference depends only on the slews, so every point of a table is pushed out against the same delay. Where the delay grows slowly with the swept time, a small change of the reference would move the result by several ps.

Refinement and unseen points
----------------------------

On the extracted netlist, whose library is written, each table is refined after the shipped grid is measured. In a round the midpoint of every interval of each axis is measured along the whole line of the other axis, and a midpoint whose line misses the interpolation of the table by more than 5 % of the direct value or 2 ps joins the index. Each round is a session of its own, whose points start from the interpolated table, so the sessions of earlier rounds keep their cache entries. A table that still gains a midpoint in the fifth round is left out.

Four points off the grid of each settled table are then drawn with a seed fixed by the table's names, at least one in the last interval of each axis, and measured directly by the same search. A table whose interpolation misses any of them by more than the same bound is left out of the written library and stands on the pending list with its error. ``make check-unseen`` repeats the comparison on the written tables and fails when any of them misses. The plain library is not written, so its tables are measured on the shipped grid alone.

Pin capacitance
---------------

Each input pin is driven by one rising and one falling 0.05 ns edge while the other pins hold the output still (controls asserted and the clock idle, or, for a control pin, the data at the level that the control sets). The charge that the pin's source delivers over the edge and 1 ns after it, divided by VDD, is the rise or fall capacitance. ``capacitance`` is the mean of the two.

Cache
-----

A finished session's parsed results are stored under the SHA-256 of the session deck, the measurement templates, the job (cell, corner, netlist kind, tables and their shipped entries, and a digest of the method's sources), the ngspice version line and a digest of the model files that the corner's section of the combined library loads.

Liberty
-------

The written library matches the shipped header of the corner (units, thresholds, derate, operating conditions, nominal values, voltage map, driver waveform). Each cell carries the shipped structure exactly (names, sequential group, pg pins, pin attributes and the timing groups' identifying attributes), its area from the kit LEF, and only measured numbers. A timing group carries ``violation_delay_degrade_pct`` only where its value was measured to that criterion. Shipped tables that are not measured are listed in ``CELL.omitted.json``.

Measured accuracy
-----------------

The figures below come from ``make reports`` at tt_025C_1v80, whose output is committed as ``reports/kit_tt_025C_1v80_extracted.md``, ``reports/kit_tt_025C_1v80_plain.md`` and ``reports/netlists_tt_025C_1v80.md``. They count recovery, removal and pulse-width entries on the shipped grid.

.. list-table::
   :header-rows: 1

   * - netlist
     - cells
     - entries
     - median error against the kit
     - locked bound
   * - extracted
     - dfrtp_1, dfrtp_4, dfstp_2
     - 81
     - 4.0 %
     - 10 %
   * - plain
     - dfrtp_1, dfstp_2
     - 54
     - 40.9 %
     - 25 %

The kit's tables were made on layout-extracted cells. The plain subcircuits carry no diffusion areas and no wiring capacitance, so a plain flop switches its internal nodes much earlier than the kit's. At the median its recovery values come out 154 ps larger and its removal values 139 ps smaller than the extracted cell's. The plain library therefore misses its bound and is left out of the written views. It stands on the pending list with its measured error, and its results are still measured and reported.
