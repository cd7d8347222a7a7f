# Measured constraints against the kit, tt_025C_1v80, plain netlist

The error of an entry is the measured value minus the shipped one at the same index point. The median percentage is taken on the magnitude of the shipped value, as the kit median goal takes it.

| cell | pin | arc | table | criterion | status | entries | median error (%) | worst error (ps) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfbbn_1 | CLK_N | min_pulse_width against CLK_N | fall_constraint | pushout | measured | 3 | 0.0 | +32.4 |
| sky130_fd_sc_hd__dfbbn_1 | CLK_N | min_pulse_width against CLK_N | rise_constraint | pushout | measured | 3 | 0.0 | +23.5 |
| sky130_fd_sc_hd__dfbbn_1 | RESET_B | recovery_falling against CLK_N | rise_constraint | pushout | measured | 9 | 23.0 | -114.6 |
| sky130_fd_sc_hd__dfbbn_1 | RESET_B | removal_falling against CLK_N | rise_constraint | passfail | measured | 9 | 26.9 | +111.3 |
| sky130_fd_sc_hd__dfbbn_1 | RESET_B | min_pulse_width against RESET_B | fall_constraint | pushout | measured | 3 | 0.0 | +3.0 |
| sky130_fd_sc_hd__dfbbn_1 | RESET_B | non_seq_hold_rising against SET_B | rise_constraint | passfail | measured | 9 | 15.7 | +84.2 |
| sky130_fd_sc_hd__dfbbn_1 | RESET_B | non_seq_setup_rising against SET_B | rise_constraint | passfail | measured | 9 | 29.0 | -103.6 |
| sky130_fd_sc_hd__dfbbn_1 | SET_B | recovery_falling against CLK_N | rise_constraint | pushout | measured | 9 | 15.2 | -68.7 |
| sky130_fd_sc_hd__dfbbn_1 | SET_B | removal_falling against CLK_N | rise_constraint | passfail | excluded | 9 | 10.3 | +66.8 |
| sky130_fd_sc_hd__dfbbn_1 | SET_B | non_seq_hold_rising against RESET_B | rise_constraint | passfail | measured | 9 | 28.9 | -103.5 |
| sky130_fd_sc_hd__dfbbn_1 | SET_B | non_seq_setup_rising against RESET_B | rise_constraint | passfail | measured | 9 | 15.7 | +84.5 |
| sky130_fd_sc_hd__dfbbn_1 | SET_B | min_pulse_width against SET_B | fall_constraint | pushout | measured | 3 | 0.0 | +20.7 |
| sky130_fd_sc_hd__dfrtp_1 | CLK | min_pulse_width against CLK | fall_constraint | pushout | measured | 3 | 0.0 | +16.1 |
| sky130_fd_sc_hd__dfrtp_1 | CLK | min_pulse_width against CLK | rise_constraint | pushout | measured | 3 | 0.0 | +25.0 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | recovery_rising against CLK | rise_constraint | pushout | measured | 9 | 10.6 | +60.0 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | removal_rising against CLK | rise_constraint | passfail | measured | 9 | 3.5 | -51.4 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | min_pulse_width against RESET_B | fall_constraint | pushout | measured | 3 | 0.0 | +124.3 |
| sky130_fd_sc_hd__dfrtp_4 | CLK | min_pulse_width against CLK | fall_constraint | pushout | measured | 3 | 0.0 | +12.6 |
| sky130_fd_sc_hd__dfrtp_4 | CLK | min_pulse_width against CLK | rise_constraint | pushout | measured | 3 | 0.0 | +21.9 |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | recovery_rising against CLK | rise_constraint | pushout | measured | 9 | 9.7 | -48.4 |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | removal_rising against CLK | rise_constraint | passfail | measured | 9 | 3.5 | -51.9 |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | min_pulse_width against RESET_B | fall_constraint | pushout | measured | 3 | 0.0 | +17.7 |
| sky130_fd_sc_hd__dfstp_2 | CLK | min_pulse_width against CLK | fall_constraint | pushout | measured | 3 | 0.0 | +43.0 |
| sky130_fd_sc_hd__dfstp_2 | CLK | min_pulse_width against CLK | rise_constraint | pushout | measured | 3 | 0.0 | -6.4 |
| sky130_fd_sc_hd__dfstp_2 | SET_B | recovery_rising against CLK | rise_constraint | pushout | measured | 9 | 13.4 | +60.2 |
| sky130_fd_sc_hd__dfstp_2 | SET_B | removal_rising against CLK | rise_constraint | passfail | measured | 9 | 13.2 | -64.1 |
| sky130_fd_sc_hd__dfstp_2 | SET_B | min_pulse_width against SET_B | fall_constraint | pushout | measured | 3 | 0.0 | +50.4 |
| sky130_fd_sc_hd__dlrtp_1 | GATE | min_pulse_width against GATE | rise_constraint | pushout | measured | 3 | 0.0 | +35.3 |
| sky130_fd_sc_hd__dlrtp_1 | RESET_B | recovery_falling against GATE | rise_constraint | pushout | measured | 9 | 14.3 | -65.6 |
| sky130_fd_sc_hd__dlrtp_1 | RESET_B | removal_falling against GATE | rise_constraint | passfail | measured | 9 | 15.6 | +80.1 |
| sky130_fd_sc_hd__dlrtp_1 | RESET_B | min_pulse_width against RESET_B | fall_constraint | pushout | measured | 3 | 0.0 | -2.0 |
| sky130_fd_sc_hd__sdfrtp_1 | CLK | min_pulse_width against CLK | fall_constraint | pushout | measured | 3 | 0.0 | -17.1 |
| sky130_fd_sc_hd__sdfrtp_1 | CLK | min_pulse_width against CLK | rise_constraint | pushout | measured | 3 | 0.0 | +33.5 |
| sky130_fd_sc_hd__sdfrtp_1 | RESET_B | recovery_rising against CLK | rise_constraint | pushout | measured | 9 | 13.0 | +61.9 |
| sky130_fd_sc_hd__sdfrtp_1 | RESET_B | removal_rising against CLK | rise_constraint | passfail | measured | 9 | 3.0 | -39.4 |
| sky130_fd_sc_hd__sdfrtp_1 | RESET_B | min_pulse_width against RESET_B | fall_constraint | pushout | measured | 3 | 0.0 | +126.2 |

| cell | simulations | wall time (s) |
|---|---|---|
| sky130_fd_sc_hd__dfbbn_1 | 24777 | 5804.8 |
| sky130_fd_sc_hd__dfrtp_1 | 4712 | 912.2 |
| sky130_fd_sc_hd__dfrtp_4 | 5274 | 1142.4 |
| sky130_fd_sc_hd__dfstp_2 | 4311 | 970.6 |
| sky130_fd_sc_hd__dlrtp_1 | 3886 | 445.1 |
| sky130_fd_sc_hd__sdfrtp_1 | 19012 | 3907.5 |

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

Median over all 216 entries: 9.7 %.
