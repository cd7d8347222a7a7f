# Unseen-point check, tt_025C_1v80, extracted netlist

Four points off the grid of each table, drawn with a fixed seed, measured directly by the same search and compared with the bilinear interpolation of the written table (make check-unseen). The bound is 5 % of the direct result or 2 ps, whichever is larger.

| table | status | worst miss (ps) | bound there (ps) |
|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 RESET_B recovery_rising rise_constraint | written | +1.37 | 2.00 |
| sky130_fd_sc_hd__dfrtp_1 RESET_B removal_rising rise_constraint | written | -21.40 | 37.32 |
| sky130_fd_sc_hd__dfrtp_1 CLK min_pulse_width rise_constraint | written | +1.62 | 8.39 |
| sky130_fd_sc_hd__dfrtp_1 CLK min_pulse_width fall_constraint | written | +3.19 | 12.20 |
| sky130_fd_sc_hd__dfrtp_1 RESET_B min_pulse_width rise_constraint | unconstrained |  |  |
| sky130_fd_sc_hd__dfrtp_1 RESET_B min_pulse_width fall_constraint | written | +0.00 | 112.37 |
| sky130_fd_sc_hd__dfstp_2 SET_B recovery_rising rise_constraint | written | +10.75 | 14.22 |
| sky130_fd_sc_hd__dfstp_2 SET_B removal_rising rise_constraint | written | -10.84 | 15.79 |
| sky130_fd_sc_hd__dfstp_2 CLK min_pulse_width rise_constraint | written | -0.00 | 91.61 |
| sky130_fd_sc_hd__dfstp_2 CLK min_pulse_width fall_constraint | written | +0.00 | 96.12 |
| sky130_fd_sc_hd__dfstp_2 SET_B min_pulse_width rise_constraint | unconstrained |  |  |
| sky130_fd_sc_hd__dfstp_2 SET_B min_pulse_width fall_constraint | written | +1.57 | 18.19 |
