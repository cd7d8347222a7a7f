# ebpulse

ebpulse measures the recovery, removal, setup, hold, non-sequential and pulse-width constraints of sky130_fd_sc_hd flops and latches with ngspice, together with their delay and slew tables and those of the combinational cells onto which Yosys maps a small counter. It compares them with the entries that the kit ships and writes its own Liberty views of the measured cells, one library on the Magic-extracted netlists and one on the plain netlists with a pre-layout estimate of their capacitance. Every number in a written view comes from the project's own ngspice runs. doc/method.rst describes the method as built, and doc/design_review.rst the faults that the plan's review found and what covers each.

## Setting up and running

Two commands set everything up on a fresh machine of the project's kind, with the kit at `$PDK_ROOT`.

| command | what it does |
|---|---|
| `make qa` | makes the Python environment in `.venv`, extracts the sample cells and the training cells of the estimate, fits the estimate, characterises the sample cells, writes both Liberty views and their comparison with the kit, and writes the QA findings with their actions and error histograms |
| `make check` | runs the tests, the same characterisation with the plain sample's sessions as jobs of a one-node Slurm that it starts on this host, the unseen-point check, the SDF check, the counter timed by OpenSTA on both libraries and the kit's, the counter's timed paths against a transistor-level run on each library, `signoff run signoff/extracted.toml` and `signoff run signoff/plain.toml`, and fails when any of them fails or when `signoff/pending` holds an accuracy check |

`.ci/run` installs the Debian packages that the build uses (make, patch, munge and slurm-wlm), runs `make check` on every core, stops the Slurm daemons of a failed run and prints `signoff/pending`. It passes on a clean clone with an empty HOME and without the caller's environment, as a batch job runs it:

    env -i HOME=$(mktemp -d) PATH="$PATH" PDK_ROOT="$PDK_ROOT" bash .ci/run

Every characterisation session is a make target whose command starts with `$(SUBMIT)`, which is empty, so `make qa` runs the sessions on the host and needs no Slurm. `make check` shows the same targets as cluster jobs. It starts munged, slurmctld and slurmd on this host with a configuration of one node in `build/slurm/`, sends the plain sample's sessions through `srun --ntasks=1 --cpus-per-task=1`, and stops the daemons when it passes. The plain library made that way must equal the committed one, which `signoff run signoff/plain.toml` checks. On a site's own Slurm cluster with `build/` on a file system that every node mounts, `make -j 200 qa SUBMIT="srun --ntasks=1 --cpus-per-task=1"` runs every session as a job of one CPU, and `make check` with the same `SUBMIT` sends both netlists' sessions there and starts no Slurm of its own.

`make samples` copies the merged libraries and the reports into `liberty/` and `reports/`. `make budget` times one dfrtp_1 session with an empty cache, runs it once more with the push-out bracket closed by halving, and then times each stage of `make check` alone on four cores in a clean clone, into `reports/budget.md`, which also repeats the runs and the cost of each cell from the committed search comparison. `make study-bare` measures dfrtp_1 and dfstp_2 on the kit's bare subcircuits, a study that is held to no bound.

The sample is dfrtp_1, dfrtp_4, dfstp_2, dfbbn_1, dlrtp_1 and sdfrtp_1 on both netlists at tt_025C_1v80, with the combinational cells buf_1, inv_1 and nand2_1 onto which Yosys maps the counter. CI characterises and signs off dfrtp_1, dfstp_2, dfrtp_4, dlrtp_1 and sdfrtp_1 on the extracted netlist, dfrtp_1 and dfstp_2 on the plain netlist, and the three combinational cells on both, without their setup and hold tables, which do not fit its budget (`WITHOUT` in the Makefile). `make all` characterises all six on both netlists with every table and signs off the extracted library of the six with `signoff/review.toml`, and `make samples-review` copies both libraries and their reports into the `review` folders of `liberty/` and `reports/`. A table whose values with the warm-started search missed those of the five-point scan by more than the closure keeps the scan (`SCAN_NETLIST_CELL` in the Makefile).

## Tools

