# Budget of one characterisation session

These figures come from one session of sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80 on the plain netlist, run with an empty cache by `make budget`. The same session was run again with each push-out margin reduced to its verdict, so that its bracket closes by halving, to count what false position saves.

| figure | value |
|---|---|
| simulations in the session | 2188 |
| pass-fail simulations per point, mean and largest | 11.1 and 25 |
| push-out simulations per point, mean and largest | 13.1 and 26 |
| push-out simulations per point, halving on verdicts, mean and largest | 14.7 and 25 |
| session wall time (s) | 327.5 |
| model load (s) | 7.17 |
| peak memory of ngspice (MB) | 81 |

## CI on this machine

Each stage of `make check` was timed alone, in order, on a clean clone of commit cff13ec whose processes were held to four cores.

| stage | wall time (s) |
|---|---|
| Python environment | 37.0 |
| tests | 135.0 |
| training extraction and estimate | 12.0 |
| characterisation of the sample | 910.0 |
| views, reports and unseen-point check | 3.0 |
| SDF, counter and timed-path checks | 107.0 |
| signoff run signoff/extracted.toml | 384.0 |
| signoff run signoff/plain.toml | 10.0 |
| all stages | 1598.0 |

The stages take 26.6 minutes, within the 45 minutes that the CI sample may take on four cores.
