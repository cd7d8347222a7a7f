# ebpulse

ebpulse measures the recovery, removal, setup, hold, non-sequential and pulse-width constraints of sky130_fd_sc_hd flops and latches with ngspice, together with their delay and slew tables and those of the combinational cells onto which Yosys maps a small counter. It compares them with the entries that the kit ships and writes its own Liberty views of the measured cells, one library on the Magic-extracted netlists and one on the plain netlists with a pre-layout estimate of their capacitance. Every number in a written view comes from the project's own ngspice runs. doc/method.rst describes the method as built, and doc/design_review.rst the faults that the plan's review found and what covers each.

## Setting up and running

Two commands set everything up on a fresh machine of the project's kind, with the kit at `$PDK_ROOT`.

| command | what it does |
|---|---|
| `make qa` | makes the Python environment in `.venv`, extracts the sample cells and the training cells of the estimate, fits the estimate, characterises the sample cells, writes both Liberty views and their comparison with the kit, and writes the QA findings with their actions and error histograms |
| `make check` | runs the tests, the same characterisation, the unseen-point check, the SDF check, the counter timed by OpenSTA on both libraries and the kit's, `signoff run signoff/extracted.toml` and `signoff run signoff/plain.toml`, and fails when any of them fails or when `signoff/pending` holds an accuracy check |

`.ci/run` installs the Debian packages that the build uses, runs `make check` on every core and prints `signoff/pending`. It passes on a clean clone with an empty HOME and without the caller's environment, as a batch job runs it:

    env -i HOME=$(mktemp -d) PATH="$PATH" PDK_ROOT="$PDK_ROOT" bash .ci/run

`make samples` copies the merged libraries and the reports into `liberty/` and `reports/`. `make budget` times one dfrtp_1 session with an empty cache, runs it once more with the push-out bracket closed by halving, and then times each stage of `make check` alone on four cores in a clean clone, into `reports/budget.md`. `make study-bare` measures dfrtp_1 and dfstp_2 on the kit's bare subcircuits, a study that is held to no bound.

The sample is dfrtp_1, dfrtp_4, dfstp_2, dfbbn_1, dlrtp_1 and sdfrtp_1 on both netlists at tt_025C_1v80, with the combinational cells buf_1, inv_1 and nand2_1 onto which Yosys maps the counter. CI characterises and signs off dfrtp_1, dfstp_2 and the three combinational cells without their setup and hold tables, which do not fit its budget (`WITHOUT` in the Makefile). `make all` characterises all six on both netlists with every table and signs off the extracted library of the six with `signoff/review.toml`, and `make samples-review` copies both libraries and their reports into the `review` folders of `liberty/` and `reports/`.

## Tools

