# Measured constraints against the kit, tt_025C_1v80, extracted netlist

The error of an entry is the measured value minus the shipped one at the same index point. The median percentage is taken on the magnitude of the shipped value, as the kit median goal takes it.

| cell | pin | arc | table | criterion | status | entries | median error (%) | worst error (ps) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfbbn_1 | CLK_N | min_pulse_width against CLK_N | fall_constraint | pushout | measured | 3 | 0.0 | +17.1 |
| sky130_fd_sc_hd__dfbbn_1 | CLK_N | min_pulse_width against CLK_N | rise_constraint | pushout | measured | 3 | 0.0 | +20.4 |
| sky130_fd_sc_hd__dfbbn_1 | RESET_B | recovery_falling against CLK_N | rise_constraint | pushout | measured | 9 | 18.7 | -112.1 |
| sky130_fd_sc_hd__dfbbn_1 | RESET_B | removal_falling against CLK_N | rise_constraint | passfail | measured | 9 | 35.4 | +125.7 |
| sky130_fd_sc_hd__dfbbn_1 | RESET_B | min_pulse_width against RESET_B | fall_constraint | pushout | measured | 3 | 0.0 | +12.7 |
| sky130_fd_sc_hd__dfbbn_1 | RESET_B | non_seq_hold_rising against SET_B | rise_constraint | passfail | measured | 9 | 5.5 | +39.5 |
| sky130_fd_sc_hd__dfbbn_1 | RESET_B | non_seq_setup_rising against SET_B | rise_constraint | passfail | measured | 9 | 11.1 | -47.9 |
| sky130_fd_sc_hd__dfbbn_1 | SET_B | recovery_falling against CLK_N | rise_constraint | pushout | measured | 9 | 16.0 | -74.2 |
| sky130_fd_sc_hd__dfbbn_1 | SET_B | removal_falling against CLK_N | rise_constraint | passfail | excluded | 9 | 15.2 | +70.8 |
| sky130_fd_sc_hd__dfbbn_1 | SET_B | non_seq_hold_rising against RESET_B | rise_constraint | passfail | measured | 9 | 11.1 | -48.1 |
| sky130_fd_sc_hd__dfbbn_1 | SET_B | non_seq_setup_rising against RESET_B | rise_constraint | passfail | measured | 9 | 5.5 | +39.4 |
| sky130_fd_sc_hd__dfbbn_1 | SET_B | min_pulse_width against SET_B | fall_constraint | pushout | measured | 3 | 0.0 | +3.9 |
| sky130_fd_sc_hd__dfrtp_1 | CLK | min_pulse_width against CLK | fall_constraint | pushout | measured | 3 | 0.0 | +26.8 |
| sky130_fd_sc_hd__dfrtp_1 | CLK | min_pulse_width against CLK | rise_constraint | pushout | measured | 3 | 0.0 | +5.4 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | recovery_rising against CLK | rise_constraint | pushout | measured | 9 | 14.8 | +94.7 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | removal_rising against CLK | rise_constraint | passfail | measured | 9 | 4.1 | -55.0 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | min_pulse_width against RESET_B | fall_constraint | pushout | measured | 3 | 0.0 | +116.1 |
| sky130_fd_sc_hd__dfrtp_4 | CLK | min_pulse_width against CLK | fall_constraint | pushout | measured | 3 | 0.0 | +23.7 |
| sky130_fd_sc_hd__dfrtp_4 | CLK | min_pulse_width against CLK | rise_constraint | pushout | measured | 3 | 0.0 | -2.5 |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | recovery_rising against CLK | rise_constraint | pushout | measured | 9 | 4.8 | +45.3 |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | removal_rising against CLK | rise_constraint | passfail | measured | 9 | 4.1 | -55.9 |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | min_pulse_width against RESET_B | fall_constraint | pushout | measured | 3 | 0.0 | +22.0 |
| sky130_fd_sc_hd__dfstp_2 | CLK | min_pulse_width against CLK | fall_constraint | pushout | measured | 3 | 0.0 | +24.5 |
| sky130_fd_sc_hd__dfstp_2 | CLK | min_pulse_width against CLK | rise_constraint | pushout | measured | 3 | 0.0 | -10.7 |
| sky130_fd_sc_hd__dfstp_2 | SET_B | recovery_rising against CLK | rise_constraint | pushout | measured | 9 | 3.9 | +13.5 |
| sky130_fd_sc_hd__dfstp_2 | SET_B | removal_rising against CLK | rise_constraint | passfail | measured | 9 | 3.8 | -15.0 |
| sky130_fd_sc_hd__dfstp_2 | SET_B | min_pulse_width against SET_B | fall_constraint | pushout | measured | 3 | 0.0 | +16.3 |
| sky130_fd_sc_hd__dlrtp_1 | GATE | min_pulse_width against GATE | rise_constraint | pushout | measured | 3 | 0.0 | +13.6 |
| sky130_fd_sc_hd__dlrtp_1 | RESET_B | recovery_falling against GATE | rise_constraint | pushout | measured | 9 | 13.5 | -59.8 |
| sky130_fd_sc_hd__dlrtp_1 | RESET_B | removal_falling against GATE | rise_constraint | passfail | measured | 9 | 16.2 | +71.1 |
| sky130_fd_sc_hd__dlrtp_1 | RESET_B | min_pulse_width against RESET_B | fall_constraint | pushout | measured | 3 | 0.0 | -6.6 |
| sky130_fd_sc_hd__sdfrtp_1 | CLK | min_pulse_width against CLK | fall_constraint | pushout | measured | 3 | 0.0 | +6.3 |
| sky130_fd_sc_hd__sdfrtp_1 | CLK | min_pulse_width against CLK | rise_constraint | pushout | measured | 3 | 0.0 | +9.2 |
| sky130_fd_sc_hd__sdfrtp_1 | RESET_B | recovery_rising against CLK | rise_constraint | pushout | measured | 9 | 14.1 | +99.8 |
| sky130_fd_sc_hd__sdfrtp_1 | RESET_B | removal_rising against CLK | rise_constraint | passfail | measured | 9 | 2.5 | -31.6 |
| sky130_fd_sc_hd__sdfrtp_1 | RESET_B | min_pulse_width against RESET_B | fall_constraint | pushout | measured | 3 | 0.0 | +110.6 |

