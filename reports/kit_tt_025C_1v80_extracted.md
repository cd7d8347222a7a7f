# Measured constraints, delays and slews against the kit, tt_025C_1v80, extracted netlist

The error of an entry is the measured value minus the shipped one at the same index point. The median percentage is taken on the magnitude of the shipped value, as the kit median goal takes it. A delay or slew entry lies at an input slew and an output load of the shipped grid.

| cell | pin | arc | table | criterion | status | entries | median error (%) | worst error (ps) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_1 | X | combinational against A | cell_fall | delay | measured | 49 | 9.6 | +67.0 |
| sky130_fd_sc_hd__buf_1 | X | combinational against A | cell_rise | delay | measured | 49 | 11.7 | +188.5 |
| sky130_fd_sc_hd__buf_1 | X | combinational against A | fall_transition | transition | measured | 49 | 1.7 | -11.3 |
| sky130_fd_sc_hd__buf_1 | X | combinational against A | rise_transition | transition | measured | 49 | 16.0 | +240.5 |
| sky130_fd_sc_hd__dfrtp_1 | CLK | min_pulse_width against CLK | fall_constraint | pushout | measured | 3 | 0.0 | +26.8 |
| sky130_fd_sc_hd__dfrtp_1 | CLK | min_pulse_width against CLK | rise_constraint | pushout | measured | 3 | 0.0 | +5.4 |
| sky130_fd_sc_hd__dfrtp_1 | Q | rising_edge against CLK | cell_fall | delay | measured | 49 | 4.0 | -32.1 |
| sky130_fd_sc_hd__dfrtp_1 | Q | rising_edge against CLK | cell_rise | delay | measured | 49 | 7.5 | +270.9 |
| sky130_fd_sc_hd__dfrtp_1 | Q | rising_edge against CLK | fall_transition | transition | measured | 49 | 6.8 | -67.4 |
| sky130_fd_sc_hd__dfrtp_1 | Q | rising_edge against CLK | rise_transition | transition | measured | 49 | 21.6 | +357.1 |
| sky130_fd_sc_hd__dfrtp_1 | Q | clear against RESET_B | cell_fall | delay | measured | 49 | 0.6 | -30.1 |
| sky130_fd_sc_hd__dfrtp_1 | Q | clear against RESET_B | fall_transition | transition | measured | 49 | 3.5 | -67.1 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | recovery_rising against CLK | rise_constraint | pushout | measured | 9 | 14.7 | +94.7 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | removal_rising against CLK | rise_constraint | passfail | measured | 9 | 4.1 | -55.1 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | min_pulse_width against RESET_B | fall_constraint | pushout | measured | 3 | 0.0 | +116.1 |
| sky130_fd_sc_hd__dfrtp_4 | CLK | min_pulse_width against CLK | fall_constraint | pushout | measured | 3 | 0.0 | +23.7 |
| sky130_fd_sc_hd__dfrtp_4 | CLK | min_pulse_width against CLK | rise_constraint | pushout | measured | 3 | 0.0 | -2.5 |
| sky130_fd_sc_hd__dfrtp_4 | Q | rising_edge against CLK | cell_fall | delay | measured | 49 | 5.1 | +37.5 |
| sky130_fd_sc_hd__dfrtp_4 | Q | rising_edge against CLK | cell_rise | delay | measured | 49 | 2.1 | -41.5 |
| sky130_fd_sc_hd__dfrtp_4 | Q | rising_edge against CLK | fall_transition | transition | measured | 49 | 8.6 | -68.4 |
| sky130_fd_sc_hd__dfrtp_4 | Q | rising_edge against CLK | rise_transition | transition | measured | 49 | 2.0 | -41.4 |
| sky130_fd_sc_hd__dfrtp_4 | Q | clear against RESET_B | cell_fall | delay | measured | 49 | 1.0 | -38.3 |
| sky130_fd_sc_hd__dfrtp_4 | Q | clear against RESET_B | fall_transition | transition | measured | 49 | 6.9 | -74.0 |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | recovery_rising against CLK | rise_constraint | pushout | measured | 9 | 4.8 | +45.3 |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | removal_rising against CLK | rise_constraint | passfail | measured | 9 | 4.1 | -55.9 |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | min_pulse_width against RESET_B | fall_constraint | pushout | measured | 3 | 0.0 | +22.0 |
| sky130_fd_sc_hd__dfstp_2 | CLK | min_pulse_width against CLK | fall_constraint | pushout | measured | 3 | 0.0 | +24.5 |
| sky130_fd_sc_hd__dfstp_2 | CLK | min_pulse_width against CLK | rise_constraint | pushout | measured | 3 | 0.0 | -10.7 |
| sky130_fd_sc_hd__dfstp_2 | Q | rising_edge against CLK | cell_fall | delay | measured | 49 | 4.7 | +26.0 |
| sky130_fd_sc_hd__dfstp_2 | Q | rising_edge against CLK | cell_rise | delay | measured | 49 | 1.8 | +115.1 |
| sky130_fd_sc_hd__dfstp_2 | Q | rising_edge against CLK | fall_transition | transition | measured | 49 | 2.7 | -20.1 |
| sky130_fd_sc_hd__dfstp_2 | Q | rising_edge against CLK | rise_transition | transition | measured | 49 | 9.0 | +150.5 |
| sky130_fd_sc_hd__dfstp_2 | Q | preset against SET_B | cell_rise | delay | measured | 49 | 5.5 | +126.3 |
| sky130_fd_sc_hd__dfstp_2 | Q | preset against SET_B | rise_transition | transition | measured | 49 | 10.9 | +143.8 |
| sky130_fd_sc_hd__dfstp_2 | SET_B | recovery_rising against CLK | rise_constraint | pushout | measured | 9 | 3.9 | +13.4 |
| sky130_fd_sc_hd__dfstp_2 | SET_B | removal_rising against CLK | rise_constraint | passfail | measured | 9 | 3.8 | -14.8 |
| sky130_fd_sc_hd__dfstp_2 | SET_B | min_pulse_width against SET_B | fall_constraint | pushout | measured | 3 | 0.0 | +16.3 |
| sky130_fd_sc_hd__dlrtp_1 | GATE | min_pulse_width against GATE | rise_constraint | pushout | measured | 3 | 0.0 | +13.6 |
| sky130_fd_sc_hd__dlrtp_1 | Q | combinational against D | cell_fall | delay | measured | 49 | 5.6 | +59.3 |
| sky130_fd_sc_hd__dlrtp_1 | Q | combinational against D | cell_rise | delay | measured | 49 | 4.6 | +137.5 |
| sky130_fd_sc_hd__dlrtp_1 | Q | combinational against D | fall_transition | transition | measured | 49 | 3.4 | -30.3 |
| sky130_fd_sc_hd__dlrtp_1 | Q | combinational against D | rise_transition | transition | measured | 49 | 11.3 | +174.7 |
| sky130_fd_sc_hd__dlrtp_1 | Q | rising_edge against GATE | cell_fall | delay | measured | 49 | 2.9 | -21.3 |
| sky130_fd_sc_hd__dlrtp_1 | Q | rising_edge against GATE | cell_rise | delay | measured | 49 | 8.9 | +149.4 |
| sky130_fd_sc_hd__dlrtp_1 | Q | rising_edge against GATE | fall_transition | transition | measured | 49 | 3.5 | -31.6 |
| sky130_fd_sc_hd__dlrtp_1 | Q | rising_edge against GATE | rise_transition | transition | measured | 49 | 11.6 | +173.8 |
| sky130_fd_sc_hd__dlrtp_1 | Q | clear against RESET_B | cell_fall | delay | measured | 49 | 1.4 | +11.3 |
| sky130_fd_sc_hd__dlrtp_1 | Q | clear against RESET_B | fall_transition | transition | measured | 49 | 3.0 | -28.6 |
| sky130_fd_sc_hd__dlrtp_1 | RESET_B | recovery_falling against GATE | rise_constraint | pushout | measured | 9 | 13.8 | -59.8 |
| sky130_fd_sc_hd__dlrtp_1 | RESET_B | removal_falling against GATE | rise_constraint | passfail | measured | 9 | 16.3 | +70.7 |
| sky130_fd_sc_hd__dlrtp_1 | RESET_B | min_pulse_width against RESET_B | fall_constraint | pushout | measured | 3 | 0.0 | -6.6 |
| sky130_fd_sc_hd__inv_1 | Y | combinational against A | cell_fall | delay | measured | 49 | 4.1 | -54.1 |
| sky130_fd_sc_hd__inv_1 | Y | combinational against A | cell_rise | delay | measured | 49 | 25.1 | +357.7 |
| sky130_fd_sc_hd__inv_1 | Y | combinational against A | fall_transition | transition | measured | 49 | 3.8 | -36.7 |
| sky130_fd_sc_hd__inv_1 | Y | combinational against A | rise_transition | transition | measured | 49 | 29.7 | +448.5 |
| sky130_fd_sc_hd__nand2_1 | Y | combinational against A | cell_fall | delay | measured | 49 | 5.8 | +59.3 |
| sky130_fd_sc_hd__nand2_1 | Y | combinational against A | cell_rise | delay | measured | 49 | 18.0 | +232.3 |
| sky130_fd_sc_hd__nand2_1 | Y | combinational against A | fall_transition | transition | measured | 49 | 7.2 | +78.8 |
| sky130_fd_sc_hd__nand2_1 | Y | combinational against A | rise_transition | transition | measured | 49 | 19.4 | +298.6 |
| sky130_fd_sc_hd__nand2_1 | Y | combinational against B | cell_fall | delay | measured | 49 | 3.5 | +53.5 |
| sky130_fd_sc_hd__nand2_1 | Y | combinational against B | cell_rise | delay | measured | 49 | 17.5 | +238.0 |
| sky130_fd_sc_hd__nand2_1 | Y | combinational against B | fall_transition | transition | measured | 49 | 6.7 | +77.7 |
| sky130_fd_sc_hd__nand2_1 | Y | combinational against B | rise_transition | transition | measured | 49 | 20.7 | +307.4 |
| sky130_fd_sc_hd__sdfrtp_1 | CLK | min_pulse_width against CLK | fall_constraint | pushout | measured | 3 | 0.0 | +6.3 |
| sky130_fd_sc_hd__sdfrtp_1 | CLK | min_pulse_width against CLK | rise_constraint | pushout | measured | 3 | 0.0 | +9.2 |
| sky130_fd_sc_hd__sdfrtp_1 | Q | rising_edge against CLK | cell_fall | delay | measured | 49 | 4.1 | -31.9 |
| sky130_fd_sc_hd__sdfrtp_1 | Q | rising_edge against CLK | cell_rise | delay | measured | 49 | 8.7 | +330.0 |
| sky130_fd_sc_hd__sdfrtp_1 | Q | rising_edge against CLK | fall_transition | transition | measured | 49 | 6.8 | -87.1 |
| sky130_fd_sc_hd__sdfrtp_1 | Q | rising_edge against CLK | rise_transition | transition | measured | 49 | 26.1 | +434.8 |
| sky130_fd_sc_hd__sdfrtp_1 | Q | clear against RESET_B | cell_fall | delay | measured | 49 | 1.5 | -44.2 |
| sky130_fd_sc_hd__sdfrtp_1 | Q | clear against RESET_B | fall_transition | transition | measured | 49 | 7.8 | -80.7 |
| sky130_fd_sc_hd__sdfrtp_1 | RESET_B | recovery_rising against CLK | rise_constraint | pushout | measured | 9 | 14.1 | +99.8 |
| sky130_fd_sc_hd__sdfrtp_1 | RESET_B | removal_rising against CLK | rise_constraint | passfail | measured | 9 | 2.4 | -31.3 |
| sky130_fd_sc_hd__sdfrtp_1 | RESET_B | min_pulse_width against RESET_B | fall_constraint | pushout | measured | 3 | 0.0 | +110.6 |

