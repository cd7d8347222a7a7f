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
| sky130_fd_sc_hd__sdfrtp_1 RESET_B recovery_rising rise_constraint | written | +0.58 | 2.80 |
| sky130_fd_sc_hd__sdfrtp_1 RESET_B removal_rising rise_constraint | written | -11.47 | 28.83 |
| sky130_fd_sc_hd__sdfrtp_1 CLK min_pulse_width rise_constraint | written | +0.00 | 25.46 |
| sky130_fd_sc_hd__sdfrtp_1 CLK min_pulse_width fall_constraint | written | +1.68 | 13.69 |
| sky130_fd_sc_hd__sdfrtp_1 RESET_B min_pulse_width rise_constraint | unconstrained |  |  |
| sky130_fd_sc_hd__sdfrtp_1 RESET_B min_pulse_width fall_constraint | written | -0.00 | 122.02 |
| sky130_fd_sc_hd__dfbbn_1 RESET_B recovery_falling rise_constraint | written | -0.45 | 3.68 |
| sky130_fd_sc_hd__dfbbn_1 RESET_B removal_falling rise_constraint | written | +1.73 | 2.00 |
| sky130_fd_sc_hd__dfbbn_1 RESET_B non_seq_setup_rising rise_constraint | written | +10.46 | 13.04 |
| sky130_fd_sc_hd__dfbbn_1 RESET_B non_seq_hold_rising rise_constraint | written | -3.55 | 6.69 |
| sky130_fd_sc_hd__dfbbn_1 SET_B recovery_falling rise_constraint | written | +2.93 | 16.90 |
| sky130_fd_sc_hd__dfbbn_1 SET_B removal_falling rise_constraint | left out | +2.54 | 2.00 |
| sky130_fd_sc_hd__dfbbn_1 SET_B non_seq_setup_rising rise_constraint | written | -7.60 | 17.65 |
| sky130_fd_sc_hd__dfbbn_1 SET_B non_seq_hold_rising rise_constraint | written | -5.21 | 9.79 |
| sky130_fd_sc_hd__dfbbn_1 CLK_N min_pulse_width rise_constraint | written | +2.52 | 10.50 |
| sky130_fd_sc_hd__dfbbn_1 CLK_N min_pulse_width fall_constraint | written | +0.00 | 124.06 |
| sky130_fd_sc_hd__dfbbn_1 RESET_B min_pulse_width rise_constraint | unconstrained |  |  |
| sky130_fd_sc_hd__dfbbn_1 RESET_B min_pulse_width fall_constraint | written | -0.00 | 62.10 |
| sky130_fd_sc_hd__dfbbn_1 SET_B min_pulse_width rise_constraint | unconstrained |  |  |
| sky130_fd_sc_hd__dfbbn_1 SET_B min_pulse_width fall_constraint | written | +9.48 | 15.22 |
| sky130_fd_sc_hd__dfrtp_4 RESET_B recovery_rising rise_constraint | written | +1.61 | 2.00 |
| sky130_fd_sc_hd__dfrtp_4 RESET_B removal_rising rise_constraint | written | -23.54 | 31.38 |
| sky130_fd_sc_hd__dfrtp_4 CLK min_pulse_width rise_constraint | written | +0.00 | 75.01 |
| sky130_fd_sc_hd__dfrtp_4 CLK min_pulse_width fall_constraint | written | +0.00 | 28.60 |
| sky130_fd_sc_hd__dfrtp_4 RESET_B min_pulse_width rise_constraint | unconstrained |  |  |
| sky130_fd_sc_hd__dfrtp_4 RESET_B min_pulse_width fall_constraint | written | +0.00 | 76.76 |
| sky130_fd_sc_hd__dlrtp_1 RESET_B recovery_falling rise_constraint | written | +9.78 | 16.70 |
| sky130_fd_sc_hd__dlrtp_1 RESET_B removal_falling rise_constraint | written | -12.02 | 14.74 |
| sky130_fd_sc_hd__dlrtp_1 GATE min_pulse_width rise_constraint | written | +0.51 | 9.75 |
| sky130_fd_sc_hd__dlrtp_1 GATE min_pulse_width fall_constraint | unconstrained |  |  |
| sky130_fd_sc_hd__dlrtp_1 RESET_B min_pulse_width rise_constraint | unconstrained |  |  |
| sky130_fd_sc_hd__dlrtp_1 RESET_B min_pulse_width fall_constraint | written | -0.00 | 94.92 |