| tool | use |
|---|---|
| ngspice 45 | every simulation, one process per cell, corner and netlist |
| Magic | the flat extraction of each cell's layout |
| signoff | sign-off of the written library; the project does not write, wrap or test its checks |
| Slurm (slurm-wlm) and munge | the one-node Slurm through which `make check` runs the plain sample's sessions |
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
| the one-node Slurm of `make check`, with its configuration, munge key, pid files, daemon output and logs, state and spool | `build/slurm/`, and munged's socket in `/tmp/ebpulse-munge-HASH/` |
| SDF of one cell, merged, and the harness it annotates | `build/sdf/CORNER/NETLIST/CELL.sdf`, `ebpulse__CORNER.sdf` and `harness.v`, made from `verilog/harness.v` |
| the counter mapped by Yosys, its slews and its timing | `build/counter/CORNER/NAME/mapped.v`, `slews.csv` and `timing.json` for NAME extracted, plain and kit, and the counter's SDF `build/sdf/CORNER/NETLIST/counter.sdf` |
| the counter's timing on the three libraries | `build/reports/CORNER/counter.md`, committed as `reports/counter_CORNER.md` |
| sample of the counter's SDF, the first instance of each cell | `reports/counter_CORNER_extracted.sdf`, cut by `make samples` |
| the counter at transistor level, its traced paths and OpenSTA's arrivals | `build/runs/CORNER/NETLIST/counter_paths/` and `build/paths/CORNER/NETLIST/paths.json` |
| the counter's timed paths against ngspice on both libraries | `build/reports/CORNER/paths.md`, committed as `reports/paths_CORNER.md` |
| committed sample and reports | `liberty/extracted/`, `liberty/plain/`, `reports/`, and for the review run `liberty/extracted/review/`, `liberty/plain/review/`, `reports/review/` |
| reports of the run of dfrtp_1, dfstp_2 and dlrtp_1 with setup and hold | `reports/setup_hold/` |
| the warm-started search against the five-point scan, table by table, with the cost of each cell | `reports/search_comparison_CORNER.md`, from `python -m ebpulse.qa.search_comparison` on two build folders |
| the steering states that each table could leave out | `reports/steering_CORNER.md`, from `python -m ebpulse.qa.steering` on results files |

## Status

The CI sample is dfrtp_1, dfstp_2, dfrtp_4, dlrtp_1 and sdfrtp_1 on the extracted netlist and dfrtp_1 and dfstp_2 on the plain netlist, with the counter's cells buf_1, inv_1 and nand2_1 on both, at tt_025C_1v80, measured without setup and hold tables and signed off in every CI run. The review run is `make all`, which measures all six sample cells on both netlists and was last made at commit bcd6bf8, before the delay and slew tables were built. QA's findings of both, counted by rule and action with their largest errors and the criterion gaps, are in the method's Findings section.