| tool | use |
|---|---|
| ngspice 45 | every simulation, one process per cell, corner and netlist |
| Magic | the flat extraction of each cell's layout |
| signoff | sign-off of the written library; the project does not write, wrap or test its checks |
| OpenSTA (`sta`) and Yosys | Yosys maps the counter onto each library; OpenSTA times it, gives each instance's slews for its SDF and reads every SDF back |
| Python 3.11 with liberty-parser, Jinja2, NumPy, Matplotlib and pytest | the stages, the histograms and the tests, installed by `make` into `.venv` |

Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`, which lists every figure not yet met and every part of the design not yet built. No release is made while that list holds a row.

## Outputs

| output | path |
|---|---|
| conventions of a corner | `build/conventions/CORNER.json` |
| plain and extracted netlists | `build/netlists/plain/CELL.spice`, `build/extracted/CELL.spice` |
| pre-layout estimate and its report | `build/estimate/hd.json`, `build/reports/CORNER/estimate.md` |
| ngspice session of a cell | `build/runs/CORNER/NETLIST/CELL/` |
| measured results | `build/results/CORNER/NETLIST/CELL.json` |
| Liberty of one cell, and merged | `build/lib/CORNER/NETLIST/CELL.lib`, `build/lib/CORNER/NETLIST/ebpulse__CORNER.lib` |
| comparison with the kit | `build/reports/CORNER/NETLIST/kit.md` and `kit.csv` |
| unseen-point check | `build/reports/CORNER/NETLIST/unseen.md` |
| QA findings of one corner and netlist | `build/reports/CORNER/NETLIST/findings.csv`, `findings.md`, `criterion_gaps.csv`, and `hist_CLASS.png` with its counts in `hist_CLASS.csv` for each arc class |
| findings of every built corner, ranked | `build/reports/findings.md`, `findings.csv` and the short `findings_summary.md` |
| results of one session group of a split cell | `build/groups/CORNER/NETLIST/CELL/GROUP.json` |
| SDF of one cell, merged, and the harness it annotates | `build/sdf/CORNER/NETLIST/CELL.sdf`, `ebpulse__CORNER.sdf` and `harness.v`, made from `verilog/harness.v` |
| the counter mapped by Yosys, its slews and its timing | `build/counter/CORNER/NAME/mapped.v`, `slews.csv` and `timing.json` for NAME extracted, plain and kit, and the counter's SDF `build/sdf/CORNER/NETLIST/counter.sdf` |
| the counter's timing on the three libraries | `build/reports/CORNER/counter.md`, committed as `reports/counter_CORNER.md` |
| sample of the counter's SDF, the first instance of each cell | `reports/counter_CORNER_extracted.sdf`, cut by `make samples` |
| committed sample and reports | `liberty/extracted/`, `liberty/plain/`, `reports/`, and for the review run `liberty/extracted/review/`, `liberty/plain/review/`, `reports/review/` |
| reports of the run of dfrtp_1, dfstp_2 and dlrtp_1 with setup and hold | `reports/setup_hold/` |

## Status

The CI sample is dfrtp_1 and dfstp_2 with the counter's combinational cells buf_1, inv_1 and nand2_1, on both netlists at tt_025C_1v80. Both libraries carry the recovery, removal and pulse-width tables of the flops and the delay and slew tables of every cell, refined, checked at unseen points and signed off in CI. signoff puts the flops' constraint tables 8.5 % from the kit's at the median on the extracted netlists and 9.6 % on the plain netlists, against locked bounds of 10 and 25 % (figure kit_median_error_tt_025C_1v80_constraints_pct), and the delay and slew tables 7.1 % and 7.0 % from the kit's, against 10 % (figure kit_median_error_tt_025C_1v80_extracted_pct, both from `signoff run signoff/extracted.toml` and `signoff/plain.toml`). ebpulse's own comparison on the shipped grid puts the 54 constraint entries 3.9 % from the kit's at the median on the extracted netlists and 7.8 % on the plain netlists, the 686 delay entries 6.2 and 6.3 % and the 686 slew entries 8.5 and 7.9 % (`make reports`, `reports/kit_tt_025C_1v80_extracted.md` and `_plain.md`). Every written table passes the check at unseen points (`reports/unseen_tt_025C_1v80_extracted.md` and `_plain.md`). Yosys maps the counter of `designs/counter.v` onto either committed library as four dfrtp_1, eight inv_1 and nine nand2_1 (`tests/test_mapping.py`). ABC needs the buffer in the library, though the counter uses none.

CI measures the CI sample without its setup and hold tables, since with them the extracted dfrtp_1 session alone takes 18,034 simulations against 5,106 without. A run of dfrtp_1, dfstp_2 and dlrtp_1 with every table on both netlists (`make views reports findings check-unseen` with `WITHOUT=`, `LEFT_OUT_ARCS_extracted=` and those cells, reports in `reports/setup_hold/`) wrote every setup and hold table, refined within five rounds and passing the check at unseen points, and signoff's arcs check passed each of them at its grid point. ebpulse's own comparison puts the 54 setup entries of the three flops 19.1 % from the kit at the median on the extracted netlists and the 54 hold entries 16.4 %, 24.3 and 23.3 % on the plain netlists. With them written, signoff puts the extracted library of dfrtp_1, dfstp_2 and the counter's cells 17.0 % from the kit by its constraint median, past the locked 10 %, so the extracted library leaves the setup and hold tables out (`LEFT_OUT_ARCS_extracted`) and they stand on `signoff/pending` with that error. The plain library of the same cells with them lies 22.4 %, within its 25 %. Of the 108 shipped setup and hold entries of the three flops on the extracted netlists, 16 agree within the tolerance, 32 are optimistic by more than 20 ps, the largest dfstp_2's D setup fall (+110.1 ps), 17 call for a wider margin and 43 are pessimistic, the largest dfstp_2's D hold fall (-84.4 ps). The written hold is the push-out bound, and the pass-fail boundary lies 101.0 to 118.0 ps below it at four points of the two hold fall tables. That run judged the flop hold's pass-fail criterion by Q at the sample alone, before the interval after Q reaches its band was judged, and has not been repeated since.

Yosys maps the counter of `designs/counter.v` onto each written library and onto the kit's, and OpenSTA times it on each (`make check-counter`, `reports/counter_tt_025C_1v80.md`). On both of ebpulse's libraries it evaluates 4 recovery, 4 removal and 8 clock pulse-width checks, and ebpulse checks the 4 RESET_B low pulses itself, as OpenSTA checks pulse width on clock pins only. The worst removal slack is 0.173 ns on the extracted library, 0.160 ns on the plain one and 0.150 ns on the kit's, and the reset pulse of 0.5 ns keeps 0.148, 0.139 and 0.199 ns. The counter's SDF gives every instance its checks at its own slews (the first instance of each cell in `reports/counter_tt_025C_1v80_extracted.sdf`, from the same run), and every SDF written is read back by ebpulse's reader and by OpenSTA without a warning (`make check-sdf`).

dlrtp_1's delay and slew tables are built too, its rising_edge arc from GATE, its combinational arc from D and its clear arc from RESET_B in the fall sense alone. In the same run they pass the check at unseen points and signoff's arcs check, and QA reports the shipped clear arc's rise tables as a wrong arc.

The cells' falling outputs lie close to the kit, within about 4 to 7 % at the median of each table, and their rising outputs are slower. inv_1's rise transition is 29.7 % slower at the median and 448.5 ps slower at 181 fF, its cell_rise 25.1 %, nand2_1's rise tables 18 to 21 % and dfrtp_1's rise transition 21.6 %. QA therefore finds most of the shipped delay and slew entries optimistic. Of the 1372 delay and slew entries on the extracted netlists, 512 agree within the tolerance, 424 call for re-characterisation, 392 for a wider margin and 44 are pessimistic (`make findings`, `reports/findings.md`).

QA's judgement of the 54 shipped constraint entries of the CI sample on the extracted netlists is unchanged in value. 31 agree within the tolerance of 5 % or 2 ps, twelve are optimistic by more than 20 ps, the largest dfrtp_1's RESET_B low pulse width (+116.1 ps) and its recovery (up to +94.7 ps), four are optimistic by less and seven are pessimistic, dfrtp_1's removal by up to 55.0 ps. dfstp_2's SET_B recovery and removal tables turn along the SET_B slew by up to 25.2 ps, in the kit's tables and in ebpulse's, so their margins are to be widened to the tables' envelopes. The unstable rule now fires only where the pass-fail verdict changes more than once along the swept time, and no point of the sample does that. The 30 points of dfrtp_1's recovery table where the push-out bound lies 301.0 to 961.7 ps behind the pass-fail boundary, which the rule used to rank first with the action to avoid the cell, are listed as criterion gaps in their own section, 40 points with gaps of 159.7 to 948.8 ps on the plain netlist. No shipped constraint table of the sample carries another arc's values, and neither cell differs from its function in structure.

`make all` characterises the six cells on both netlists, with dfbbn_1's falling-edge and non-sequential arcs judged on Q and Q_N, dlrtp_1's arcs against the GATE fall, and every steering state of sdfrtp_1. Its last run was made with commit bcd6bf8, before the delay and slew tables, so the review libraries in `liberty/*/review/` carry constraints only, and they equal those of the run before it (`signoff run signoff/review.toml`, rebuilt item). Every table settles within five refinement rounds, and every table but dfbbn_1's SET_B removal_falling on either netlist passes the check at unseen points (`reports/review/`). On the extracted netlists the six lie 11.7 % from the kit by signoff's median, past the locked 10 %, and dfbbn_1 alone 16.8 %. dfbbn_1 is therefore left out of the extracted library, whose other five cells lie 9.5 % (`signoff run signoff/review.toml`, SIGNOFF OPEN on that row alone). ebpulse's own comparison on the shipped grid puts the six 7.3 % from the kit on the extracted netlists and 9.7 % on the plain netlists, over 216 entries each (`reports/review/kit_tt_025C_1v80_extracted.md` and `_plain.md`). The plain library of the six is not signed off, because signoff holds a configuration that names its own netlist to the extracted bound of 10 %, where the six plain cells lie 13.0 %.

QA of the six cells on the extracted netlists judges 216 shipped entries (that run, summary committed as `reports/review/findings.md`). 88 agree within the tolerance, 53 are optimistic by more than 20 ps, the largest dfbbn_1's RESET_B removal (+125.7 ps), 20 call for a wider margin and 55 are pessimistic, the largest dfbbn_1's RESET_B recovery (-112.1 ps). 30 table rows turn along the constrained-pin slew. The 185 points that the unstable rule used to rank with the action to avoid the cell are now criterion gaps, 30 of dfrtp_1's recovery table, 55 of dfrtp_4's, 44 of sdfrtp_1's and 56 of dfbbn_1's RESET_B recovery, 128.1 to 1059.1 ps apart, and no point of the six changes its pass-fail verdict more than once. No shipped constraint table of the six carries another arc's values. QA finds three shipped delay groups that disagree with the function. dfbbn_1's preset arc from SET_B to Q carries fall tables, its clear arc from SET_B to Q_N carries rise tables, and dlrtp_1's clear arc from RESET_B to Q carries rise tables. The method now measures the two groups of dfbbn_1 in their right sense alone, which the next `make all` writes, while dlrtp_1's waits for the latch's delays on `signoff/pending`.

The kit's bare subcircuits lie 40.9 % from the kit at the median (`make study-bare`), because they carry neither junction nor wiring capacitance. The plain netlists therefore carry a pre-layout estimate of both, fitted on 57 other sequential cells (`reports/estimate_tt_025C_1v80.md`).

The CI stages took 36.8 minutes held to four cores, against the 45 minutes that the CI sample may take (`make budget` on commit f1d1a31, `reports/budget.md`). The characterisation of the sample took 1262 s of it and `signoff run signoff/extracted.toml` 594 s, most of which is the fault that rebuilds the extracted dfrtp_1 in sessions by arc group. The 8.2 minutes left hold none of the other cells, since the four sessions of dfrtp_1 and dfstp_2 already keep the four cores busy. The extracted sessions of dfrtp_4, dfbbn_1 and sdfrtp_1 alone took 1693 s, 7463 s and 4675 s on a loaded machine before the delay tables were built, so they run at review. dlrtp_1's took 880 s, and with it the CI extracted library would also lie 10.8 % from the kit, so it runs at review too. Each of them stands on `signoff/pending` with its reason. The push-out search, which closes its bracket by false position, takes 13.1 simulations a point in the timed dfrtp_1 grid session against 14.7 when the same session closes it by halving.
