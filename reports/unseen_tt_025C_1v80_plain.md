# Unseen-point check, tt_025C_1v80, plain netlist

Four points off the grid of each table, drawn with a fixed seed, measured directly by the same search and compared with the bilinear interpolation of the written table (make check-unseen). The bound is 5 % of the direct result or 2 ps, whichever is larger. A delay or slew table is checked along its input slew and its output load.

| table | status | worst miss (ps) | bound there (ps) | at |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 RESET_B recovery_rising rise_constraint | written | +1.18 | 2.00 | slews 464.2 ps, 1279.7 ps |
| sky130_fd_sc_hd__dfrtp_1 RESET_B removal_rising rise_constraint | written | -21.66 | 38.35 | slews 1053.9 ps, 986.1 ps |
| sky130_fd_sc_hd__dfrtp_1 Q rising_edge cell_fall | written | -5.45 | 28.33 | slew 507.8 ps, load 21.31 fF |
| sky130_fd_sc_hd__dfrtp_1 Q rising_edge cell_rise | written | -5.76 | 30.02 | slew 812.4 ps, load 14.15 fF |
| sky130_fd_sc_hd__dfrtp_1 Q rising_edge fall_transition | written | +0.60 | 13.39 | slew 213.5 ps, load 59.80 fF |
| sky130_fd_sc_hd__dfrtp_1 Q rising_edge rise_transition | written | +0.04 | 56.83 | slew 130.1 ps, load 107.03 fF |
| sky130_fd_sc_hd__dfrtp_1 Q clear cell_fall | written | -5.12 | 33.53 | slew 714.4 ps, load 44.43 fF |
| sky130_fd_sc_hd__dfrtp_1 Q clear fall_transition | written | +1.33 | 2.00 | slew 373.4 ps, load 1.48 fF |
| sky130_fd_sc_hd__dfrtp_1 CLK min_pulse_width rise_constraint | written | +1.77 | 8.83 | slews 79.7 ps |
| sky130_fd_sc_hd__dfrtp_1 CLK min_pulse_width fall_constraint | written | +3.56 | 12.71 | slews 119.4 ps |
| sky130_fd_sc_hd__dfrtp_1 RESET_B min_pulse_width rise_constraint | unconstrained |  |  |  |
| sky130_fd_sc_hd__dfrtp_1 RESET_B min_pulse_width fall_constraint | written | +0.00 | 112.37 | slews 1348.4 ps |
| sky130_fd_sc_hd__dfstp_2 SET_B recovery_rising rise_constraint | written | +1.50 | 8.74 | slews 416.1 ps, 1127.1 ps |
| sky130_fd_sc_hd__dfstp_2 SET_B removal_rising rise_constraint | written | -11.25 | 14.61 | slews 1080.2 ps, 241.8 ps |
| sky130_fd_sc_hd__dfstp_2 Q rising_edge cell_fall | written | -4.60 | 22.78 | slew 418.2 ps, load 0.74 fF |
| sky130_fd_sc_hd__dfstp_2 Q rising_edge cell_rise | written | -7.15 | 36.16 | slew 1096.0 ps, load 14.51 fF |
| sky130_fd_sc_hd__dfstp_2 Q rising_edge fall_transition | written | +0.07 | 2.21 | slew 488.6 ps, load 13.24 fF |
| sky130_fd_sc_hd__dfstp_2 Q rising_edge rise_transition | written | +0.07 | 44.95 | slew 430.4 ps, load 168.55 fF |
| sky130_fd_sc_hd__dfstp_2 Q preset cell_rise | written | -10.65 | 67.98 | slew 1271.0 ps, load 128.43 fF |
| sky130_fd_sc_hd__dfstp_2 Q preset rise_transition | written | +0.35 | 6.19 | slew 670.9 ps, load 20.61 fF |
| sky130_fd_sc_hd__dfstp_2 CLK min_pulse_width rise_constraint | written | -0.00 | 91.61 | slews 1099.4 ps |
| sky130_fd_sc_hd__dfstp_2 CLK min_pulse_width fall_constraint | written | +0.00 | 96.12 | slews 1153.4 ps |
| sky130_fd_sc_hd__dfstp_2 SET_B min_pulse_width rise_constraint | unconstrained |  |  |  |
| sky130_fd_sc_hd__dfstp_2 SET_B min_pulse_width fall_constraint | written | +3.32 | 19.72 | slews 135.5 ps |
| sky130_fd_sc_hd__buf_1 X combinational cell_fall against A | written | -4.98 | 23.73 | slew 1363.6 ps, load 12.29 fF |
| sky130_fd_sc_hd__buf_1 X combinational cell_rise against A | written | -5.08 | 9.55 | slew 979.6 ps, load 6.15 fF |
| sky130_fd_sc_hd__buf_1 X combinational fall_transition against A | written | +0.32 | 7.09 | slew 322.9 ps, load 24.22 fF |
| sky130_fd_sc_hd__buf_1 X combinational rise_transition against A | written | -0.08 | 28.20 | slew 911.4 ps, load 41.60 fF |
| sky130_fd_sc_hd__inv_1 Y combinational cell_fall against A | written | -9.28 | 14.80 | slew 406.8 ps, load 41.91 fF |
| sky130_fd_sc_hd__inv_1 Y combinational cell_rise against A | written | -5.63 | 14.77 | slew 652.1 ps, load 6.09 fF |
| sky130_fd_sc_hd__inv_1 Y combinational fall_transition against A | written | +19.15 | 28.25 | slew 805.8 ps, load 121.41 fF |
| sky130_fd_sc_hd__inv_1 Y combinational rise_transition against A | written | -3.63 | 9.01 | slew 629.6 ps, load 6.50 fF |
| sky130_fd_sc_hd__nand2_1 Y combinational cell_fall against A | written | -6.12 | 11.49 | slew 466.5 ps, load 14.10 fF |
| sky130_fd_sc_hd__nand2_1 Y combinational cell_rise against A | written | -21.12 | 36.22 | slew 942.7 ps, load 35.95 fF |
| sky130_fd_sc_hd__nand2_1 Y combinational fall_transition against A | written | +19.16 | 32.06 | slew 829.5 ps, load 81.56 fF |
| sky130_fd_sc_hd__nand2_1 Y combinational rise_transition against A | written | +18.72 | 39.80 | slew 962.9 ps, load 72.06 fF |
| sky130_fd_sc_hd__nand2_1 Y combinational cell_fall against B | written | -6.43 | 38.55 | slew 1077.6 ps, load 79.97 fF |
| sky130_fd_sc_hd__nand2_1 Y combinational cell_rise against B | written | -19.49 | 36.92 | slew 942.7 ps, load 35.95 fF |
| sky130_fd_sc_hd__nand2_1 Y combinational fall_transition against B | written | +12.98 | 31.23 | slew 829.5 ps, load 81.56 fF |
| sky130_fd_sc_hd__nand2_1 Y combinational rise_transition against B | written | +18.44 | 40.25 | slew 962.9 ps, load 72.06 fF |

Named points lie between the grid lines of a table, as the named points file lists them. Each is measured with the drawn points of its table and judged by the same bound.

| table | at | written (ps) | direct (ps) | miss (ps) | bound there (ps) | verdict |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 Y combinational cell_fall against A | slew 1358.0 ps, load 5.55 fF | 110.26 | 112.82 | -2.56 | 5.64 | pass |
| sky130_fd_sc_hd__nand2_1 Y combinational cell_fall against A | slew 466.5 ps, load 14.10 fF | 223.60 | 229.71 | -6.12 | 11.49 | pass |
