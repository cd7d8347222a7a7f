# Measured constraints against the kit, tt_025C_1v80, extracted netlist

The error of an entry is the measured value minus the shipped one at the same index point. The median percentage is taken on the magnitude of the shipped value, as the kit median goal takes it.

| cell | pin | arc | table | criterion | status | entries | median error (%) | worst error (ps) |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | recovery_rising against CLK | rise_constraint | pushout | measured | 9 | 14.7 | +95.0 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | removal_rising against CLK | rise_constraint | passfail | measured | 9 | 4.1 | -55.0 |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | recovery_rising against CLK | rise_constraint | pushout | measured | 9 | 5.0 | +45.8 |
| sky130_fd_sc_hd__dfrtp_4 | RESET_B | removal_rising against CLK | rise_constraint | passfail | measured | 9 | 4.1 | -55.9 |
| sky130_fd_sc_hd__dfstp_2 | SET_B | recovery_rising against CLK | rise_constraint | pushout | measured | 9 | 3.9 | +13.5 |
| sky130_fd_sc_hd__dfstp_2 | SET_B | removal_rising against CLK | rise_constraint | passfail | measured | 9 | 3.8 | -15.0 |

| cell | simulations | wall time (s) |
|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | 523 | 82.2 |
| sky130_fd_sc_hd__dfrtp_4 | 534 | 101.0 |
| sky130_fd_sc_hd__dfstp_2 | 388 | 78.8 |

Median over all 54 entries: 5.4 %.
