# Findings summary

Made by `make findings`. Each row gathers the findings of one arc, rule and action; the largest size is the largest error in ps, or for a table that turns the margin to its envelope. The full ranked list is build/reports/findings.md.

## Extracted netlist

216 shipped entries compared, 88 within the tolerance, 161 findings.

| corner | cell | arc | rule | action | findings | largest (ps) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | Q preset cell_fall,cell_rise,fall_transition,rise_transition against SET_B | wrong arc | re-characterise | 1 |  |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | Q_N clear cell_fall,cell_rise,fall_transition,rise_transition against SET_B | wrong arc | re-characterise | 1 |  |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | Q clear cell_fall,cell_rise,fall_transition,rise_transition against RESET_B | wrong arc | re-characterise | 1 |  |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | RESET_B removal_falling rise_constraint against CLK_N | value | re-characterise | 9 | +125.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | RESET_B min_pulse_width fall_constraint against RESET_B | value | re-characterise | 1 | +116.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__sdfrtp_1 | RESET_B min_pulse_width fall_constraint against RESET_B | value | re-characterise | 1 | +110.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__sdfrtp_1 | RESET_B recovery_rising rise_constraint against CLK | value | re-characterise | 9 | +99.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | RESET_B recovery_rising rise_constraint against CLK | value | re-characterise | 9 | +94.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | RESET_B removal_falling rise_constraint against GATE | value | re-characterise | 5 | +71.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | SET_B removal_falling rise_constraint against CLK_N | value | re-characterise | 6 | +70.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | RESET_B recovery_rising rise_constraint against CLK | value | re-characterise | 4 | +45.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | RESET_B non_seq_hold_rising rise_constraint against SET_B | value | re-characterise | 2 | +39.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | SET_B non_seq_setup_rising rise_constraint against RESET_B | value | re-characterise | 2 | +39.4 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | CLK min_pulse_width fall_constraint against CLK | value | re-characterise | 1 | +26.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | CLK min_pulse_width fall_constraint against CLK | value | re-characterise | 1 | +24.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | CLK min_pulse_width fall_constraint against CLK | value | re-characterise | 1 | +23.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | RESET_B min_pulse_width fall_constraint against RESET_B | value | re-characterise | 1 | +22.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | CLK_N min_pulse_width rise_constraint against CLK_N | value | re-characterise | 1 | +20.4 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | RESET_B non_seq_hold_rising rise_constraint against SET_B | not monotonic | widen the margin | 6 | +40.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | RESET_B non_seq_setup_rising rise_constraint against SET_B | not monotonic | widen the margin | 5 | +38.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B removal_rising rise_constraint against CLK | not monotonic | widen the margin | 7 | +26.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B recovery_rising rise_constraint against CLK | not monotonic | widen the margin | 5 | +20.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | SET_B recovery_falling rise_constraint against CLK_N | value | widen the margin | 1 | +18.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | CLK_N min_pulse_width fall_constraint against CLK_N | value | widen the margin | 1 | +17.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B min_pulse_width fall_constraint against SET_B | value | widen the margin | 1 | +16.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | GATE min_pulse_width rise_constraint against GATE | value | widen the margin | 1 | +13.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | RESET_B removal_falling rise_constraint against GATE | value | widen the margin | 2 | +13.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | RESET_B min_pulse_width fall_constraint against RESET_B | value | widen the margin | 1 | +12.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B removal_rising rise_constraint against CLK | value | widen the margin | 3 | +12.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | RESET_B non_seq_hold_rising rise_constraint against SET_B | value | widen the margin | 2 | +11.9 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | SET_B non_seq_setup_rising rise_constraint against RESET_B | value | widen the margin | 2 | +11.9 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | RESET_B recovery_falling rise_constraint against GATE | not monotonic | widen the margin | 4 | +11.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | RESET_B recovery_rising rise_constraint against CLK | value | widen the margin | 1 | +10.4 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | RESET_B removal_falling rise_constraint against GATE | not monotonic | widen the margin | 3 | +10.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | RESET_B recovery_falling rise_constraint against GATE | value | widen the margin | 1 | +9.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__sdfrtp_1 | CLK min_pulse_width rise_constraint against CLK | value | widen the margin | 1 | +9.2 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | SET_B removal_falling rise_constraint against CLK_N | value | widen the margin | 3 | +8.4 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | RESET_B recovery_falling rise_constraint against CLK_N | value | re-characterise (pessimistic) | 8 | -112.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | SET_B recovery_falling rise_constraint against CLK_N | value | re-characterise (pessimistic) | 8 | -74.2 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | RESET_B recovery_falling rise_constraint against GATE | value | re-characterise (pessimistic) | 7 | -59.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | RESET_B removal_rising rise_constraint against CLK | value | re-characterise (pessimistic) | 4 | -55.9 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | RESET_B removal_rising rise_constraint against CLK | value | re-characterise (pessimistic) | 4 | -55.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | SET_B non_seq_hold_rising rise_constraint against RESET_B | value | re-characterise (pessimistic) | 6 | -48.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | RESET_B non_seq_setup_rising rise_constraint against SET_B | value | re-characterise (pessimistic) | 6 | -47.9 |
| tt_025C_1v80 | sky130_fd_sc_hd__sdfrtp_1 | RESET_B removal_rising rise_constraint against CLK | value | re-characterise (pessimistic) | 3 | -31.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | SET_B non_seq_setup_rising rise_constraint against RESET_B | value | re-characterise (pessimistic) | 2 | -22.2 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | RESET_B non_seq_hold_rising rise_constraint against SET_B | value | re-characterise (pessimistic) | 2 | -21.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B recovery_rising rise_constraint against CLK | value | re-characterise (pessimistic) | 3 | -11.4 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | RESET_B removal_falling rise_constraint against GATE | value | re-characterise (pessimistic) | 1 | -7.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | RESET_B min_pulse_width fall_constraint against RESET_B | value | re-characterise (pessimistic) | 1 | -6.6 |