| class | entries | median error (%) | median error (ps) |
|---|---|---|---|
| recovery | 45 | 10.8 | +13.4 |
| removal | 45 | 5.2 | -13.5 |
| pulse width | 42 | 0.0 | +0.0 |
| non-sequential | 0 |  |  |
| setup | 0 |  |  |
| hold | 0 |  |  |
| delay | 1225 | 4.9 | +13.6 |
| slew | 1225 | 7.9 | +2.9 |

| cell | simulations | wall time (s) |
|---|---|---|
| sky130_fd_sc_hd__buf_1 | 355 | 12.3 |
| sky130_fd_sc_hd__dfrtp_1 | 4301 | 377.5 |
| sky130_fd_sc_hd__dfrtp_4 | 6546 | 654.9 |
| sky130_fd_sc_hd__dfstp_2 | 3612 | 446.0 |
| sky130_fd_sc_hd__dlrtp_1 | 4136 | 247.8 |
| sky130_fd_sc_hd__inv_1 | 574 | 18.6 |
| sky130_fd_sc_hd__nand2_1 | 841 | 22.6 |
| sky130_fd_sc_hd__sdfrtp_1 | 20123 | 2052.7 |

Senses that get no Liberty arc:

| cell | pin | arc | table | status | reason |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | min_pulse_width | rise_constraint | unconstrained | the pulse works at the full-ramp width at every slew |
| sky130_fd_sc_hd__dfstp_2 | SET_B | min_pulse_width | rise_constraint | unconstrained | the pulse works at the full-ramp width at every slew |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | min_pulse_width | rise_constraint | unconstrained | the pulse works at the full-ramp width at every slew |
| sky130_fd_sc_hd__dlrtp_1 | GATE | min_pulse_width | fall_constraint | unconstrained | the pulse works at the full-ramp width at every slew |
| sky130_fd_sc_hd__dlrtp_1 | RESET_B | min_pulse_width | rise_constraint | unconstrained | the pulse works at the full-ramp width at every slew |
| sky130_fd_sc_hd__sdfrtp_1 | RESET_B | min_pulse_width | rise_constraint | unconstrained | the pulse works at the full-ramp width at every slew |

Median over all 132 constraint entries: 5.3 %.
