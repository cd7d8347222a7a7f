# Budget of one characterisation session

These figures come from one session of sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80 on the plain netlist, run with an empty cache by `make budget`. The same session was run again with each push-out margin reduced to its verdict, so that its bracket closes by halving, to count what false position saves.

| figure | value |
|---|---|
| simulations in the session | 2188 |
| pass-fail simulations per point, mean and largest | 11.1 and 25 |
| push-out simulations per point, mean and largest | 13.1 and 26 |
| push-out simulations per point, halving on verdicts, mean and largest | 14.7 and 25 |
| session wall time (s) | 491.0 |
| model load (s) | 9.25 |
| peak memory of ngspice (MB) | 80 |

## CI on this machine

Each stage of `make check` was timed alone, in order, on a clean clone of commit f1d1a31 whose processes were held to four cores.

| stage | wall time (s) |
|---|---|
| Python environment | 56.0 |
| tests | 234.0 |
| training extraction and estimate | 19.0 |
| characterisation of the sample | 1262.0 |
| views, reports and unseen-point check | 6.0 |
| SDF and counter checks | 20.0 |
| signoff run signoff/extracted.toml | 594.0 |
| signoff run signoff/plain.toml | 16.0 |
| all stages | 2207.0 |

The stages take 36.8 minutes, within the 45 minutes that the CI sample may take on four cores.
