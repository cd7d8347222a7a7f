# ebpulse

ebpulse measures the recovery, removal and pulse-width constraints of sky130_fd_sc_hd sequential cells with ngspice, compares them with the entries that the kit ships, and writes its own Liberty views of the measured cells. Every number in a written view comes from the project's own ngspice runs. doc/method.rst describes the method as built, and doc/design_review.rst the faults that the plan's review found and what covers each.

## Setting up and running

Two commands set everything up on a fresh machine of the project's kind, with the kit at `$PDK_ROOT`.

| command | what it does |
|---|---|
| `make qa` | makes the Python environment in `.venv`, extracts and characterises the sample cells, writes the Liberty views and the comparison with the kit |
| `make check` | runs the tests, the same characterisation and `signoff run signoff/extracted.toml`, and fails when any of them fails or when `signoff/pending` holds an accuracy check |

`.ci/run` installs the Debian packages that the build uses, runs `make check` on every core and prints `signoff/pending`. `make samples` copies the merged library and the kit comparisons into `liberty/` and `reports/`, and `make budget` times one dfrtp_1 session with an empty cache into `reports/budget.md`.

The sample is dfrtp_1, dfrtp_4 and dfstp_2 on the extracted netlist and dfrtp_1 and dfstp_2 on the plain netlist, at tt_025C_1v80.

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
| ngspice session of a cell | `build/runs/CORNER/NETLIST/CELL/` |
| measured results | `build/results/CORNER/NETLIST/CELL.json` |
| Liberty of one cell, and merged | `build/lib/CORNER/extracted/CELL.lib`, `build/lib/CORNER/extracted/ebpulse__CORNER.lib` |
| comparison with the kit | `build/reports/CORNER/NETLIST/kit.md` and `kit.csv` |
| committed sample and reports | `liberty/extracted/`, `reports/` |

## Status

On the extracted netlists the written recovery, removal and pulse-width tables lie 7.4 % from the kit's at the median that signoff computes, against a locked bound of 10 % (`signoff run signoff/extracted.toml`, figure kit_median_error_tt_025C_1v80_constraints_pct). ebpulse's own comparison, which also counts the table that is left out, gives 4.0 % over 81 entries on the shipped grid (`make reports`, `reports/kit_tt_025C_1v80_extracted.md`). Every written table passes the check at unseen points (`reports/unseen_tt_025C_1v80_extracted.md`). On the plain netlists the same tables lie 40.9 % away, against a locked bound of 25 %, so the plain library is left out and stands on `signoff/pending` with that error, as does the recovery table of dfrtp_4, whose interpolation misses one unseen point by 2.01 ps against a bound of 2.00 ps.
