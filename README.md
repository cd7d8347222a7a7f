# ebpulse

ebpulse measures the recovery, removal, non-sequential and pulse-width constraints of sky130_fd_sc_hd flops and latches with ngspice, compares them with the entries that the kit ships, and writes its own Liberty views of the measured cells, one library on the Magic-extracted netlists and one on the plain netlists with a pre-layout estimate of their capacitance. Every number in a written view comes from the project's own ngspice runs. doc/method.rst describes the method as built, and doc/design_review.rst the faults that the plan's review found and what covers each.

## Setting up and running

Two commands set everything up on a fresh machine of the project's kind, with the kit at `$PDK_ROOT`.

| command | what it does |
|---|---|
| `make qa` | makes the Python environment in `.venv`, extracts the sample cells and the training cells of the estimate, fits the estimate, characterises the sample cells, and writes both Liberty views and their comparison with the kit |
| `make check` | runs the tests, the same characterisation, the unseen-point check, `signoff run signoff/extracted.toml` and `signoff run signoff/plain.toml`, and fails when any of them fails or when `signoff/pending` holds an accuracy check |

`.ci/run` installs the Debian packages that the build uses, runs `make check` on every core and prints `signoff/pending`. It passes on a clean clone with an empty HOME and without the caller's environment, as a batch job runs it:

    env -i HOME=$(mktemp -d) PATH="$PATH" PDK_ROOT="$PDK_ROOT" bash .ci/run

`make samples` copies the merged libraries and the reports into `liberty/` and `reports/`. `make budget` times one dfrtp_1 session with an empty cache and then each stage of `make check` alone on two cores in a clean clone, into `reports/budget.md`. `make study-bare` measures dfrtp_1 and dfstp_2 on the kit's bare subcircuits, a study that is held to no bound.

The sample is dfrtp_1, dfrtp_4, dfstp_2, dfbbn_1, dlrtp_1 and sdfrtp_1 on both netlists at tt_025C_1v80. CI characterises and signs off dfrtp_1 and dfstp_2. `make all` characterises all six, signs off both libraries with `signoff/review.toml` and `signoff/review_plain.toml`, and `make samples-review` copies its libraries and reports into the `review` folders of `liberty/` and `reports/`.

## Tools

| tool | use |
|---|---|
| ngspice 45 | every simulation, one process per cell, corner and netlist |
| Magic | the flat extraction of each cell's layout |
| signoff | sign-off of the written library; the project does not write, wrap or test its checks |
| OpenSTA (`sta`) and Yosys | read the written Liberty in the tests |
| Python 3.11 with liberty-parser, Jinja2, NumPy and pytest | the stages and the tests, installed by `make` into `.venv` |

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
| committed sample and reports | `liberty/extracted/`, `liberty/plain/`, `reports/`, and for the review run `liberty/extracted/review/`, `liberty/plain/review/`, `reports/review/` |

## Status

The CI sample is dfrtp_1 and dfstp_2 on both netlists at tt_025C_1v80. Both libraries are written, refined, checked at unseen points and signed off in CI. signoff puts their recovery, removal and pulse-width tables 8.5 % from the kit's at the median on the extracted netlists and 9.6 % on the plain netlists, against locked bounds of 10 and 25 % (`signoff run signoff/extracted.toml` and `signoff/plain.toml`, figure kit_median_error_tt_025C_1v80_constraints_pct). ebpulse's own comparison on the shipped grid puts their recovery, removal and pulse-width tables 3.9 % from the kit's at the median on the extracted netlists and 7.8 % on the plain netlists, over 54 entries each (`make reports`, `reports/kit_tt_025C_1v80_extracted.md` and `reports/kit_tt_025C_1v80_plain.md`). Every written table passes the check at unseen points (`reports/unseen_tt_025C_1v80_extracted.md` and `reports/unseen_tt_025C_1v80_plain.md`).

The kit's bare subcircuits lie 40.9 % from the kit at the median (`make study-bare`), because they carry neither junction nor wiring capacitance. The plain netlists therefore carry a pre-layout estimate of both, fitted on 57 other sequential cells (`reports/estimate_tt_025C_1v80.md`).

The CI stages take 44.0 minutes held to two cores, against the 45 minutes that the CI sample may take (`make budget`, `reports/budget.md`). dfrtp_4's extracted session alone took 1081 s in `make characterise`, so it does not fit and is characterised and signed off at review by `make all`, where the extracted library of all three cells lies 7.4 % from the kit by signoff's median (`signoff run signoff/review.toml`) and every table passes the check at unseen points. It stands on `signoff/pending` for that reason.