| cell | simulations | wall time (s) |
|---|---|---|
| sky130_fd_sc_hd__dfbbn_1 | 28949 | 7782.0 |
| sky130_fd_sc_hd__dfrtp_1 | 4044 | 743.6 |
| sky130_fd_sc_hd__dfrtp_4 | 5628 | 1361.9 |
| sky130_fd_sc_hd__dfstp_2 | 3198 | 845.9 |
| sky130_fd_sc_hd__dlrtp_1 | 3888 | 546.2 |
| sky130_fd_sc_hd__sdfrtp_1 | 19002 | 4595.8 |

Senses that get no Liberty arc:

| cell | pin | arc | table | status | reason |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | min_pulse_width | rise_constraint | unconstrained | the pulse works at the full-ramp width at every slew |
| sky130_fd_sc_hd__dfstp_2 | SET_B | min_pulse_width | rise_constraint | unconstrained | the pulse works at the full-ramp width at every slew |
| sky130_fd_sc_hd__sdfrtp_1 | RESET_B | min_pulse_width | rise_constraint | unconstrained | the pulse works at the full-ramp width at every slew |
| sky130_fd_sc_hd__dfbbn_1 | RESET_B | min_pulse_width | rise_constraint | unconstrained | the pulse works at the full-ramp width at every slew |
| sky130_fd_sc_hd__dfbbn_1 | SET_B | min_pulse_width | rise_constraint | unconstrained | the pulse works at the full-ramp width at every slew |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | min_pulse_width | rise_constraint | unconstrained | the pulse works at the full-ramp width at every slew |
| sky130_fd_sc_hd__dlrtp_1 | GATE | min_pulse_width | fall_constraint | unconstrained | the pulse works at the full-ramp width at every slew |
| sky130_fd_sc_hd__dlrtp_1 | RESET_B | min_pulse_width | rise_constraint | unconstrained | the pulse works at the full-ramp width at every slew |

Median over all 216 entries: 7.3 %.
