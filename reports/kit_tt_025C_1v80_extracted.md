# Measured constraints against the kit, tt_025C_1v80, extracted netlist

The error of an entry is the measured value minus the shipped one at the same index point. The median percentage is taken on the magnitude of the shipped value, as the kit median goal takes it.

| cell | pin | arc | table | criterion | status | entries | median error (%) | worst error (ps) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | CLK | min_pulse_width against CLK | fall_constraint | pushout | measured | 3 | 0.0 | +26.8 |
| sky130_fd_sc_hd__dfrtp_1 | CLK | min_pulse_width against CLK | rise_constraint | pushout | measured | 3 | 0.0 | +5.4 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | recovery_rising against CLK | rise_constraint | pushout | measured | 9 | 14.8 | +94.7 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | removal_rising against CLK | rise_constraint | passfail | measured | 9 | 4.1 | -55.0 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | min_pulse_width against RESET_B | fall_constraint | pushout | measured | 3 | 0.0 | +116.1 |
| sky130_fd_sc_hd__dfstp_2 | CLK | min_pulse_width against CLK | fall_constraint | pushout | measured | 3 | 0.0 | +24.5 |
| sky130_fd_sc_hd__dfstp_2 | CLK | min_pulse_width against CLK | rise_constraint | pushout | measured | 3 | 0.0 | -10.7 |
| sky130_fd_sc_hd__dfstp_2 | SET_B | recovery_rising against CLK | rise_constraint | pushout | measured | 9 | 3.9 | +13.5 |
| sky130_fd_sc_hd__dfstp_2 | SET_B | removal_rising against CLK | rise_constraint | passfail | measured | 9 | 3.8 | -15.0 |
| sky130_fd_sc_hd__dfstp_2 | SET_B | min_pulse_width against SET_B | fall_constraint | pushout | measured | 3 | 0.0 | +16.3 |

| cell | simulations | wall time (s) |
|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | 4044 | 615.7 |
| sky130_fd_sc_hd__dfstp_2 | 3198 | 601.2 |

Senses that get no Liberty arc:

| cell | pin | arc | table | status | reason |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | min_pulse_width | rise_constraint | unconstrained | the pulse works at the full-ramp width at every slew |
| sky130_fd_sc_hd__dfstp_2 | SET_B | min_pulse_width | rise_constraint | unconstrained | the pulse works at the full-ramp width at every slew |

Median over all 54 entries: 3.9 %.
