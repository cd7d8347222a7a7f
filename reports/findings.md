# Findings summary

Made by `make findings`. Each row gathers the findings of one arc, rule and action; the largest size is the largest error in ps, or for a table that turns the margin to its envelope. The full ranked list is build/reports/findings.md.

## Extracted netlist

54 shipped entries compared, 31 within the tolerance, 65 findings.

| corner | cell | arc | rule | action | findings | largest (ps) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | RESET_B recovery_rising rise_constraint against CLK | unstable | avoid the cell | 30 |  |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | RESET_B min_pulse_width fall_constraint against RESET_B | value | re-characterise | 1 | +116.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | RESET_B recovery_rising rise_constraint against CLK | value | re-characterise | 9 | +94.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | CLK min_pulse_width fall_constraint against CLK | value | re-characterise | 1 | +26.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | CLK min_pulse_width fall_constraint against CLK | value | re-characterise | 1 | +24.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B removal_rising rise_constraint against CLK | not monotonic | widen the margin | 7 | +26.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B recovery_rising rise_constraint against CLK | not monotonic | widen the margin | 5 | +20.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B min_pulse_width fall_constraint against SET_B | value | widen the margin | 1 | +16.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B removal_rising rise_constraint against CLK | value | widen the margin | 3 | +12.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | RESET_B removal_rising rise_constraint against CLK | value | re-characterise (pessimistic) | 4 | -55.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B recovery_rising rise_constraint against CLK | value | re-characterise (pessimistic) | 3 | -11.4 |

## Plain netlist, beside the extracted findings

54 shipped entries compared, 25 within the tolerance, 78 findings.

| corner | cell | arc | rule | action | findings | largest (ps) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | RESET_B recovery_rising rise_constraint against CLK | unstable | avoid the cell | 40 |  |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | RESET_B min_pulse_width fall_constraint against RESET_B | value | re-characterise | 1 | +124.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B recovery_rising rise_constraint against CLK | value | re-characterise | 6 | +60.2 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | RESET_B recovery_rising rise_constraint against CLK | value | re-characterise | 7 | +60.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B min_pulse_width fall_constraint against SET_B | value | re-characterise | 1 | +50.4 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | CLK min_pulse_width fall_constraint against CLK | value | re-characterise | 1 | +43.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | CLK min_pulse_width rise_constraint against CLK | value | re-characterise | 1 | +25.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B removal_rising rise_constraint against CLK | not monotonic | widen the margin | 4 | +26.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B recovery_rising rise_constraint against CLK | not monotonic | widen the margin | 5 | +20.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B recovery_rising rise_constraint against CLK | value | widen the margin | 1 | +17.9 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | CLK min_pulse_width fall_constraint against CLK | value | widen the margin | 1 | +16.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | RESET_B recovery_rising rise_constraint against CLK | value | widen the margin | 1 | +9.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B removal_rising rise_constraint against CLK | value | re-characterise (pessimistic) | 7 | -64.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | RESET_B removal_rising rise_constraint against CLK | value | re-characterise (pessimistic) | 2 | -51.4 |