| figure | value | bound | run |
|---|---|---|---|
| signoff's constraint median against the kit, extracted library of the CI sample | 9.4 % | 10 % | `signoff run signoff/extracted.toml` in `make budget` on commit a9c38d2 |
| signoff's constraint median against the kit, plain library of the CI sample | 9.5 % | 25 % | `signoff run signoff/plain.toml` in `make budget` on commit a9c38d2 |
| signoff's delay and slew median against the kit, extracted library of the CI sample | 6.2 % | 10 % | `signoff run signoff/extracted.toml` in `make budget` on commit a9c38d2 |
| signoff's delay and slew median against the kit, plain library of the CI sample | 7.0 % | 10 % | `signoff run signoff/plain.toml` in `make budget` on commit a9c38d2 |
| median error of the CI sample's constraint entries on the shipped grid, by class | recovery 10.8 %, removal 5.2 % and pulse width 0.0 % over 132 entries extracted, 11.0 %, 4.9 % and 0.0 % over 54 plain | none | `make reports`, `reports/kit_tt_025C_1v80_extracted.md` and `_plain.md` |
| median error of the CI sample's delay entries on the shipped grid | 4.9 % over 1225 extracted, 6.3 % over 686 plain | none | `make reports` |
| median error of the CI sample's slew entries on the shipped grid | 7.9 % over 1225 extracted, 7.9 % over 686 plain | none | `make reports` |
| median error of the falling-output tables, extracted | 0.6 to 9.6 % by table | none | `make reports`, `reports/kit_tt_025C_1v80_extracted.md` |
| median error of inv_1's rise transition, extracted | 29.7 %, and 448.5 ps at 181 fF | none | `make reports`, `reports/kit_tt_025C_1v80_extracted.md` |
| median error of inv_1's cell_rise, extracted | 25.1 % | none | `make reports`, `reports/kit_tt_025C_1v80_extracted.md` |
| median error of nand2_1's rise tables, extracted | 17.5 to 20.7 % | none | `make reports`, `reports/kit_tt_025C_1v80_extracted.md` |
| median error of dfrtp_1's rise transition, extracted | 21.6 % | none | `make reports`, `reports/kit_tt_025C_1v80_extracted.md` |
| CI sample's written tables at their unseen and named points | every table passes | 5 % or 2 ps at each point | `make check-unseen`, `reports/unseen_tt_025C_1v80_extracted.md` and `_plain.md` |
| cells of the counter mapped onto either of ebpulse's libraries | four dfrtp_1, eight inv_1 and nine nand2_1 | none | `tests/test_mapping.py` |
| checks that OpenSTA evaluates on each of ebpulse's libraries | 4 recovery, 4 removal and 8 clock pulse-width, with 4 RESET_B low pulses checked by ebpulse | at least 1 of each | `make check-counter` |
| worst removal slack of the counter | 0.173 ns extracted, 0.160 ns plain, 0.150 ns kit | none | `make check-counter` |
| slack of the counter's 0.5 ns reset pulse | 0.148 ns extracted, 0.139 ns plain, 0.199 ns kit | none | `make check-counter` |
| worst error of the counter's settled transitions, OpenSTA against ngspice | +3.61 % extracted, +2.87 % plain, over 120 settled transitions on each | 10 % | `make check-paths` in `make samples` on commit ef16fbc, `reports/paths_tt_025C_1v80.md` |
| glitch crossings of the counter, listed and not held to the bound | 8 on the extracted netlists, OpenSTA +0.08 to +14.22 % from ngspice, none on the plain | none | `make check-paths` in `make samples` on commit ef16fbc, `reports/paths_tt_025C_1v80.md` |
| warnings in reading back every SDF written, by ebpulse and by OpenSTA | 0 | 0 | `make check-sdf` |
| time of the CI stages on four cores | 34.8 minutes | 45 minutes | `make budget` on commit a9c38d2, with another budget run on the other four cores |
| characterisation of the CI sample | 1669 s | none | `make budget` on commit a9c38d2, with another budget run on the other four cores |
| `signoff run signoff/extracted.toml` | 221 s, most of it the fault that rebuilds the extracted dfrtp_1 | none | `make budget` on commit a9c38d2, with another budget run on the other four cores |
| SDF, counter and timed-path checks | 70 s | none | `make budget` on commit a9c38d2, with another budget run on the other four cores |
| time that the budget leaves | 10.2 minutes | none | `make budget` on commit a9c38d2, with another budget run on the other four cores |
| time of the CI stages on four cores without sdfrtp_1 | 23.1 minutes | 45 minutes | `make budget` on commit d0473c2, with the run above on the other four cores |
| push-out simulations a point in the timed dfrtp_1 session | 7.4 by false position, 8.9 by halving | none | `make budget` on commit a9c38d2, `reports/budget.md` |
| simulations of the six cells on the extracted netlist without setup and hold | 60,679 with the warm start, 76,922 with the five-point scan, 1.27 times fewer against a goal of about three | none | `reports/search_comparison_tt_025C_1v80.md` |
| grid points of the six cells and the counter's cells on both netlists more than 0.5 ps from the scan's | 3 of 7,858, whose tables keep the scan | none | `reports/search_comparison_tt_025C_1v80.md` |
| steering states that the tables of the six cells could leave out | dfbbn_1's alone, about 6 % of its simulations, with every studied table unchanged | none | `reports/steering_tt_025C_1v80.md` |
| simulations of the extracted dfrtp_1 session with setup and hold | 18,034 against 5,106 without them, so CI measures without them | none | a run of the CI sample with setup and hold, and the CI run of commit 8afbf13 |
| extracted sessions of dfbbn_1 with the warm start | 22,899 simulations and 3196 s of one core, and the cell lies 16.8 % from the kit, so it runs at review | 10 % | `reports/search_comparison_tt_025C_1v80.md`, `signoff/pending` |
| signoff's constraint median of the extracted libraries of dfrtp_1, dfstp_2 and dfrtp_4, and with dlrtp_1 too | 7.4 % and 9.2 %, where dfrtp_1, dfstp_2 and dlrtp_1 lie 10.8 % | 10 % | trial runs of `signoff run --only reference,goals` on the after run's extracted libraries |
| setup and hold tables of dfrtp_1, dfstp_2 and dlrtp_1 refined | every table within five rounds | five rounds | the setup and hold run in `reports/setup_hold/` |
| those setup and hold tables at the unseen points | every table passes | 5 % or 2 ps at each point | the setup and hold run in `reports/setup_hold/` |
| signoff's arcs check of those setup and hold tables | each passes at its grid point | signoff's own | the setup and hold run in `reports/setup_hold/` |
| median error of the 54 setup entries of the three cells | 19.1 % extracted, 24.3 % plain | none | the setup and hold run in `reports/setup_hold/` |
| median error of the 54 hold entries of the three cells | 16.4 % extracted, 23.3 % plain | none | the setup and hold run in `reports/setup_hold/` |
| signoff's constraint median, extracted library of dfrtp_1, dfstp_2 and the counter's cells with setup and hold | 17.0 %, so the extracted library leaves setup and hold out | 10 % | the setup and hold run in `reports/setup_hold/` |
| signoff's constraint median, plain library of the same cells with setup and hold | 22.4 % | 25 % | the setup and hold run in `reports/setup_hold/` |
| pass-fail boundary below the written hold | 101.0 to 118.0 ps at four points of the two hold fall tables, by the earlier hold criterion | none | the setup and hold run in `reports/setup_hold/` |
| dlrtp_1's delay and slew tables at the unseen points and in signoff's arcs check | every table passes both | 5 % or 2 ps at each unseen point, signoff's own in its check | the setup and hold run in `reports/setup_hold/` |
| dlrtp_1's shipped clear arc | its rise tables a wrong arc | none | the setup and hold run in `reports/setup_hold/` |
| review libraries against those of the run before | equal, constraints only | none | `signoff run signoff/review.toml`, rebuilt item, in `make all` at commit bcd6bf8 |
| tables of the six refined | every table within five rounds | five rounds | `make all` at commit bcd6bf8 |
| tables of the six at the unseen points | every table passes but dfbbn_1's SET_B removal_falling on either netlist, which is left out | 5 % or 2 ps at each point | `make all` at commit bcd6bf8, `reports/review/` |
| signoff's constraint median, extracted library of the six | 11.7 % | 10 % | `signoff run signoff/review.toml` in `make all` at commit bcd6bf8 |
| signoff's constraint median, extracted dfbbn_1 alone | 16.8 %, so dfbbn_1 is left out of the extracted library | 10 % | `signoff run signoff/review.toml` in `make all` at commit bcd6bf8 |
| signoff's constraint median, extracted library of the other five | 9.5 %, SIGNOFF OPEN on the dfbbn_1 row alone | 10 % | `signoff run signoff/review.toml` in `make all` at commit bcd6bf8 |
| median error of the six cells' 216 constraint entries on the shipped grid | 7.3 % extracted, 9.7 % plain | none | `make all` at commit bcd6bf8 |
| signoff's constraint median, plain library of the six | 13.0 %, so it is not signed off | 10 %, the extracted bound that signoff's reference check holds | a trial signoff run of the six plain cells, on `signoff/pending` |
| median error of the bare subcircuits | 40.9 % | none | `make study-bare` |
| training cells of the pre-layout estimate | 57 | none | `make estimate`, `reports/estimate_tt_025C_1v80.md` |
