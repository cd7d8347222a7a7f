# Budget of one characterisation session

These figures come from one session of sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80 on the plain netlist, run with an empty cache by `make budget`. The same session was run again with each push-out margin reduced to its verdict, so that its bracket closes by halving, to count what false position saves.

| figure | value |
|---|---|
| simulations in the session | 930 |
| pass-fail simulations per point, mean and largest | 8.1 and 25 |
| push-out simulations per point, mean and largest | 17.6 and 26 |
| push-out simulations per point, halving on verdicts, mean and largest | 18.8 and 25 |
| session wall time (s) | 141.5 |
| model load (s) | 8.44 |
| peak memory of ngspice (MB) | 80 |

## CI on this machine

Each stage of `make check` was timed alone, in order, on a clean clone of commit c8fabf6 whose processes were held to two cores.

| stage | wall time (s) |
|---|---|
| Python environment | 27.0 |
| tests | 210.0 |
| training extraction and estimate | 41.0 |
| characterisation of the sample | 1294.0 |
| views, reports and unseen-point check | 1.0 |
| signoff run signoff/extracted.toml | 653.0 |
| signoff run signoff/plain.toml | 12.0 |
| all stages | 2238.0 |

The stages take 37.3 minutes, within the 45 minutes that the CI sample may take on two cores.
