# Unseen-point check, tt_025C_1v80, extracted netlist

Four points off the grid of each table, drawn with a fixed seed, measured directly by the same search and compared with the bilinear interpolation of the written table (make check-unseen). The bound is 5 % of the direct result or 2 ps, whichever is larger. A delay or slew table is checked along its input slew and its output load.

| table | status | worst miss (ps) | bound there (ps) | at |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 RESET_B recovery_rising rise_constraint | written | +1.58 | 2.00 | slews 464.2 ps, 1279.7 ps |
| sky130_fd_sc_hd__dfrtp_1 RESET_B removal_rising rise_constraint | written | -21.16 | 37.31 | slews 1053.9 ps, 986.1 ps |
| sky130_fd_sc_hd__dfrtp_1 Q rising_edge cell_fall | written | -5.17 | 28.91 | slew 507.8 ps, load 21.31 fF |
| sky130_fd_sc_hd__dfrtp_1 Q rising_edge cell_rise | written | -5.65 | 29.17 | slew 812.4 ps, load 14.15 fF |
| sky130_fd_sc_hd__dfrtp_1 Q rising_edge fall_transition | written | +0.60 | 13.40 | slew 213.5 ps, load 59.80 fF |
| sky130_fd_sc_hd__dfrtp_1 Q rising_edge rise_transition | written | +0.03 | 42.19 | slew 995.5 ps, load 78.88 fF |
| sky130_fd_sc_hd__dfrtp_1 Q clear cell_fall | written | -4.80 | 33.21 | slew 714.4 ps, load 44.43 fF |
| sky130_fd_sc_hd__dfrtp_1 Q clear fall_transition | written | +1.49 | 2.00 | slew 373.4 ps, load 1.48 fF |
| sky130_fd_sc_hd__dfrtp_1 CLK min_pulse_width rise_constraint | written | +2.02 | 8.37 | slews 79.7 ps |
| sky130_fd_sc_hd__dfrtp_1 CLK min_pulse_width fall_constraint | written | +3.18 | 12.20 | slews 53.3 ps |
| sky130_fd_sc_hd__dfrtp_1 RESET_B min_pulse_width rise_constraint | unconstrained |  |  |  |
| sky130_fd_sc_hd__dfrtp_1 RESET_B min_pulse_width fall_constraint | written | +0.00 | 112.37 | slews 1348.4 ps |
| sky130_fd_sc_hd__dfstp_2 SET_B recovery_rising rise_constraint | written | +10.68 | 14.22 | slews 1008.3 ps, 403.8 ps |
| sky130_fd_sc_hd__dfstp_2 SET_B removal_rising rise_constraint | written | -10.66 | 15.79 | slews 1080.2 ps, 241.8 ps |
| sky130_fd_sc_hd__dfstp_2 Q rising_edge cell_fall | written | -4.49 | 23.49 | slew 418.2 ps, load 0.74 fF |
| sky130_fd_sc_hd__dfstp_2 Q rising_edge cell_rise | written | -7.01 | 37.00 | slew 1096.0 ps, load 14.51 fF |
| sky130_fd_sc_hd__dfstp_2 Q rising_edge fall_transition | written | +0.31 | 24.63 | slew 431.9 ps, load 229.70 fF |
| sky130_fd_sc_hd__dfstp_2 Q rising_edge rise_transition | written | +0.09 | 44.81 | slew 430.4 ps, load 168.55 fF |
| sky130_fd_sc_hd__dfstp_2 Q preset cell_rise | written | -10.46 | 65.92 | slew 1271.0 ps, load 128.43 fF |
| sky130_fd_sc_hd__dfstp_2 Q preset rise_transition | written | +0.40 | 6.06 | slew 670.9 ps, load 20.61 fF |
| sky130_fd_sc_hd__dfstp_2 CLK min_pulse_width rise_constraint | written | -0.00 | 91.61 | slews 1099.4 ps |
| sky130_fd_sc_hd__dfstp_2 CLK min_pulse_width fall_constraint | written | +0.00 | 96.12 | slews 1153.4 ps |
| sky130_fd_sc_hd__dfstp_2 SET_B min_pulse_width rise_constraint | unconstrained |  |  |  |
| sky130_fd_sc_hd__dfstp_2 SET_B min_pulse_width fall_constraint | written | +1.59 | 18.19 | slews 135.5 ps |
| sky130_fd_sc_hd__dfrtp_4 RESET_B recovery_rising rise_constraint | written | +1.61 | 2.00 | slews 874.6 ps, 1285.3 ps |
| sky130_fd_sc_hd__dfrtp_4 RESET_B removal_rising rise_constraint | written | -23.48 | 31.38 | slews 335.1 ps, 868.5 ps |
| sky130_fd_sc_hd__dfrtp_4 Q rising_edge cell_fall | written | -10.86 | 52.99 | slew 887.9 ps, load 380.82 fF |
| sky130_fd_sc_hd__dfrtp_4 Q rising_edge cell_rise | written | -6.24 | 55.28 | slew 845.6 ps, load 281.95 fF |
| sky130_fd_sc_hd__dfrtp_4 Q rising_edge fall_transition | written | +3.52 | 18.71 | slew 46.1 ps, load 313.25 fF |
| sky130_fd_sc_hd__dfrtp_4 Q rising_edge rise_transition | written | +0.66 | 57.52 | slew 737.0 ps, load 431.04 fF |
| sky130_fd_sc_hd__dfrtp_4 Q clear cell_fall | written | -10.83 | 61.78 | slew 1227.1 ps, load 376.54 fF |
| sky130_fd_sc_hd__dfrtp_4 Q clear fall_transition | written | +7.32 | 14.76 | slew 1483.2 ps, load 252.87 fF |
| sky130_fd_sc_hd__dfrtp_4 CLK min_pulse_width rise_constraint | written | +0.00 | 75.01 | slews 900.1 ps |
| sky130_fd_sc_hd__dfrtp_4 CLK min_pulse_width fall_constraint | written | +0.00 | 28.60 | slews 343.2 ps |
| sky130_fd_sc_hd__dfrtp_4 RESET_B min_pulse_width rise_constraint | unconstrained |  |  |  |
| sky130_fd_sc_hd__dfrtp_4 RESET_B min_pulse_width fall_constraint | written | +0.00 | 76.76 | slews 921.1 ps |
| sky130_fd_sc_hd__dlrtp_1 RESET_B recovery_falling rise_constraint | written | +9.68 | 16.70 | slews 1136.5 ps, 161.1 ps |
| sky130_fd_sc_hd__dlrtp_1 RESET_B removal_falling rise_constraint | written | -12.00 | 14.75 | slews 911.0 ps, 1200.2 ps |
| sky130_fd_sc_hd__dlrtp_1 Q combinational cell_fall against D | written | -6.48 | 34.66 | slew 1140.8 ps, load 43.73 fF |
| sky130_fd_sc_hd__dlrtp_1 Q combinational cell_rise against D | written | -3.04 | 29.07 | slew 1323.8 ps, load 19.07 fF |
| sky130_fd_sc_hd__dlrtp_1 Q combinational fall_transition against D | written | +0.27 | 21.21 | slew 1145.3 ps, load 98.63 fF |
| sky130_fd_sc_hd__dlrtp_1 Q combinational rise_transition against D | written | +0.07 | 42.77 | slew 378.7 ps, load 80.05 fF |
| sky130_fd_sc_hd__dlrtp_1 Q rising_edge cell_fall | written | -6.53 | 30.48 | slew 1030.4 ps, load 56.30 fF |
| sky130_fd_sc_hd__dlrtp_1 Q rising_edge cell_rise | written | -5.90 | 27.66 | slew 1129.1 ps, load 10.56 fF |
| sky130_fd_sc_hd__dlrtp_1 Q rising_edge fall_transition | written | +0.71 | 9.74 | slew 1452.5 ps, load 44.05 fF |
| sky130_fd_sc_hd__dlrtp_1 Q rising_edge rise_transition | written | +0.18 | 18.71 | slew 1152.0 ps, load 34.11 fF |
| sky130_fd_sc_hd__dlrtp_1 Q clear cell_fall | written | -11.04 | 27.74 | slew 1244.1 ps, load 13.83 fF |
| sky130_fd_sc_hd__dlrtp_1 Q clear fall_transition | written | +0.81 | 12.65 | slew 1143.1 ps, load 56.55 fF |
| sky130_fd_sc_hd__dlrtp_1 GATE min_pulse_width rise_constraint | written | +0.33 | 9.75 | slews 15.6 ps |
| sky130_fd_sc_hd__dlrtp_1 GATE min_pulse_width fall_constraint | unconstrained |  |  |  |
| sky130_fd_sc_hd__dlrtp_1 RESET_B min_pulse_width rise_constraint | unconstrained |  |  |  |
| sky130_fd_sc_hd__dlrtp_1 RESET_B min_pulse_width fall_constraint | written | -0.00 | 94.92 | slews 1139.1 ps |
| sky130_fd_sc_hd__sdfrtp_1 RESET_B recovery_rising rise_constraint | written | +0.58 | 2.79 | slews 1371.1 ps, 1224.6 ps |
| sky130_fd_sc_hd__sdfrtp_1 RESET_B removal_rising rise_constraint | written | -11.23 | 28.83 | slews 21.1 ps, 1062.1 ps |
| sky130_fd_sc_hd__sdfrtp_1 Q rising_edge cell_fall | written | -6.94 | 42.20 | slew 1098.4 ps, load 105.90 fF |
| sky130_fd_sc_hd__sdfrtp_1 Q rising_edge cell_rise | written | -4.22 | 38.51 | slew 1322.8 ps, load 42.16 fF |
| sky130_fd_sc_hd__sdfrtp_1 Q rising_edge fall_transition | written | +1.05 | 8.51 | slew 617.9 ps, load 35.36 fF |
| sky130_fd_sc_hd__sdfrtp_1 Q rising_edge rise_transition | written | +0.12 | 33.12 | slew 350.1 ps, load 61.58 fF |
| sky130_fd_sc_hd__sdfrtp_1 Q clear cell_fall | written | -11.38 | 33.70 | slew 927.1 ps, load 25.22 fF |
| sky130_fd_sc_hd__sdfrtp_1 Q clear fall_transition | written | +4.61 | 30.19 | slew 1264.6 ps, load 140.71 fF |
| sky130_fd_sc_hd__sdfrtp_1 CLK min_pulse_width rise_constraint | written | +0.00 | 25.46 | slews 305.6 ps |
| sky130_fd_sc_hd__sdfrtp_1 CLK min_pulse_width fall_constraint | written | +1.41 | 13.71 | slews 17.6 ps |
| sky130_fd_sc_hd__sdfrtp_1 RESET_B min_pulse_width rise_constraint | unconstrained |  |  |  |
| sky130_fd_sc_hd__sdfrtp_1 RESET_B min_pulse_width fall_constraint | written | -0.00 | 122.02 | slews 1464.2 ps |
| sky130_fd_sc_hd__buf_1 X combinational cell_fall against A | written | -4.99 | 24.20 | slew 1363.6 ps, load 12.29 fF |
| sky130_fd_sc_hd__buf_1 X combinational cell_rise against A | written | -5.08 | 9.94 | slew 979.6 ps, load 6.15 fF |
| sky130_fd_sc_hd__buf_1 X combinational fall_transition against A | written | +0.30 | 7.18 | slew 322.9 ps, load 24.22 fF |
| sky130_fd_sc_hd__buf_1 X combinational rise_transition against A | written | -0.13 | 28.36 | slew 911.4 ps, load 41.60 fF |
| sky130_fd_sc_hd__inv_1 Y combinational cell_fall against A | written | -9.17 | 14.86 | slew 406.8 ps, load 41.91 fF |
| sky130_fd_sc_hd__inv_1 Y combinational cell_rise against A | written | -5.35 | 14.98 | slew 652.1 ps, load 6.09 fF |
| sky130_fd_sc_hd__inv_1 Y combinational fall_transition against A | written | +19.15 | 28.29 | slew 805.8 ps, load 121.41 fF |
| sky130_fd_sc_hd__inv_1 Y combinational rise_transition against A | written | -3.41 | 9.12 | slew 629.6 ps, load 6.50 fF |
| sky130_fd_sc_hd__nand2_1 Y combinational cell_fall against A | written | -6.23 | 11.46 | slew 466.5 ps, load 14.10 fF |
| sky130_fd_sc_hd__nand2_1 Y combinational cell_rise against A | written | -21.20 | 36.22 | slew 942.7 ps, load 35.95 fF |
| sky130_fd_sc_hd__nand2_1 Y combinational fall_transition against A | written | +19.19 | 32.01 | slew 829.5 ps, load 81.56 fF |
| sky130_fd_sc_hd__nand2_1 Y combinational rise_transition against A | written | +18.73 | 39.73 | slew 962.9 ps, load 72.06 fF |
| sky130_fd_sc_hd__nand2_1 Y combinational cell_fall against B | written | -6.55 | 38.42 | slew 1077.6 ps, load 79.97 fF |
| sky130_fd_sc_hd__nand2_1 Y combinational cell_rise against B | written | -19.89 | 36.76 | slew 942.7 ps, load 35.95 fF |
| sky130_fd_sc_hd__nand2_1 Y combinational fall_transition against B | written | +13.00 | 31.20 | slew 829.5 ps, load 81.56 fF |
| sky130_fd_sc_hd__nand2_1 Y combinational rise_transition against B | written | +18.49 | 40.10 | slew 962.9 ps, load 72.06 fF |

Named points lie between the grid lines of a table, as the named points file lists them. Each is measured with the drawn points of its table and judged by the same bound.

| table | at | written (ps) | direct (ps) | miss (ps) | bound there (ps) | verdict |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 Y combinational cell_fall against A | slew 1358.0 ps, load 5.55 fF | 115.28 | 117.75 | -2.48 | 5.89 | pass |
| sky130_fd_sc_hd__nand2_1 Y combinational cell_fall against A | slew 466.5 ps, load 14.10 fF | 222.97 | 229.20 | -6.23 | 11.46 | pass |
