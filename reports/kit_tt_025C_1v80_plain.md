# Measured constraints, delays and slews against the kit, tt_025C_1v80, plain netlist

The error of an entry is the measured value minus the shipped one at the same index point. The median percentage is taken on the magnitude of the shipped value, as the kit median goal takes it. A delay or slew entry lies at an input slew and an output load of the shipped grid.

| cell | pin | arc | table | criterion | status | entries | median error (%) | worst error (ps) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_1 | X | combinational against A | cell_fall | delay | measured | 49 | 4.7 | +57.3 |
| sky130_fd_sc_hd__buf_1 | X | combinational against A | cell_rise | delay | measured | 49 | 6.9 | +182.4 |
| sky130_fd_sc_hd__buf_1 | X | combinational against A | fall_transition | transition | measured | 49 | 1.8 | -13.1 |
| sky130_fd_sc_hd__buf_1 | X | combinational against A | rise_transition | transition | measured | 49 | 14.1 | +237.7 |
| sky130_fd_sc_hd__dfrtp_1 | CLK | min_pulse_width against CLK | fall_constraint | pushout | measured | 3 | 0.0 | +16.1 |
| sky130_fd_sc_hd__dfrtp_1 | CLK | min_pulse_width against CLK | rise_constraint | pushout | measured | 3 | 0.0 | +25.0 |
| sky130_fd_sc_hd__dfrtp_1 | Q | rising_edge against CLK | cell_fall | delay | measured | 49 | 2.5 | -46.8 |
| sky130_fd_sc_hd__dfrtp_1 | Q | rising_edge against CLK | cell_rise | delay | measured | 49 | 13.4 | +290.3 |
| sky130_fd_sc_hd__dfrtp_1 | Q | rising_edge against CLK | fall_transition | transition | measured | 49 | 5.1 | -68.8 |
| sky130_fd_sc_hd__dfrtp_1 | Q | rising_edge against CLK | rise_transition | transition | measured | 49 | 19.9 | +354.9 |
| sky130_fd_sc_hd__dfrtp_1 | Q | clear against RESET_B | cell_fall | delay | measured | 49 | 1.4 | -33.1 |
| sky130_fd_sc_hd__dfrtp_1 | Q | clear against RESET_B | fall_transition | transition | measured | 49 | 4.2 | -68.1 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | recovery_rising against CLK | rise_constraint | pushout | measured | 9 | 10.6 | +60.1 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | removal_rising against CLK | rise_constraint | passfail | measured | 9 | 3.5 | -51.3 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | min_pulse_width against RESET_B | fall_constraint | pushout | measured | 3 | 0.0 | +124.3 |
| sky130_fd_sc_hd__dfstp_2 | CLK | min_pulse_width against CLK | fall_constraint | pushout | measured | 3 | 0.0 | +43.0 |
| sky130_fd_sc_hd__dfstp_2 | CLK | min_pulse_width against CLK | rise_constraint | pushout | measured | 3 | 0.0 | -6.4 |
| sky130_fd_sc_hd__dfstp_2 | Q | rising_edge against CLK | cell_fall | delay | measured | 49 | 1.7 | -25.3 |
| sky130_fd_sc_hd__dfstp_2 | Q | rising_edge against CLK | cell_rise | delay | measured | 49 | 1.0 | +102.6 |
| sky130_fd_sc_hd__dfstp_2 | Q | rising_edge against CLK | fall_transition | transition | measured | 49 | 2.5 | -19.5 |
| sky130_fd_sc_hd__dfstp_2 | Q | rising_edge against CLK | rise_transition | transition | measured | 49 | 10.1 | +153.3 |
| sky130_fd_sc_hd__dfstp_2 | Q | preset against SET_B | cell_rise | delay | measured | 49 | 11.3 | +165.5 |
| sky130_fd_sc_hd__dfstp_2 | Q | preset against SET_B | rise_transition | transition | measured | 49 | 14.4 | +146.6 |
| sky130_fd_sc_hd__dfstp_2 | SET_B | recovery_rising against CLK | rise_constraint | pushout | measured | 9 | 13.3 | +60.3 |
| sky130_fd_sc_hd__dfstp_2 | SET_B | removal_rising against CLK | rise_constraint | passfail | measured | 9 | 13.2 | -64.3 |
| sky130_fd_sc_hd__dfstp_2 | SET_B | min_pulse_width against SET_B | fall_constraint | pushout | measured | 3 | 0.0 | +50.4 |
| sky130_fd_sc_hd__inv_1 | Y | combinational against A | cell_fall | delay | measured | 49 | 6.4 | -64.5 |
| sky130_fd_sc_hd__inv_1 | Y | combinational against A | cell_rise | delay | measured | 49 | 23.2 | +355.5 |
| sky130_fd_sc_hd__inv_1 | Y | combinational against A | fall_transition | transition | measured | 49 | 2.7 | -37.7 |
| sky130_fd_sc_hd__inv_1 | Y | combinational against A | rise_transition | transition | measured | 49 | 24.5 | +445.9 |
| sky130_fd_sc_hd__nand2_1 | Y | combinational against A | cell_fall | delay | measured | 49 | 5.8 | +59.3 |
| sky130_fd_sc_hd__nand2_1 | Y | combinational against A | cell_rise | delay | measured | 49 | 17.9 | +232.2 |
| sky130_fd_sc_hd__nand2_1 | Y | combinational against A | fall_transition | transition | measured | 49 | 8.1 | +79.9 |
| sky130_fd_sc_hd__nand2_1 | Y | combinational against A | rise_transition | transition | measured | 49 | 19.8 | +299.9 |
| sky130_fd_sc_hd__nand2_1 | Y | combinational against B | cell_fall | delay | measured | 49 | 6.3 | +55.6 |
| sky130_fd_sc_hd__nand2_1 | Y | combinational against B | cell_rise | delay | measured | 49 | 20.0 | +240.9 |
| sky130_fd_sc_hd__nand2_1 | Y | combinational against B | fall_transition | transition | measured | 49 | 7.0 | +78.8 |
| sky130_fd_sc_hd__nand2_1 | Y | combinational against B | rise_transition | transition | measured | 49 | 21.0 | +310.9 |

| class | entries | median error (%) | median error (ps) |
|---|---|---|---|
| recovery | 18 | 11.0 | +34.8 |
| removal | 18 | 4.9 | -19.0 |
| pulse width | 18 | 0.0 | +0.0 |
| non-sequential | 0 |  |  |
| setup | 0 |  |  |
| hold | 0 |  |  |
| delay | 686 | 6.3 | +9.2 |
| slew | 686 | 7.9 | +5.4 |

| cell | simulations | wall time (s) |
|---|---|---|
| sky130_fd_sc_hd__buf_1 | 355 | 12.8 |
| sky130_fd_sc_hd__dfrtp_1 | 4947 | 381.5 |
| sky130_fd_sc_hd__dfstp_2 | 4138 | 429.5 |
| sky130_fd_sc_hd__inv_1 | 574 | 17.8 |
| sky130_fd_sc_hd__nand2_1 | 841 | 21.7 |

Senses that get no Liberty arc:

| cell | pin | arc | table | status | reason |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | min_pulse_width | rise_constraint | unconstrained | the pulse works at the full-ramp width at every slew |
| sky130_fd_sc_hd__dfstp_2 | SET_B | min_pulse_width | rise_constraint | unconstrained | the pulse works at the full-ramp width at every slew |

Median over all 54 constraint entries: 7.8 %.
