# Measured constraints against the kit, tt_025C_1v80, extracted netlist

The error of an entry is the measured value minus the shipped one at the same index point. The median percentage is taken on the magnitude of the shipped value, as the kit median goal takes it.

| cell | pin | arc | table | criterion | status | entries | median error (%) | worst error (ps) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | CLK | min_pulse_width against CLK | fall_constraint | pushout | measured | 3 | 0.0 | +26.9 |
| sky130_fd_sc_hd__dfrtp_1 | CLK | min_pulse_width against CLK | rise_constraint | pushout | measured | 3 | 0.0 | +5.2 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | recovery_rising against CLK | rise_constraint | pushout | measured | 9 | 14.7 | +95.0 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | removal_rising against CLK | rise_constraint | passfail | measured | 9 | 4.1 | -55.0 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | min_pulse_width against RESET_B | fall_constraint | pushout | measured | 3 | 0.0 | +116.1 |
| sky130_fd_sc_hd__dfrtp_4 | CLK | min_pulse_width against CLK | fall_constraint | pushout | measured | 3 | 0.0 | +23.8 |
| sky130_fd_sc_hd__dfrtp_4 | CLK | min_pulse_width against CLK | rise_constraint | pushout | measured | 3 | 0.0 | -2.4 |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | recovery_rising against CLK | rise_constraint | pushout | excluded | 9 | 5.0 | +45.8 |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | removal_rising against CLK | rise_constraint | passfail | measured | 9 | 4.1 | -55.9 |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | min_pulse_width against RESET_B | fall_constraint | pushout | measured | 3 | 0.0 | +22.0 |
| sky130_fd_sc_hd__dfstp_2 | CLK | min_pulse_width against CLK | fall_constraint | pushout | measured | 3 | 0.0 | +24.7 |
| sky130_fd_sc_hd__dfstp_2 | CLK | min_pulse_width against CLK | rise_constraint | pushout | measured | 3 | 0.0 | -10.7 |
| sky130_fd_sc_hd__dfstp_2 | SET_B | recovery_rising against CLK | rise_constraint | pushout | measured | 9 | 3.9 | +13.5 |
| sky130_fd_sc_hd__dfstp_2 | SET_B | removal_rising against CLK | rise_constraint | passfail | measured | 9 | 3.8 | -15.0 |
| sky130_fd_sc_hd__dfstp_2 | SET_B | min_pulse_width against SET_B | fall_constraint | pushout | measured | 3 | 0.0 | +16.3 |

| cell | simulations | wall time (s) |
|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | 2958 | 510.5 |
| sky130_fd_sc_hd__dfrtp_4 | 3906 | 729.3 |
| sky130_fd_sc_hd__dfstp_2 | 2925 | 610.0 |

Senses that get no Liberty arc:

| cell | pin | arc | table | status | reason |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | min_pulse_width | rise_constraint | unconstrained | the pulse works at the full-ramp width at every slew |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | min_pulse_width | rise_constraint | unconstrained | the pulse works at the full-ramp width at every slew |
| sky130_fd_sc_hd__dfstp_2 | SET_B | min_pulse_width | rise_constraint | unconstrained | the pulse works at the full-ramp width at every slew |

Median over all 81 entries: 4.0 %.
