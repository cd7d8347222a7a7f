# Budget of one characterisation session

These figures come from one session of sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80 on the plain netlist, run with an empty cache by `make budget`.

| figure | value |
|---|---|
| simulations in the session | 930 |
| pass-fail simulations per point, mean and largest | 8.1 and 25 |
| push-out simulations per point, mean and largest | 17.6 and 26 |
| session wall time (s) | 183.5 |
| model load (s) | 9.35 |
| peak memory of ngspice (MB) | 80 |

## CI on this machine

Each stage of `make check` was timed alone, in order, on a clean clone of commit 567ec56 whose processes were held to two cores.

| stage | wall time (s) |
|---|---|
| Python environment | 32.0 |
| tests | 108.0 |
| training extraction and estimate | 40.0 |
| characterisation of the sample | 1704.0 |
| views, reports and unseen-point check | 1.0 |
| signoff run signoff/extracted.toml | 738.0 |
| signoff run signoff/plain.toml | 14.0 |
| all stages | 2637.0 |

The stages take 44.0 minutes, within the 45 minutes that the CI sample may take on two cores.
