# Budget of one characterisation session

These figures come from one session of sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80 on the plain netlist, run with an empty cache by `make budget`.

| figure | value |
|---|---|
| simulations in the session | 571 |
| pass-fail simulations per point, mean and largest | 19.3 and 24 |
| push-out simulations per point, mean and largest | 24.6 and 26 |
| session wall time (s) | 81.5 |
| model load (s) | 7.59 |
| peak memory of ngspice (MB) | 79 |
