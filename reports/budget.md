# Budget of one characterisation session

These figures come from one session of sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80 on the plain netlist, run with an empty cache by `make budget`.

| figure | value |
|---|---|
| simulations in the session | 955 |
| pass-fail simulations per point, mean and largest | 8.4 and 24 |
| push-out simulations per point, mean and largest | 18.8 and 26 |
| session wall time (s) | 144.8 |
| model load (s) | 9.22 |
| peak memory of ngspice (MB) | 78 |