Criterion gaps, points of each table:

Push-out and pass-fail lie more than 100 ps apart at these points. A slow control ramp releases the internal reset well before its 50 % crossing, so pass-fail accepts a release long after the clock edge while the output is already pushed out, and the push-out value is written. A gap judges no shipped entry, so it is not a finding and is not ranked.

| corner | cell | arc | points | gap (ps) |
|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | RESET_B recovery_rising rise_constraint against CLK | 30 | 301.0 to 961.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__sdfrtp_1 | RESET_B recovery_rising rise_constraint against CLK | 44 | 176.0 to 987.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | RESET_B recovery_falling rise_constraint against CLK_N | 56 | 128.1 to 177.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | RESET_B recovery_rising rise_constraint against CLK | 55 | 162.6 to 1059.1 |

## Plain netlist, beside the extracted findings

216 shipped entries compared, 79 within the tolerance, 165 findings.

| corner | cell | arc | rule | action | findings | largest (ps) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | Q preset cell_fall,cell_rise,fall_transition,rise_transition against SET_B | wrong arc | re-characterise | 1 |  |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | Q_N clear cell_fall,cell_rise,fall_transition,rise_transition against SET_B | wrong arc | re-characterise | 1 |  |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | Q clear cell_fall,cell_rise,fall_transition,rise_transition against RESET_B | wrong arc | re-characterise | 1 |  |
| tt_025C_1v80 | sky130_fd_sc_hd__sdfrtp_1 | RESET_B min_pulse_width fall_constraint against RESET_B | value | re-characterise | 1 | +126.2 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | RESET_B min_pulse_width fall_constraint against RESET_B | value | re-characterise | 1 | +124.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | RESET_B removal_falling rise_constraint against CLK_N | value | re-characterise | 8 | +111.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | SET_B non_seq_setup_rising rise_constraint against RESET_B | value | re-characterise | 6 | +84.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | RESET_B non_seq_hold_rising rise_constraint against SET_B | value | re-characterise | 6 | +84.2 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | RESET_B removal_falling rise_constraint against GATE | value | re-characterise | 5 | +80.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | SET_B removal_falling rise_constraint against CLK_N | value | re-characterise | 3 | +66.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | SET_B recovery_falling rise_constraint against CLK_N | value | re-characterise | 2 | +63.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__sdfrtp_1 | RESET_B recovery_rising rise_constraint against CLK | value | re-characterise | 7 | +61.9 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B recovery_rising rise_constraint against CLK | value | re-characterise | 6 | +60.2 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | RESET_B recovery_rising rise_constraint against CLK | value | re-characterise | 7 | +60.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B min_pulse_width fall_constraint against SET_B | value | re-characterise | 1 | +50.4 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | RESET_B recovery_rising rise_constraint against CLK | value | re-characterise | 1 | +44.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | CLK min_pulse_width fall_constraint against CLK | value | re-characterise | 1 | +43.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | GATE min_pulse_width rise_constraint against GATE | value | re-characterise | 1 | +35.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__sdfrtp_1 | CLK min_pulse_width rise_constraint against CLK | value | re-characterise | 1 | +33.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | CLK_N min_pulse_width fall_constraint against CLK_N | value | re-characterise | 1 | +32.4 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | CLK min_pulse_width rise_constraint against CLK | value | re-characterise | 1 | +25.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | CLK_N min_pulse_width rise_constraint against CLK_N | value | re-characterise | 1 | +23.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | CLK min_pulse_width rise_constraint against CLK | value | re-characterise | 1 | +21.9 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | SET_B min_pulse_width fall_constraint against SET_B | value | re-characterise | 1 | +20.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | RESET_B recovery_falling rise_constraint against GATE | value | re-characterise | 1 | +20.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | RESET_B non_seq_setup_rising rise_constraint against SET_B | not monotonic | widen the margin | 5 | +43.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | RESET_B non_seq_hold_rising rise_constraint against SET_B | not monotonic | widen the margin | 5 | +41.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B removal_rising rise_constraint against CLK | not monotonic | widen the margin | 4 | +26.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | RESET_B non_seq_hold_rising rise_constraint against SET_B | value | widen the margin | 1 | +20.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | SET_B non_seq_setup_rising rise_constraint against RESET_B | value | widen the margin | 1 | +20.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B recovery_rising rise_constraint against CLK | not monotonic | widen the margin | 5 | +20.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | SET_B removal_falling rise_constraint against CLK_N | value | widen the margin | 2 | +19.4 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B recovery_rising rise_constraint against CLK | value | widen the margin | 1 | +17.9 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | RESET_B min_pulse_width fall_constraint against RESET_B | value | widen the margin | 1 | +17.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | RESET_B recovery_falling rise_constraint against CLK_N | value | widen the margin | 1 | +16.2 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | CLK min_pulse_width fall_constraint against CLK | value | widen the margin | 1 | +16.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | SET_B recovery_falling rise_constraint against CLK_N | value | widen the margin | 1 | +13.4 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | CLK min_pulse_width fall_constraint against CLK | value | widen the margin | 1 | +12.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | RESET_B recovery_falling rise_constraint against GATE | not monotonic | widen the margin | 3 | +11.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__sdfrtp_1 | RESET_B recovery_rising rise_constraint against CLK | value | widen the margin | 2 | +10.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | RESET_B removal_falling rise_constraint against GATE | not monotonic | widen the margin | 3 | +10.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | RESET_B recovery_rising rise_constraint against CLK | value | widen the margin | 1 | +9.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | RESET_B removal_falling rise_constraint against GATE | value | widen the margin | 1 | +8.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | RESET_B removal_falling rise_constraint against CLK_N | value | widen the margin | 1 | +6.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | RESET_B recovery_falling rise_constraint against GATE | value | widen the margin | 1 | +4.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | RESET_B recovery_falling rise_constraint against CLK_N | value | re-characterise (pessimistic) | 6 | -114.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | RESET_B non_seq_setup_rising rise_constraint against SET_B | value | re-characterise (pessimistic) | 9 | -103.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | SET_B non_seq_hold_rising rise_constraint against RESET_B | value | re-characterise (pessimistic) | 9 | -103.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | SET_B recovery_falling rise_constraint against CLK_N | value | re-characterise (pessimistic) | 4 | -68.7 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | RESET_B recovery_falling rise_constraint against GATE | value | re-characterise (pessimistic) | 6 | -65.6 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfstp_2 | SET_B removal_rising rise_constraint against CLK | value | re-characterise (pessimistic) | 7 | -64.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | RESET_B removal_rising rise_constraint against CLK | value | re-characterise (pessimistic) | 3 | -51.9 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | RESET_B removal_rising rise_constraint against CLK | value | re-characterise (pessimistic) | 2 | -51.4 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | RESET_B recovery_rising rise_constraint against CLK | value | re-characterise (pessimistic) | 5 | -48.4 |
| tt_025C_1v80 | sky130_fd_sc_hd__sdfrtp_1 | RESET_B removal_rising rise_constraint against CLK | value | re-characterise (pessimistic) | 1 | -39.4 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | SET_B removal_falling rise_constraint against CLK_N | value | re-characterise (pessimistic) | 3 | -28.1 |
| tt_025C_1v80 | sky130_fd_sc_hd__dlrtp_1 | RESET_B removal_falling rise_constraint against GATE | value | re-characterise (pessimistic) | 2 | -17.3 |
| tt_025C_1v80 | sky130_fd_sc_hd__sdfrtp_1 | CLK min_pulse_width fall_constraint against CLK | value | re-characterise (pessimistic) | 1 | -17.1 |

Criterion gaps, points of each table:

Push-out and pass-fail lie more than 100 ps apart at these points. A slow control ramp releases the internal reset well before its 50 % crossing, so pass-fail accepts a release long after the clock edge while the output is already pushed out, and the push-out value is written. A gap judges no shipped entry, so it is not a finding and is not ranked.

| corner | cell | arc | points | gap (ps) |
|---|---|---|---|---|
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_1 | RESET_B recovery_rising rise_constraint against CLK | 40 | 159.7 to 948.8 |
| tt_025C_1v80 | sky130_fd_sc_hd__sdfrtp_1 | RESET_B recovery_rising rise_constraint against CLK | 44 | 173.0 to 972.0 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfbbn_1 | RESET_B recovery_falling rise_constraint against CLK_N | 64 | 119.3 to 173.5 |
| tt_025C_1v80 | sky130_fd_sc_hd__dfrtp_4 | RESET_B recovery_rising rise_constraint against CLK | 50 | 152.0 to 1043.4 |
