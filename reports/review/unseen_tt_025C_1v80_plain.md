# Unseen-point check, tt_025C_1v80, plain netlist

Four points off the grid of each table, drawn with a fixed seed, measured directly by the same search and compared with the bilinear interpolation of the written table (make check-unseen). The bound is 5 % of the direct result or 2 ps, whichever is larger.

| table | status | worst miss (ps) | bound there (ps) |
|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 RESET_B recovery_rising rise_constraint | written | +1.22 | 2.00 |
| sky130_fd_sc_hd__dfrtp_1 RESET_B removal_rising rise_constraint | written | -21.58 | 38.35 |
| sky130_fd_sc_hd__dfrtp_1 CLK min_pulse_width rise_constraint | written | +1.92 | 8.83 |
| sky130_fd_sc_hd__dfrtp_1 CLK min_pulse_width fall_constraint | written | +3.64 | 12.71 |
| sky130_fd_sc_hd__dfrtp_1 RESET_B min_pulse_width rise_constraint | unconstrained |  |  |
| sky130_fd_sc_hd__dfrtp_1 RESET_B min_pulse_width fall_constraint | written | +0.00 | 112.37 |
| sky130_fd_sc_hd__dfstp_2 SET_B recovery_rising rise_constraint | written | +1.62 | 8.74 |
| sky130_fd_sc_hd__dfstp_2 SET_B removal_rising rise_constraint | written | -10.86 | 14.60 |
| sky130_fd_sc_hd__dfstp_2 CLK min_pulse_width rise_constraint | written | -0.00 | 91.61 |
| sky130_fd_sc_hd__dfstp_2 CLK min_pulse_width fall_constraint | written | +0.00 | 96.12 |
| sky130_fd_sc_hd__dfstp_2 SET_B min_pulse_width rise_constraint | unconstrained |  |  |
| sky130_fd_sc_hd__dfstp_2 SET_B min_pulse_width fall_constraint | written | +3.18 | 19.73 |
| sky130_fd_sc_hd__sdfrtp_1 RESET_B recovery_rising rise_constraint | written | +0.85 | 3.26 |
| sky130_fd_sc_hd__sdfrtp_1 RESET_B removal_rising rise_constraint | written | -11.97 | 30.04 |
| sky130_fd_sc_hd__sdfrtp_1 CLK min_pulse_width rise_constraint | written | -0.00 | 115.22 |
| sky130_fd_sc_hd__sdfrtp_1 CLK min_pulse_width fall_constraint | written | +1.23 | 12.52 |
| sky130_fd_sc_hd__sdfrtp_1 RESET_B min_pulse_width rise_constraint | unconstrained |  |  |
| sky130_fd_sc_hd__sdfrtp_1 RESET_B min_pulse_width fall_constraint | written | -0.00 | 122.02 |
| sky130_fd_sc_hd__dfbbn_1 RESET_B recovery_falling rise_constraint | written | -0.39 | 3.43 |
| sky130_fd_sc_hd__dfbbn_1 RESET_B removal_falling rise_constraint | written | +0.88 | 2.00 |
| sky130_fd_sc_hd__dfbbn_1 RESET_B non_seq_setup_rising rise_constraint | written | +12.13 | 15.08 |
| sky130_fd_sc_hd__dfbbn_1 RESET_B non_seq_hold_rising rise_constraint | written | -3.70 | 7.17 |
| sky130_fd_sc_hd__dfbbn_1 SET_B recovery_falling rise_constraint | written | +2.83 | 15.08 |
| sky130_fd_sc_hd__dfbbn_1 SET_B removal_falling rise_constraint | left out | +2.17 | 2.00 |
| sky130_fd_sc_hd__dfbbn_1 SET_B non_seq_setup_rising rise_constraint | written | -3.92 | 9.39 |
| sky130_fd_sc_hd__dfbbn_1 SET_B non_seq_hold_rising rise_constraint | written | -5.69 | 11.31 |
| sky130_fd_sc_hd__dfbbn_1 CLK_N min_pulse_width rise_constraint | written | +1.86 | 10.78 |
| sky130_fd_sc_hd__dfbbn_1 CLK_N min_pulse_width fall_constraint | written | +0.00 | 124.06 |
| sky130_fd_sc_hd__dfbbn_1 RESET_B min_pulse_width rise_constraint | unconstrained |  |  |
| sky130_fd_sc_hd__dfbbn_1 RESET_B min_pulse_width fall_constraint | written | -0.00 | 62.10 |
| sky130_fd_sc_hd__dfbbn_1 SET_B min_pulse_width rise_constraint | unconstrained |  |  |
| sky130_fd_sc_hd__dfbbn_1 SET_B min_pulse_width fall_constraint | written | +9.07 | 16.08 |
| sky130_fd_sc_hd__dfrtp_4 RESET_B recovery_rising rise_constraint | written | +1.33 | 2.00 |
| sky130_fd_sc_hd__dfrtp_4 RESET_B removal_rising rise_constraint | written | -24.29 | 32.51 |
| sky130_fd_sc_hd__dfrtp_4 CLK min_pulse_width rise_constraint | written | +0.00 | 75.01 |
| sky130_fd_sc_hd__dfrtp_4 CLK min_pulse_width fall_constraint | written | +0.00 | 28.60 |
| sky130_fd_sc_hd__dfrtp_4 RESET_B min_pulse_width rise_constraint | unconstrained |  |  |
| sky130_fd_sc_hd__dfrtp_4 RESET_B min_pulse_width fall_constraint | written | +0.00 | 76.76 |
| sky130_fd_sc_hd__dlrtp_1 RESET_B recovery_falling rise_constraint | written | +10.46 | 17.19 |
| sky130_fd_sc_hd__dlrtp_1 RESET_B removal_falling rise_constraint | written | -12.18 | 14.52 |
| sky130_fd_sc_hd__dlrtp_1 GATE min_pulse_width rise_constraint | written | +0.44 | 10.82 |
| sky130_fd_sc_hd__dlrtp_1 GATE min_pulse_width fall_constraint | unconstrained |  |  |
| sky130_fd_sc_hd__dlrtp_1 RESET_B min_pulse_width rise_constraint | unconstrained |  |  |
| sky130_fd_sc_hd__dlrtp_1 RESET_B min_pulse_width fall_constraint | written | -0.00 | 94.92 |
