# Measured constraints against the kit, tt_025C_1v80, plain netlist

The error of an entry is the measured value minus the shipped one at the same index point. The median percentage is taken on the magnitude of the shipped value, as the kit median goal takes it.

| cell | pin | arc | table | criterion | status | entries | median error (%) | worst error (ps) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | CLK | min_pulse_width against CLK | fall_constraint | pushout | measured | 3 | 0.0 | +16.1 |
| sky130_fd_sc_hd__dfrtp_1 | CLK | min_pulse_width against CLK | rise_constraint | pushout | measured | 3 | 0.0 | +25.0 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | recovery_rising against CLK | rise_constraint | pushout | measured | 9 | 10.6 | +60.0 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | removal_rising against CLK | rise_constraint | passfail | measured | 9 | 3.5 | -51.4 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | min_pulse_width against RESET_B | fall_constraint | pushout | measured | 3 | 0.0 | +124.3 |
| sky130_fd_sc_hd__dfstp_2 | CLK | min_pulse_width against CLK | fall_constraint | pushout | measured | 3 | 0.0 | +43.0 |
| sky130_fd_sc_hd__dfstp_2 | CLK | min_pulse_width against CLK | rise_constraint | pushout | measured | 3 | 0.0 | -6.4 |
| sky130_fd_sc_hd__dfstp_2 | SET_B | recovery_rising against CLK | rise_constraint | pushout | measured | 9 | 13.4 | +60.2 |
| sky130_fd_sc_hd__dfstp_2 | SET_B | removal_rising against CLK | rise_constraint | passfail | measured | 9 | 13.2 | -64.1 |
| sky130_fd_sc_hd__dfstp_2 | SET_B | min_pulse_width against SET_B | fall_constraint | pushout | measured | 3 | 0.0 | +50.4 |

| cell | simulations | wall time (s) |
|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | 4712 | 650.3 |
| sky130_fd_sc_hd__dfstp_2 | 4311 | 657.2 |

Senses that get no Liberty arc:

| cell | pin | arc | table | status | reason |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | min_pulse_width | rise_constraint | unconstrained | the pulse works at the full-ramp width at every slew |
| sky130_fd_sc_hd__dfstp_2 | SET_B | min_pulse_width | rise_constraint | unconstrained | the pulse works at the full-ramp width at every slew |

Median over all 54 entries: 7.8 %.
