# Findings summary

Made by `make findings`. Each row gathers the findings of one arc, rule and action; the largest size is the largest error in ps, or for a table that turns the margin to its envelope. The full ranked list is build/reports/findings.md.

## Extracted netlist

2582 shipped entries compared, 1181 within the tolerance, 1421 findings.

| corner | cell | arc | rule | action | findings | largest (ps) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | Q clear cell_fall,cell_rise,fall_transition,rise_transition against RESET_B | wrong arc | re-characterise | 1 |  |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | Y combinational rise_transition against A | value | re-characterise | 25 | +448.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__sdfrtp_1 | Q rising_edge rise_transition against CLK | value | re-characterise | 28 | +434.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | Y combinational cell_rise against A | value | re-characterise | 37 | +357.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | Q rising_edge rise_transition against CLK | value | re-characterise | 28 | +357.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__sdfrtp_1 | Q rising_edge cell_rise against CLK | value | re-characterise | 43 | +330.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational rise_transition against B | value | re-characterise | 24 | +307.4 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational rise_transition against A | value | re-characterise | 22 | +298.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | Q rising_edge cell_rise against CLK | value | re-characterise | 33 | +270.9 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | X combinational rise_transition against A | value | re-characterise | 21 | +240.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational cell_rise against B | value | re-characterise | 33 | +238.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational cell_rise against A | value | re-characterise | 33 | +232.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | X combinational cell_rise against A | value | re-characterise | 21 | +188.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | Q combinational rise_transition against D | value | re-characterise | 21 | +174.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | Q rising_edge rise_transition against GATE | value | re-characterise | 21 | +173.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | Q rising_edge rise_transition against CLK | value | re-characterise | 14 | +150.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | Q rising_edge cell_rise against GATE | value | re-characterise | 39 | +149.4 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | Q preset rise_transition against SET_B | value | re-characterise | 14 | +143.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | Q combinational cell_rise against D | value | re-characterise | 19 | +137.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | Q preset cell_rise against SET_B | value | re-characterise | 19 | +126.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | RESET_B min_pulse_width fall_constraint against RESET_B | value | re-characterise | 1 | +116.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | Q rising_edge cell_rise against CLK | value | re-characterise | 6 | +115.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__sdfrtp_1 | RESET_B min_pulse_width fall_constraint against RESET_B | value | re-characterise | 1 | +110.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__sdfrtp_1 | RESET_B recovery_rising rise_constraint against CLK | value | re-characterise | 9 | +99.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | RESET_B recovery_rising rise_constraint against CLK | value | re-characterise | 9 | +94.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational fall_transition against A | value | re-characterise | 12 | +78.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational fall_transition against B | value | re-characterise | 12 | +77.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | RESET_B removal_falling rise_constraint against GATE | value | re-characterise | 5 | +70.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | X combinational cell_fall against A | value | re-characterise | 13 | +67.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | Q combinational cell_fall against D | value | re-characterise | 11 | +59.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational cell_fall against A | value | re-characterise | 10 | +57.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational cell_fall against B | value | re-characterise | 5 | +53.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | RESET_B recovery_rising rise_constraint against CLK | value | re-characterise | 4 | +45.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | Q rising_edge cell_fall against CLK | value | re-characterise | 24 | +37.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | Q rising_edge cell_fall against CLK | value | re-characterise | 22 | +27.2 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | CLK min_pulse_width fall_constraint against CLK | value | re-characterise | 1 | +26.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | Q rising_edge cell_fall against CLK | value | re-characterise | 20 | +25.2 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | CLK min_pulse_width fall_constraint against CLK | value | re-characterise | 1 | +24.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | CLK min_pulse_width fall_constraint against CLK | value | re-characterise | 1 | +23.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | RESET_B min_pulse_width fall_constraint against RESET_B | value | re-characterise | 1 | +22.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B removal_rising rise_constraint against CLK | not monotonic | widen the margin | 7 | +26.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B recovery_rising rise_constraint against CLK | not monotonic | widen the margin | 5 | +20.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | Q rising_edge cell_rise against CLK | value | widen the margin | 4 | +19.9 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | Q combinational cell_fall against D | value | widen the margin | 17 | +19.9 |
| tt_025C_1v80 | sky130_fd_sc_hd__sdfrtp_1 | Q rising_edge cell_fall against CLK | value | widen the margin | 17 | +19.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational rise_transition against A | value | widen the margin | 23 | +19.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | Q preset rise_transition against SET_B | value | widen the margin | 35 | +19.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | Q rising_edge rise_transition against CLK | value | widen the margin | 34 | +18.9 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | Y combinational rise_transition against A | value | widen the margin | 22 | +18.9 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | Q preset cell_rise against SET_B | value | widen the margin | 9 | +18.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational cell_rise against B | value | widen the margin | 16 | +18.2 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | X combinational cell_fall against A | value | widen the margin | 25 | +17.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | X combinational rise_transition against A | value | widen the margin | 28 | +17.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | Q rising_edge cell_fall against GATE | value | widen the margin | 15 | +17.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational rise_transition against B | value | widen the margin | 20 | +17.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | X combinational cell_rise against A | value | widen the margin | 25 | +17.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational cell_rise against A | value | widen the margin | 16 | +16.4 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B min_pulse_width fall_constraint against SET_B | value | widen the margin | 1 | +16.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | Y combinational cell_rise against A | value | widen the margin | 12 | +14.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | GATE min_pulse_width rise_constraint against GATE | value | widen the margin | 1 | +13.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational fall_transition against B | value | widen the margin | 26 | +13.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational fall_transition against A | value | widen the margin | 28 | +13.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | RESET_B removal_falling rise_constraint against GATE | value | widen the margin | 2 | +13.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | Q clear fall_transition against RESET_B | value | widen the margin | 3 | +12.9 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B removal_rising rise_constraint against CLK | value | widen the margin | 3 | +12.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | Q rising_edge rise_transition against GATE | value | widen the margin | 28 | +11.9 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | Q combinational rise_transition against D | value | widen the margin | 28 | +11.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__sdfrtp_1 | Q rising_edge rise_transition against CLK | value | widen the margin | 21 | +11.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | RESET_B recovery_falling rise_constraint against GATE | not monotonic | widen the margin | 4 | +11.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | RESET_B recovery_rising rise_constraint against CLK | value | widen the margin | 1 | +10.4 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | RESET_B removal_falling rise_constraint against GATE | not monotonic | widen the margin | 3 | +10.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | Q rising_edge rise_transition against CLK | value | widen the margin | 21 | +9.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | RESET_B recovery_falling rise_constraint against GATE | value | widen the margin | 2 | +9.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__sdfrtp_1 | CLK min_pulse_width rise_constraint against CLK | value | widen the margin | 1 | +9.2 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational cell_fall against A | value | widen the margin | 15 | +9.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational cell_fall against B | value | widen the margin | 2 | +8.4 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | Q rising_edge fall_transition against CLK | value | widen the margin | 21 | +6.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__sdfrtp_1 | Q clear fall_transition against RESET_B | value | widen the margin | 20 | +5.9 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | Q clear fall_transition against RESET_B | value | widen the margin | 14 | +5.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | Q rising_edge fall_transition against CLK | value | widen the margin | 14 | +2.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__sdfrtp_1 | Q rising_edge fall_transition against CLK | value | widen the margin | 14 | +2.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | X combinational fall_transition against A | value | widen the margin | 2 | +2.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | Q rising_edge fall_transition against CLK | value | widen the margin | 12 | +2.2 |
| tt_025C_1v80 | sky130_fd_sc_hd__sdfrtp_1 | Q rising_edge fall_transition against CLK | value | re-characterise (pessimistic) | 21 | -87.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__sdfrtp_1 | Q clear fall_transition against RESET_B | value | re-characterise (pessimistic) | 20 | -80.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | Q clear fall_transition against RESET_B | value | re-characterise (pessimistic) | 14 | -74.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | Q rising_edge fall_transition against CLK | value | re-characterise (pessimistic) | 14 | -68.4 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | Q rising_edge fall_transition against CLK | value | re-characterise (pessimistic) | 14 | -67.4 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | Q clear fall_transition against RESET_B | value | re-characterise (pessimistic) | 7 | -67.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | RESET_B recovery_falling rise_constraint against GATE | value | re-characterise (pessimistic) | 7 | -59.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | RESET_B removal_rising rise_constraint against CLK | value | re-characterise (pessimistic) | 4 | -55.9 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | RESET_B removal_rising rise_constraint against CLK | value | re-characterise (pessimistic) | 4 | -55.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | Y combinational cell_fall against A | value | re-characterise (pessimistic) | 16 | -54.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__sdfrtp_1 | Q clear cell_fall against RESET_B | value | re-characterise (pessimistic) | 4 | -43.4 |
| tt_025C_1v80 | sky130_fd_sc_hd__sdfrtp_1 | RESET_B removal_rising rise_constraint against CLK | value | re-characterise (pessimistic) | 3 | -31.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational cell_fall against B | value | re-characterise (pessimistic) | 3 | -15.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | Y combinational fall_transition against A | value | re-characterise (pessimistic) | 1 | -14.9 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational cell_fall against A | value | re-characterise (pessimistic) | 3 | -14.4 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B recovery_rising rise_constraint against CLK | value | re-characterise (pessimistic) | 3 | -11.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | RESET_B removal_falling rise_constraint against GATE | value | re-characterise (pessimistic) | 1 | -7.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | RESET_B min_pulse_width fall_constraint against RESET_B | value | re-characterise (pessimistic) | 1 | -6.6 |

