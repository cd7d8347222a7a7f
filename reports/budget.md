# Budget of one characterisation session

These figures come from one session of sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80 on the plain netlist, run with an empty cache by `make budget`.

| figure | value |
|---|---|
| simulations in the session | 930 |
| pass-fail simulations per point, mean and largest | 8.1 and 25 |
| push-out simulations per point, mean and largest | 17.6 and 26 |
| session wall time (s) | 151.5 |
| model load (s) | 10.25 |
| peak memory of ngspice (MB) | 80 |

## CI on this machine

Each stage of `make check` was timed alone, in order, on a clean clone whose processes were held to two cores.

| stage | wall time (s) |
|---|---|
| Python environment | 42.0 |
| tests | 215.0 |
| training extraction and estimate | 46.0 |
| characterisation of the sample | 1490.0 |
| views, reports and unseen-point check | 2.0 |
| signoff run signoff/extracted.toml | 700.0 |
| signoff run signoff/plain.toml | 13.0 |
| all stages | 2508.0 |
