# Budget of one characterisation session

These figures come from one session of sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80 on the plain netlist, run with an empty cache by `make budget`.

| figure | value |
|---|---|
| simulations in the session | 958 |
| pass-fail simulations per point, mean and largest | 8.4 and 24 |
| push-out simulations per point, mean and largest | 18.9 and 26 |
| session wall time (s) | 120.9 |
| model load (s) | 6.16 |
| peak memory of ngspice (MB) | 79 |

## CI on this machine

Each stage of `make check` was timed alone, in order, on a clean clone whose processes were held to two cores.

| stage | wall time (s) |
|---|---|
| Python environment | 32.4 |
| tests (make test) | 120.5 |
| characterisation of the sample (make -j2 characterise) | 1000.2 |
| views, reports and unseen-point check | 0.8 |
| signoff run signoff/extracted.toml, with its four faults | 566.9 |
| all stages | 1720.8 |