Criterion gaps, points of each table:

Push-out and pass-fail lie more than 100 ps apart at these points, and the push-out value is written. On a recovery table a slow control ramp releases the internal reset well before its 50 % crossing, so pass-fail accepts a release long after the clock edge while the output is already pushed out. A gap judges no shipped entry, so it is not a finding and is not ranked.

| corner | cell | arc | points | gap (ps) |
|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | RESET_B recovery_rising rise_constraint against CLK | 30 | 300.7 to 962.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | RESET_B recovery_rising rise_constraint against CLK | 55 | 162.6 to 1059.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__sdfrtp_1 | RESET_B recovery_rising rise_constraint against CLK | 44 | 176.2 to 987.1 |

## Plain netlist, beside the extracted findings

1426 shipped entries compared, 579 within the tolerance, 856 findings.

| corner | cell | arc | rule | action | findings | largest (ps) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | Y combinational rise_transition against A | value | re-characterise | 24 | +445.9 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | Y combinational cell_rise against A | value | re-characterise | 34 | +355.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | Q rising_edge rise_transition against CLK | value | re-characterise | 21 | +354.9 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational rise_transition against B | value | re-characterise | 27 | +310.9 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational rise_transition against A | value | re-characterise | 24 | +299.9 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | Q rising_edge cell_rise against CLK | value | re-characterise | 44 | +290.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational cell_rise against B | value | re-characterise | 36 | +240.9 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | X combinational rise_transition against A | value | re-characterise | 21 | +237.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational cell_rise against A | value | re-characterise | 33 | +232.2 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | X combinational cell_rise against A | value | re-characterise | 21 | +182.4 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | Q preset cell_rise against SET_B | value | re-characterise | 49 | +165.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | Q rising_edge rise_transition against CLK | value | re-characterise | 21 | +153.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | Q preset rise_transition against SET_B | value | re-characterise | 21 | +146.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | RESET_B min_pulse_width fall_constraint against RESET_B | value | re-characterise | 1 | +124.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | Q rising_edge cell_rise against CLK | value | re-characterise | 5 | +102.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational fall_transition against A | value | re-characterise | 12 | +79.9 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational fall_transition against B | value | re-characterise | 13 | +78.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B recovery_rising rise_constraint against CLK | value | re-characterise | 6 | +60.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | RESET_B recovery_rising rise_constraint against CLK | value | re-characterise | 7 | +60.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational cell_fall against A | value | re-characterise | 10 | +57.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | X combinational cell_fall against A | value | re-characterise | 13 | +57.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational cell_fall against B | value | re-characterise | 7 | +55.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B min_pulse_width fall_constraint against SET_B | value | re-characterise | 1 | +50.4 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | CLK min_pulse_width fall_constraint against CLK | value | re-characterise | 1 | +43.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | CLK min_pulse_width rise_constraint against CLK | value | re-characterise | 1 | +25.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B removal_rising rise_constraint against CLK | not monotonic | widen the margin | 4 | +26.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B recovery_rising rise_constraint against CLK | not monotonic | widen the margin | 5 | +20.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | Q rising_edge rise_transition against CLK | value | widen the margin | 28 | +19.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational cell_fall against B | value | widen the margin | 24 | +19.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational rise_transition against A | value | widen the margin | 22 | +19.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | Y combinational cell_rise against A | value | widen the margin | 15 | +19.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational cell_rise against B | value | widen the margin | 13 | +19.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B recovery_rising rise_constraint against CLK | value | widen the margin | 1 | +18.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | Y combinational rise_transition against A | value | widen the margin | 12 | +17.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational cell_rise against A | value | widen the margin | 16 | +16.4 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational rise_transition against B | value | widen the margin | 19 | +16.2 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | CLK min_pulse_width fall_constraint against CLK | value | widen the margin | 1 | +16.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational fall_transition against A | value | widen the margin | 30 | +15.2 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | X combinational rise_transition against A | value | widen the margin | 17 | +15.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational fall_transition against B | value | widen the margin | 26 | +14.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | X combinational cell_fall against A | value | widen the margin | 8 | +11.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | X combinational cell_rise against A | value | widen the margin | 5 | +11.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | Q preset rise_transition against SET_B | value | widen the margin | 28 | +10.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | RESET_B recovery_rising rise_constraint against CLK | value | widen the margin | 1 | +9.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational cell_fall against A | value | widen the margin | 17 | +8.9 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | Q clear fall_transition against RESET_B | value | widen the margin | 1 | +8.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | Q rising_edge rise_transition against CLK | value | widen the margin | 7 | +8.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | Q rising_edge fall_transition against CLK | value | widen the margin | 12 | +2.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | Q rising_edge fall_transition against CLK | value | re-characterise (pessimistic) | 14 | -68.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | Q clear fall_transition against RESET_B | value | re-characterise (pessimistic) | 22 | -68.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | Y combinational cell_fall against A | value | re-characterise (pessimistic) | 29 | -64.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B removal_rising rise_constraint against CLK | value | re-characterise (pessimistic) | 7 | -64.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | RESET_B removal_rising rise_constraint against CLK | value | re-characterise (pessimistic) | 2 | -51.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | Q rising_edge cell_rise against CLK | value | re-characterise (pessimistic) | 4 | -42.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | Y combinational fall_transition against A | value | re-characterise (pessimistic) | 8 | -15.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational cell_fall against A | value | re-characterise (pessimistic) | 2 | -8.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | X combinational cell_rise against A | value | re-characterise (pessimistic) | 1 | -6.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__nand2_1 | Y combinational cell_fall against B | value | re-characterise (pessimistic) | 1 | -4.2 |
| tt_025C_1v80 | sky130_fd_sc_hd__buf_1 | X combinational fall_transition against A | value | re-characterise (pessimistic) | 1 | -2.3 |

Criterion gaps, points of each table:

Push-out and pass-fail lie more than 100 ps apart at these points, and the push-out value is written. On a recovery table a slow control ramp releases the internal reset well before its 50 % crossing, so pass-fail accepts a release long after the clock edge while the output is already pushed out. A gap judges no shipped entry, so it is not a finding and is not ranked.

| corner | cell | arc | points | gap (ps) |
|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | RESET_B recovery_rising rise_constraint against CLK | 40 | 159.8 to 948.9 |
