Design review table
===================

The plan's first review found ten faults, R1 to R10, its second review five more, R11 to R15, its third review five more, R16 to R20, and a second reading of the plan added six cases, C1 to C6, to which a later fault added C7. Each row below gives the failing case, its severity, what ebpulse does about it and the test or run that covers it. A row whose part is not built yet says so, and the part stands on ``signoff/pending``.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R1
     - high
     - A pulse at 0.5 ns slew cannot be narrower than its 0.833 ns full ramp, so every pulse point above 0.01 ns slew came out unconstrained and no min_pulse_width arc was written.
     - Each pulse point first tries the full-ramp width and writes it, marked ramp-limited, when every state works there. Otherwise the search runs upward from it. The slew where the cell's own width meets the ramp is found by bisection on the slew and joins the index with a point 10 % to each side.
     - ``tests/test_pulse.py`` (the ramp-limited branch, a point that needs more than the ramp, a pulse that misses push-out at the ramp, the bend). ``tests/test_pulse_second_simulation.py`` (one CLK pulse width of dfrtp_1 against two direct transients). The written CLK, RESET_B and SET_B tables in ``liberty/extracted/`` hold a value at every index point.
   * - R2
     - high
     - A nine-point scan over 100 ps and missed warm windows cost up to 42 runs a point, past the limit of 40.
     - Each point starts from a prediction: the first point of a table row from the shipped entry moved by the distance that the row before it showed, later points by the slope of the two measured points before them, and refinement and unseen points from the interpolated tables of the written value and of the pass-fail boundary, each with its own window. Five points are scanned over a window of the larger of 20 ps and half the last step, then shifted once, then widened to 2 ns and 8 ns. The bracket closes at 0.5 ps, and each criterion of a point may use 40 simulations, counted. The push-out search starts from the pass-fail result.
     - ``tests/test_search.py`` (one change, two changes, no change, a boundary 1.5 ns away, 40 and 41 simulations, closure). ``reports/budget.md`` gives the simulations per point of a timed dfrtp_1 session.
   * - R3
     - high
     - A CI sample of six cells on both netlists, and a time-unit fault planted in the header reader, would have taken over 60 minutes on two cores.
     - The CI sample is dfrtp_1 and dfstp_2 on both netlists, refined and checked at unseen points, at tt_025C_1v80. The other four cells are characterised at review by ``make all`` (R11). The time-unit fault is planted in ``to_library_time`` of the views stage, and its build (``make views``) remakes the views from the cached results.
     - The fault ``time_unit_off_by_1000`` of ``signoff/extracted.toml``, caught by the arcs item of dfrtp_1's recovery. ``tests/test_conventions.py`` refuses a wrong and a missing time unit. ``reports/budget.md`` gives the CI stage times.
   * - R4
     - high
     - dlrtp_1 is transparent while GATE is high, so a clock-to-Q push-out against GATE fall has no edge and gives a recovery of about +2.19 ns.
     - Latch arcs against the GATE fall are judged on Q after closing and timed on the constrained pin's own path. The recovery's push-out delay runs from the release of RESET_B to Q, against the same delay with the release 2 ns and both ramps ahead of closing. Removal holds Q at the reset value over the whole transient.
     - ``tests/test_arcs.py`` (the edges, levels and bands of the latch's recovery and removal). ``tests/test_cell_second_simulation.py`` (dlrtp_1's recovery at 0.01 ns slews against direct transients 1 ps either side of the written value, and its reference delay within 1 ps, and the same for its setup_falling of D, whose written value passes 1 ps below as well, a miss that ``signoff/pending`` lists). dlrtp_1 is characterised and signed off at review by ``make all``.
   * - R5
     - medium
     - Each refinement round changed the one deck of the cell, so every round ran the whole session again, and three rounds of random midpoints could not close the bend of a pulse-width table.
     - Each round measures the midpoint of every interval, and in a two-axis table the centre of every cell, in a session of its own, with its own cache entry, for at most five rounds, counted. The four drawn points off the grid only decide whether a table is written.
     - ``tests/test_refinement.py`` (a bend that needs a known number of rounds, a table that settles in the fifth round and one that does not, a second round that leaves the first session's cache entry in use). The rounds of each table are kept in its results file.
   * - R6
     - medium
     - ngspice kept every transient of a control loop, 0.5 to 0.8 GB a session.
     - A session is one ngspice process fed one transient at a time. It saves only the outputs and the input sources' currents and destroys each transient's plot once its measures are read.
     - ``reports/budget.md`` gives the peak memory of a timed dfrtp_1 session.
   * - R7
     - medium
     - The failing side of every search has no output edge, so a delay measure fails there, and any measure failure failed the session.
     - Pass and fail come from FIND ... AT, MAX and MIN measures, which always return. The constraint template lists the one measure that may fail (``delay``), and a failure of any other measure stops the session.
     - ``tests/test_runner.py`` (an allowed absent value, an unlisted failure, a garbled line, a missing measure).
   * - R8
     - medium
     - A tolerance on the measured value treated negative and near-zero entries badly, and recovery and removal errors had opposite signs.
     - The kit comparison and QA take the error as the measured value minus the shipped one for every constraint type. QA's tolerance is 5 % of the measured magnitude or 2 ps, whichever is larger, and it gives a percentage only from a measured magnitude of 40 ps.
     - ``tests/test_qa.py`` (a negative, a zero and a 1 ps entry, each limit just inside and just past, unequal errors ranked in both orders).
   * - R9
     - medium
     - No shipped corner lies outside -40 to 125 C, so no extrapolated mark could be produced.
     - The conventions stage takes an unshipped corner with a shipped base corner, and gives it its own operating conditions and the extrapolated mark. Views and reports of other corners are not built yet.
     - ``tests/test_conventions.py`` (125 and -40 C not marked, 126 and -41 C marked).
   * - R10
     - medium
     - SDF 3.0 allows a negative limit only in SETUPHOLD and RECREM, and OpenSTA accepts the sign anyway.
     - Fixed. A recovery and removal pair with a negative member is written as RECREM, and one whose partner the library leaves out goes into RECREM with the partner's value empty. The writer stops rather than write a negative RECOVERY, REMOVAL or WIDTH, and ebpulse's own reader refuses one, since OpenSTA takes it silently.
     - ``tests/test_sdf.py`` (a zero and a -1 fs single-valued check, unequal recovery and removal in both orders into RECREM, a lone negative recovery, a negative single-valued check read back). ``make check-sdf`` in CI.

Findings of the second review
-----------------------------

The second review of the plan looked at the pre-layout estimate of the plain netlist, the ngspice session driven through pipe mode, and the budgets. Its five findings follow.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R11
     - high
     - The dlrtp_1, dfbbn_1 and sdfrtp_1 sessions, the refinement and sign-off of the plain library and the extraction of the training cells would bring CI near 60 minutes on two cores, and dropping push-out to save time would change the written values.
     - The CI sample is fixed from the sum of the CI stages measured on four cores, at most 45 minutes, counting the training extraction, the SDF and counter checks and both sign-off runs with every fault's build. It holds dfrtp_1, dfstp_2, dfrtp_4, dlrtp_1 and sdfrtp_1 on the extracted netlist and dfrtp_1 and dfstp_2 on the plain one since the warm start made the sessions cheaper. dfbbn_1 and the other plain cells run at review by ``make all``, whose extracted library is signed off by ``signoff/review.toml``, and each stands on the pending list with its reason. Push-out stays in every build that writes a library. The push-out search closes its bracket by false position on the margin to the push-out bound, with the same 0.5 ps closure.
     - ``reports/budget.md``, every CI stage timed alone on four cores, 34.8 minutes in all on commit a9c38d2 (``make budget``, with another budget run on the other four cores). ``tests/test_budget.py`` (a sum just inside and just past 45 minutes). ``tests/test_search.py`` (a hand calculation of the first false-position step, curved margins closing in fewer simulations than halving, an end without margin, a margin that creeps from one side, the limit). The plain dfrtp_1 session on the shipped grid, with its delay tables, took 1662 simulations, 7.4 push-out simulations a point at the mean, against 1742 and 8.9 for the same session run once more with each margin reduced to its verdict, so that the bracket closed by halving (``make budget`` on commit a9c38d2, which runs both). Before the push-out bracket was taken from pass-fail the same pair took 2188 and 13.1 against 2273 and 14.7, most of it in the scans that found the bracket (``make budget`` on commit cff13ec).
   * - R12
     - high
     - A transistor-level run of the counter on the kit's bare subcircuits would lie about 40 % from a library made on extracted or estimated netlists, so the timed-path check could never pass.
     - Built. ``python -m ebpulse.design.paths`` builds the counter's transistor netlist from the cell netlists that the library under test was characterised on, the extracted cells for the extracted library and the plain cells with their estimate for the plain one, and times each library's paths against its own run.
     - ``make check-paths`` on both libraries in CI, committed as ``reports/paths_tt_025C_1v80.md`` (``make samples`` on commit ef16fbc, worst settled transition +3.61 % extracted and +2.87 % plain).
   * - R13
     - high
     - A shell that sets SPICE_USERINIT_DIR makes ngspice read a foreign init file, and a batch job without TERM makes ngspice echo long command lines in a scrolled form that the parser refuses. The cache key did not cover the init file.
     - ngspice starts with an environment built from an allow-list: PATH and TMPDIR of the caller, TERM=dumb, COLUMNS wider than any command line, LC_ALL=C, one thread and HOME at the run folder, which holds the copy of the kit's spinit. The init file's text joins the cache key.
     - ``tests/test_runner.py`` (a session with TERM and COLUMNS unset and SPICE_USERINIT_DIR and NGSPICE_MEAS_PRECISION set to foreign values, the allow-list, the cache key with another init file). ``.ci/run`` passes under ``env -i``.
   * - R14
     - high
     - A ramp-limited pulse width cannot be disturbed 30 % short, so sign-off's pulse item would fail a correct library there and miss the swap of high and low widths.
     - No change. sign-off's pulse items run at the first grid point, 0.01 ns slew, where the widths are the cell's own and not the ramp's.
     - The fault ``pulse_high_low_swapped`` of ``signoff/extracted.toml``, caught by the CLK fall pulse item of dfrtp_1.
   * - R15
     - medium
     - The doubled channel length is planted in the netlist step, and sign-off simulates the same patched netlist, so its arcs item agrees with the patched library.
     - The fault names ``rebuilt``, which compares the committed dfrtp_1 recovery and removal values with the ones built from the patched netlist.
     - The fault ``reset_channel_length_doubled`` of ``signoff/extracted.toml``.

Findings of the third review
----------------------------

The third review of the plan looked at the cost of a table (a warm-started search, a push-out bracket taken from pass-fail, sessions split by arc group), the CI sample measured on four cores, and the unstable rule. The unstable rule had fired on 185 points of the six cells, all of them points where push-out and pass-fail lie far apart at slow control ramps, and told the user to avoid dfrtp_1. The rule now fires only where the pass-fail verdict changes more than once along the swept time, and a point whose push-out and pass-fail lie more than 100 ps apart is listed as a criterion gap, which is no finding (doc/method.rst, QA). The reviewer found that note sound. Its five findings follow, and each is built now.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R16
     - high
     - A CI sample grown by time alone would take dlrtp_1 next, and dfrtp_1, dfstp_2 and dlrtp_1 lie 10.8 % from the kit by signoff's median, past the locked 10 %.
     - Holds. Cells join the CI sample only as a set whose written extracted library was measured within the locked median at review. With the warm start the extracted CI sample is dfrtp_1, dfstp_2, dfrtp_4, dlrtp_1 and sdfrtp_1, the five cells without dfbbn_1, whose library lay 9.5 % from the kit at review and lies 9.4 % in the budget run. dfbbn_1 stays at review, left out of the written library and listed with its 16.8 %.
     - ``signoff run signoff/extracted.toml`` in CI (kit median of the CI sample), trial runs of ``signoff run --only reference,goals`` on the review run's libraries of the smaller sets (7.4 % with dfrtp_4, 9.2 % with dfrtp_4 and dlrtp_1, 10.8 % with dlrtp_1 alone), and ``reports/budget.md`` (34.8 minutes on four cores, make budget on commit a9c38d2).
   * - R17
     - high
     - A warm start that tries only the two ends of a narrow window can land on the upper edge of a failing band and write a value 13 ps optimistic.
     - Holds. Every warm-started pass-fail search runs two guard trials 10 and 20 ps above its result once the bracket has closed, and a guard that fails stops the point as non-monotonic. The first point of each state's table keeps the five-point scan.
     - ``tests/test_search.py`` (the band of R17 around a prediction 1 ps above b, stopped as non-monotonic with and without a warm start, each guard failing alone, a boundary on the prediction and one just outside the first window, and the limit of 40 just reached and just passed).
   * - R18
     - medium
     - Sessions split by pin and timing_type load the models once each, so a cell with many short sessions saves less than its simulations suggest.
     - Holds. Only dfbbn_1 and sdfrtp_1 are split by default, each group a make target with its own run folder and cache entries, and the other cells run whole. The merged session record names every session with its group, simulations and model load. Split into 20 groups, dfbbn_1's extracted sessions loaded the models 72 times for 284 s of its 3196 core-seconds with the warm start, and sdfrtp_1's, in 13 groups, 24 times for 98 s of 2539.
     - ``tests/test_groups.py`` (the merged results of the one-point conventions equal one session point for point, and the merge refuses a missing, repeated or foreign group, a missing or repeated table and parts with other scanned tables), and the cost table of ``reports/budget.md`` with the sessions, model loads and simulations of each cell before and after.
   * - R19
     - medium
     - A cache keyed on the deck text alone lets two arc groups of one cell, or the two runs of the steering-state study, share an entry.
     - Holds. Each entry is keyed on the deck text, the ngspice version, the model digest, the init file and the session's job, which holds the cell, netlist, session, arc group, tables and points with each state's warm start and the search options, and on a digest of the method files. The steering-state study needs no second run, because each state of a point is searched from its own neighbours, so the table that a run keeping fewer states would write is read from the full run's states.
     - ``tests/test_runner.py`` (two arc groups, two ways of closing push-out and two warm starts of one point on one deck each get a key of their own) and ``tests/test_steering.py``.
   * - R20
     - medium
     - A push-out bracket predicted from the push-out neighbours undershoots along a convex row such as dfrtp_1's recovery at 0.01 ns clock slew, and had no next step.
     - Holds. The push-out search starts at the pass-fail result, reads the pass-fail trials there, places the upper end at the gap above pass-fail that the state's neighbours give, and doubles the gap until the upper end passes push-out, within the limit of 40.
     - ``tests/test_search.py`` (a row whose push-out lies 300 ps above pass-fail against a predicted gap of 100 ps, doubled twice, and the seeds read without a run).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - id
     - case
     - outcome
     - test or run
   * - C1
     - Flop hold values have no bound on clock-to-Q delay, so a hold time within 0.5 ps of capture failure could be written.
     - Fixed. The flop hold is searched to push-out, the clock-to-Q delay at most 1 + p/100 times the delay with D held 2 ns after the edge, and that result is written on the passing side of the pass-fail boundary. The pass-fail criterion keeps Q within 10 % of VDD of the captured level from the moment it reaches that band to the sample, so a glitch that is gone by the sample fails. The written group carries violation_delay_degrade_pct only where the value was measured to it. The extracted library leaves setup and hold out, as the pending list records with their error against the kit.
     - ``tests/test_data_second_simulation.py`` (dfrtp_1's hold and its pass-fail boundary against direct transients 1 ps either side, the push-out against the ratio of two direct delays, one listed miss). ``tests/test_arcs.py`` (a hold whose Q leaves the band before the sample, and one beyond the rail just inside and just past the band, for both captured levels).
   * - C2
     - One Liberty value covers several cell states, and nothing took the worst.
     - Fixed for the arcs that are built. Recovery and removal measure every state of the data pins that steers the capture. A CLK pulse is measured with D at 0 and at 1, and an asserting RESET_B or SET_B pulse with CLK low and with CLK high. sdfrtp_1's recovery and removal are measured in each of the four states of D, SCD and SCE that steer the capture, its CLK pulses in each of the eight, and dfbbn_1's non-sequential arcs with CLK_N and D at each of their four levels. The largest value of each point is written. On the extracted dfrtp_1 the RESET_B low pulse at 0.01 ns slew needs 180 ps with CLK low and 297 ps with CLK high (``make qa``, the states of that point in ``build/results/tt_025C_1v80/extracted/sky130_fd_sc_hd__dfrtp_1.json``). Setup and hold are measured in every state of the other data pins in which the data edge changes what is stored, and the largest value is written.
     - The ``states`` of each point in the results file. ``tests/test_pulse.py`` (the larger of two states in both orders).
   * - C3
     - The latch's removal and hold criterion passes on both sides of the failing band.
     - The search accepts only a change from fail to pass as the swept time grows, and records a single change from pass to fail as non-monotonic. The latch's removal holds Q to the reset value, a fixed expected value, by its highest and lowest value over the whole transient. The latch's hold keeps Q at the old D by the same highest and lowest value.
     - ``tests/test_search.py`` (a change from pass to fail). ``tests/test_arcs.py`` (the latch's removal and hold judged over the whole interval, just inside and just past the band).
   * - C4
     - A glitch on Q between two sampled times passed the removal check.
     - Fixed. Removal requires the final value and the highest and lowest value of Q over the whole interval from before the first edge to the sample time within 10 % of VDD of the asserted level.
     - ``tests/test_arcs.py`` (a removal whose final value is right but whose highest or lowest value strays past the band, just inside and just outside it). The release pulse of a control is judged the same way.
   * - C5
     - SDF for a design used stated slews instead of each instance's slews.
     - Fixed. The counter's SDF looks each check up at the instance's own pin slews, and each IOPATH at its input's slew and its output's load, read from OpenSTA on the same library. The counter's clock is given the inputs' transition, since an ideal clock has a slew of 0 at the flops.
     - ``tests/test_sdf.py`` (the slew of the check's edge chosen in both orders, a missing instance or pin, a slew off the table, the interpolation off the grid in both axes and in the last interval on a table whose corners all differ, one value by hand). ``make check-sdf`` in CI.
   * - C6
     - The written library kept the wrong or missing arcs that QA reports.
     - The characterisation stage measures every recovery, removal and non-sequential table that the function gives, on a shipped grid where the shipped cell lacks it or ships it wrongly, and the writer puts it in place of the wrong one, listing the replaced table. QA lists each difference from the shipped structure. A flop's delay group is measured only in the tables that the function gives, so a preset group that also ships fall tables, as dfbbn_1's from SET_B to Q does, is written with its rise tables alone and the fall tables are listed as wrong. The latch's delay groups follow the same rule, so dlrtp_1's clear arc from RESET_B is written with its fall tables alone. The committed review library predates the latch's delays and keeps the shipped arc, as the pending list records.
     - ``tests/test_structure.py`` (missing and wrong arcs planned, measured on the right grid and written), ``tests/test_delay.py`` (the delay tables that a wrong group keeps) and ``tests/test_qa.py``.
   * - C7
     - A slow input ramp bends delay tables off their load intervals' middles, so inv_1's and nand2_1's cell_fall missed between passing midpoints.
     - Delay and slew midpoints join at 80 % of the bound.
     - Named points of ``make check-unseen``.
