# Measured constraints against the kit, tt_025C_1v80, plain netlist

The error of an entry is the measured value minus the shipped one at the same index point. The median percentage is taken on the magnitude of the shipped value, as the kit median goal takes it.

| cell | pin | arc | table | criterion | status | entries | median error (%) | worst error (ps) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | recovery_rising against CLK | rise_constraint | pushout | measured | 9 | 76.7 | +350.0 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | removal_rising against CLK | rise_constraint | passfail | measured | 9 | 28.4 | -263.3 |
| sky130_fd_sc_hd__dfstp_2 | SET_B | recovery_rising against CLK | rise_constraint | pushout | measured | 9 | 50.3 | +215.0 |
| sky130_fd_sc_hd__dfstp_2 | SET_B | removal_rising against CLK | rise_constraint | passfail | measured | 9 | 48.7 | -219.4 |

| cell | simulations | wall time (s) |
|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | 571 | 83.1 |
| sky130_fd_sc_hd__dfstp_2 | 501 | 94.4 |

Median over all 36 entries: 49.4 %.
