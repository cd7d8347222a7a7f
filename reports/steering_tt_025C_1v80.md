# Steering states

`python -m ebpulse.qa.steering build/results/tt_025C_1v80/*/*.json` read 18 results files:

- `build/results/tt_025C_1v80/extracted/sky130_fd_sc_hd__buf_1.json`
- `build/results/tt_025C_1v80/extracted/sky130_fd_sc_hd__dfbbn_1.json`
- `build/results/tt_025C_1v80/extracted/sky130_fd_sc_hd__dfrtp_1.json`
- `build/results/tt_025C_1v80/extracted/sky130_fd_sc_hd__dfrtp_4.json`
- `build/results/tt_025C_1v80/extracted/sky130_fd_sc_hd__dfstp_2.json`
- `build/results/tt_025C_1v80/extracted/sky130_fd_sc_hd__dlrtp_1.json`
- `build/results/tt_025C_1v80/extracted/sky130_fd_sc_hd__inv_1.json`
- `build/results/tt_025C_1v80/extracted/sky130_fd_sc_hd__nand2_1.json`
- `build/results/tt_025C_1v80/extracted/sky130_fd_sc_hd__sdfrtp_1.json`
- `build/results/tt_025C_1v80/plain/sky130_fd_sc_hd__buf_1.json`
- `build/results/tt_025C_1v80/plain/sky130_fd_sc_hd__dfbbn_1.json`
- `build/results/tt_025C_1v80/plain/sky130_fd_sc_hd__dfrtp_1.json`
- `build/results/tt_025C_1v80/plain/sky130_fd_sc_hd__dfrtp_4.json`
- `build/results/tt_025C_1v80/plain/sky130_fd_sc_hd__dfstp_2.json`
- `build/results/tt_025C_1v80/plain/sky130_fd_sc_hd__dlrtp_1.json`
- `build/results/tt_025C_1v80/plain/sky130_fd_sc_hd__inv_1.json`
- `build/results/tt_025C_1v80/plain/sky130_fd_sc_hd__nand2_1.json`
- `build/results/tt_025C_1v80/plain/sky130_fd_sc_hd__sdfrtp_1.json`

## Method

One Liberty value covers every steering state that an arc allows, so each state is searched at each point and the largest value is written. The study asks which states a table could leave out. Every state is measured at the corners of the shipped grid, the four ends of a two-axis table and the two ends of a pulse table. A state is kept where at one corner or more it lies within 20 ps of that corner's worst state.

Each state of a point is searched on its own, from its own start, so the reduced table is read from the full run: at each point, the largest value of the kept states. The difference is the full value minus the reduced one. A table may adopt the reduction where the difference is nil at every point and every state was found. The searches skipped are those of the dropped states at every point but the corners, each counted as its pass-fail and push-out simulations plus the reference run where the state ran one.

The reduced run is taken to measure the full run's grid. A refinement round or bend search that would join other points with fewer states is not modelled, and the unseen points, where every state is measured, are left out.

## Tables

| netlist | cell | table | status | states measured | states kept | points | largest difference (ps) | at | searches skipped | simulations skipped | may adopt |
|---|---|---|---|---|---|---|---|---|---|---|---|
| extracted | sky130_fd_sc_hd__dfbbn_1 | RESET_B against SET_B, non_seq_setup_rising rise_constraint | measured | CLK_N=0 D=0, CLK_N=0 D=1, CLK_N=1 D=0, CLK_N=1 D=1 | CLK_N=0 D=0, CLK_N=0 D=1 | 20 | nil |  | 32 | 357 | yes |
| extracted | sky130_fd_sc_hd__dfbbn_1 | RESET_B against SET_B, non_seq_hold_rising rise_constraint | measured | CLK_N=0 D=0, CLK_N=0 D=1, CLK_N=1 D=0, CLK_N=1 D=1 | CLK_N=1 D=0, CLK_N=1 D=1 | 20 | nil |  | 32 | 352 | yes |
| extracted | sky130_fd_sc_hd__dfbbn_1 | SET_B against RESET_B, non_seq_setup_rising rise_constraint | measured | CLK_N=0 D=0, CLK_N=0 D=1, CLK_N=1 D=0, CLK_N=1 D=1 | CLK_N=1 D=0, CLK_N=1 D=1 | 20 | nil |  | 32 | 338 | yes |
| extracted | sky130_fd_sc_hd__dfbbn_1 | SET_B against RESET_B, non_seq_hold_rising rise_constraint | measured | CLK_N=0 D=0, CLK_N=0 D=1, CLK_N=1 D=0, CLK_N=1 D=1 | CLK_N=0 D=0, CLK_N=0 D=1 | 20 | nil |  | 32 | 342 | yes |
| extracted | sky130_fd_sc_hd__dfbbn_1 | CLK_N against CLK_N, min_pulse_width rise_constraint | measured | D=0, D=1 | D=0, D=1 | 6 | nil |  | 0 | 0 | yes |
| extracted | sky130_fd_sc_hd__dfbbn_1 | CLK_N against CLK_N, min_pulse_width fall_constraint | measured | D=0, D=1 | D=0, D=1 | 6 | nil |  | 0 | 0 | yes |
| extracted | sky130_fd_sc_hd__dfbbn_1 | RESET_B against RESET_B, min_pulse_width rise_constraint | unconstrained | CLK_N=0 D=1, CLK_N=1 D=1 | CLK_N=0 D=1, CLK_N=1 D=1 | 3 | nil |  | 0 | 0 | yes |
| extracted | sky130_fd_sc_hd__dfbbn_1 | RESET_B against RESET_B, min_pulse_width fall_constraint | measured | CLK_N=0 D=1, CLK_N=1 D=1 | CLK_N=0 D=1, CLK_N=1 D=1 | 7 | nil |  | 0 | 0 | yes |
| extracted | sky130_fd_sc_hd__dfbbn_1 | SET_B against SET_B, min_pulse_width rise_constraint | unconstrained | CLK_N=0 D=0, CLK_N=1 D=0 | CLK_N=0 D=0, CLK_N=1 D=0 | 3 | nil |  | 0 | 0 | yes |
| extracted | sky130_fd_sc_hd__dfbbn_1 | SET_B against SET_B, min_pulse_width fall_constraint | measured | CLK_N=0 D=0, CLK_N=1 D=0 | CLK_N=0 D=0, CLK_N=1 D=0 | 7 | nil |  | 0 | 0 | yes |
| extracted | sky130_fd_sc_hd__dfrtp_1 | CLK against CLK, min_pulse_width rise_constraint | measured | D=0, D=1 | D=0, D=1 | 6 | nil |  | 0 | 0 | yes |
| extracted | sky130_fd_sc_hd__dfrtp_1 | CLK against CLK, min_pulse_width fall_constraint | measured | D=0, D=1 | D=0, D=1 | 7 | nil |  | 0 | 0 | yes |
| extracted | sky130_fd_sc_hd__dfrtp_1 | RESET_B against RESET_B, min_pulse_width rise_constraint | unconstrained | CLK=0 D=1, CLK=1 D=1 | CLK=0 D=1, CLK=1 D=1 | 3 | nil |  | 0 | 0 | yes |
| extracted | sky130_fd_sc_hd__dfrtp_1 | RESET_B against RESET_B, min_pulse_width fall_constraint | measured | CLK=0 D=1, CLK=1 D=1 | CLK=0 D=1, CLK=1 D=1 | 6 | nil |  | 0 | 0 | yes |
| extracted | sky130_fd_sc_hd__dfrtp_4 | CLK against CLK, min_pulse_width rise_constraint | measured | D=0, D=1 | D=0, D=1 | 6 | nil |  | 0 | 0 | yes |
| extracted | sky130_fd_sc_hd__dfrtp_4 | CLK against CLK, min_pulse_width fall_constraint | measured | D=0, D=1 | D=0, D=1 | 7 | nil |  | 0 | 0 | yes |
| extracted | sky130_fd_sc_hd__dfrtp_4 | RESET_B against RESET_B, min_pulse_width rise_constraint | unconstrained | CLK=0 D=1, CLK=1 D=1 | CLK=0 D=1, CLK=1 D=1 | 3 | nil |  | 0 | 0 | yes |
| extracted | sky130_fd_sc_hd__dfrtp_4 | RESET_B against RESET_B, min_pulse_width fall_constraint | measured | CLK=0 D=1, CLK=1 D=1 | CLK=0 D=1, CLK=1 D=1 | 6 | nil |  | 0 | 0 | yes |
| extracted | sky130_fd_sc_hd__dfstp_2 | CLK against CLK, min_pulse_width rise_constraint | measured | D=0, D=1 | D=0, D=1 | 6 | nil |  | 0 | 0 | yes |
| extracted | sky130_fd_sc_hd__dfstp_2 | CLK against CLK, min_pulse_width fall_constraint | measured | D=0, D=1 | D=0, D=1 | 7 | nil |  | 0 | 0 | yes |
| extracted | sky130_fd_sc_hd__dfstp_2 | SET_B against SET_B, min_pulse_width rise_constraint | unconstrained | CLK=0 D=0, CLK=1 D=0 | CLK=0 D=0, CLK=1 D=0 | 3 | nil |  | 0 | 0 | yes |
| extracted | sky130_fd_sc_hd__dfstp_2 | SET_B against SET_B, min_pulse_width fall_constraint | measured | CLK=0 D=0, CLK=1 D=0 | CLK=0 D=0, CLK=1 D=0 | 6 | nil |  | 0 | 0 | yes |
| extracted | sky130_fd_sc_hd__dlrtp_1 | GATE against GATE, min_pulse_width rise_constraint | measured | D=0, D=1 | D=0, D=1 | 6 | nil |  | 0 | 0 | yes |
| extracted | sky130_fd_sc_hd__dlrtp_1 | GATE against GATE, min_pulse_width fall_constraint | unconstrained | D=0, D=1 | D=0, D=1 | 3 | nil |  | 0 | 0 | yes |
| extracted | sky130_fd_sc_hd__dlrtp_1 | RESET_B against RESET_B, min_pulse_width rise_constraint | unconstrained | D=0, D=1 | D=0, D=1 | 3 | nil |  | 0 | 0 | yes |
| extracted | sky130_fd_sc_hd__dlrtp_1 | RESET_B against RESET_B, min_pulse_width fall_constraint | measured | D=0, D=1 | D=0, D=1 | 6 | nil |  | 0 | 0 | yes |
| extracted | sky130_fd_sc_hd__sdfrtp_1 | RESET_B against CLK, recovery_rising rise_constraint | measured | D=0 SCD=1 SCE=1, D=1 SCD=0 SCE=0, D=1 SCD=1 SCE=0, D=1 SCD=1 SCE=1 | D=0 SCD=1 SCE=1, D=1 SCD=0 SCE=0, D=1 SCD=1 SCE=0, D=1 SCD=1 SCE=1 | 55 | nil |  | 0 | 0 | yes |
| extracted | sky130_fd_sc_hd__sdfrtp_1 | RESET_B against CLK, removal_rising rise_constraint | measured | D=0 SCD=1 SCE=1, D=1 SCD=0 SCE=0, D=1 SCD=1 SCE=0, D=1 SCD=1 SCE=1 | D=0 SCD=1 SCE=1, D=1 SCD=0 SCE=0, D=1 SCD=1 SCE=0, D=1 SCD=1 SCE=1 | 12 | nil |  | 0 | 0 | yes |
| extracted | sky130_fd_sc_hd__sdfrtp_1 | CLK against CLK, min_pulse_width rise_constraint | measured | D=0 SCD=0 SCE=0, D=0 SCD=0 SCE=1, D=0 SCD=1 SCE=0, D=1 SCD=0 SCE=1, D=0 SCD=1 SCE=1, D=1 SCD=0 SCE=0, D=1 SCD=1 SCE=0, D=1 SCD=1 SCE=1 | D=0 SCD=0 SCE=0, D=0 SCD=0 SCE=1, D=0 SCD=1 SCE=0, D=1 SCD=0 SCE=1, D=0 SCD=1 SCE=1, D=1 SCD=0 SCE=0, D=1 SCD=1 SCE=0, D=1 SCD=1 SCE=1 | 6 | nil |  | 0 | 0 | yes |
| extracted | sky130_fd_sc_hd__sdfrtp_1 | CLK against CLK, min_pulse_width fall_constraint | measured | D=0 SCD=0 SCE=0, D=0 SCD=0 SCE=1, D=0 SCD=1 SCE=0, D=1 SCD=0 SCE=1, D=0 SCD=1 SCE=1, D=1 SCD=0 SCE=0, D=1 SCD=1 SCE=0, D=1 SCD=1 SCE=1 | D=0 SCD=0 SCE=0, D=0 SCD=0 SCE=1, D=0 SCD=1 SCE=0, D=1 SCD=0 SCE=1, D=0 SCD=1 SCE=1, D=1 SCD=0 SCE=0, D=1 SCD=1 SCE=0, D=1 SCD=1 SCE=1 | 6 | nil |  | 0 | 0 | yes |
| extracted | sky130_fd_sc_hd__sdfrtp_1 | RESET_B against RESET_B, min_pulse_width rise_constraint | unconstrained | CLK=0 D=1 SCD=1 SCE=1, CLK=1 D=1 SCD=1 SCE=1 | CLK=0 D=1 SCD=1 SCE=1, CLK=1 D=1 SCD=1 SCE=1 | 3 | nil |  | 0 | 0 | yes |
| extracted | sky130_fd_sc_hd__sdfrtp_1 | RESET_B against RESET_B, min_pulse_width fall_constraint | measured | CLK=0 D=1 SCD=1 SCE=1, CLK=1 D=1 SCD=1 SCE=1 | CLK=0 D=1 SCD=1 SCE=1, CLK=1 D=1 SCD=1 SCE=1 | 6 | nil |  | 0 | 0 | yes |
| plain | sky130_fd_sc_hd__dfbbn_1 | RESET_B against SET_B, non_seq_setup_rising rise_constraint | measured | CLK_N=0 D=0, CLK_N=0 D=1, CLK_N=1 D=0, CLK_N=1 D=1 | CLK_N=0 D=0, CLK_N=0 D=1 | 24 | nil |  | 40 | 419 | yes |
| plain | sky130_fd_sc_hd__dfbbn_1 | RESET_B against SET_B, non_seq_hold_rising rise_constraint | measured | CLK_N=0 D=0, CLK_N=0 D=1, CLK_N=1 D=0, CLK_N=1 D=1 | CLK_N=1 D=0, CLK_N=1 D=1 | 15 | nil |  | 22 | 252 | yes |
| plain | sky130_fd_sc_hd__dfbbn_1 | SET_B against RESET_B, non_seq_setup_rising rise_constraint | measured | CLK_N=0 D=0, CLK_N=0 D=1, CLK_N=1 D=0, CLK_N=1 D=1 | CLK_N=1 D=0, CLK_N=1 D=1 | 15 | nil |  | 22 | 246 | yes |
| plain | sky130_fd_sc_hd__dfbbn_1 | SET_B against RESET_B, non_seq_hold_rising rise_constraint | measured | CLK_N=0 D=0, CLK_N=0 D=1, CLK_N=1 D=0, CLK_N=1 D=1 | CLK_N=0 D=0, CLK_N=0 D=1 | 24 | nil |  | 40 | 416 | yes |
| plain | sky130_fd_sc_hd__dfbbn_1 | CLK_N against CLK_N, min_pulse_width rise_constraint | measured | D=0, D=1 | D=0, D=1 | 6 | nil |  | 0 | 0 | yes |
| plain | sky130_fd_sc_hd__dfbbn_1 | CLK_N against CLK_N, min_pulse_width fall_constraint | measured | D=0, D=1 | D=0, D=1 | 6 | nil |  | 0 | 0 | yes |
| plain | sky130_fd_sc_hd__dfbbn_1 | RESET_B against RESET_B, min_pulse_width rise_constraint | unconstrained | CLK_N=0 D=1, CLK_N=1 D=1 | CLK_N=0 D=1, CLK_N=1 D=1 | 3 | nil |  | 0 | 0 | yes |
| plain | sky130_fd_sc_hd__dfbbn_1 | RESET_B against RESET_B, min_pulse_width fall_constraint | measured | CLK_N=0 D=1, CLK_N=1 D=1 | CLK_N=0 D=1, CLK_N=1 D=1 | 6 | nil |  | 0 | 0 | yes |
| plain | sky130_fd_sc_hd__dfbbn_1 | SET_B against SET_B, min_pulse_width rise_constraint | unconstrained | CLK_N=0 D=0, CLK_N=1 D=0 | CLK_N=0 D=0, CLK_N=1 D=0 | 3 | nil |  | 0 | 0 | yes |
| plain | sky130_fd_sc_hd__dfbbn_1 | SET_B against SET_B, min_pulse_width fall_constraint | measured | CLK_N=0 D=0, CLK_N=1 D=0 | CLK_N=0 D=0, CLK_N=1 D=0 | 7 | nil |  | 0 | 0 | yes |
| plain | sky130_fd_sc_hd__dfrtp_1 | CLK against CLK, min_pulse_width rise_constraint | measured | D=0, D=1 | D=0, D=1 | 6 | nil |  | 0 | 0 | yes |
| plain | sky130_fd_sc_hd__dfrtp_1 | CLK against CLK, min_pulse_width fall_constraint | measured | D=0, D=1 | D=0, D=1 | 7 | nil |  | 0 | 0 | yes |
| plain | sky130_fd_sc_hd__dfrtp_1 | RESET_B against RESET_B, min_pulse_width rise_constraint | unconstrained | CLK=0 D=1, CLK=1 D=1 | CLK=0 D=1, CLK=1 D=1 | 3 | nil |  | 0 | 0 | yes |
| plain | sky130_fd_sc_hd__dfrtp_1 | RESET_B against RESET_B, min_pulse_width fall_constraint | measured | CLK=0 D=1, CLK=1 D=1 | CLK=0 D=1, CLK=1 D=1 | 6 | nil |  | 0 | 0 | yes |
| plain | sky130_fd_sc_hd__dfrtp_4 | CLK against CLK, min_pulse_width rise_constraint | measured | D=0, D=1 | D=0, D=1 | 6 | nil |  | 0 | 0 | yes |
| plain | sky130_fd_sc_hd__dfrtp_4 | CLK against CLK, min_pulse_width fall_constraint | measured | D=0, D=1 | D=0, D=1 | 7 | nil |  | 0 | 0 | yes |
| plain | sky130_fd_sc_hd__dfrtp_4 | RESET_B against RESET_B, min_pulse_width rise_constraint | unconstrained | CLK=0 D=1, CLK=1 D=1 | CLK=0 D=1, CLK=1 D=1 | 3 | nil |  | 0 | 0 | yes |
| plain | sky130_fd_sc_hd__dfrtp_4 | RESET_B against RESET_B, min_pulse_width fall_constraint | measured | CLK=0 D=1, CLK=1 D=1 | CLK=0 D=1, CLK=1 D=1 | 6 | nil |  | 0 | 0 | yes |
| plain | sky130_fd_sc_hd__dfstp_2 | CLK against CLK, min_pulse_width rise_constraint | measured | D=0, D=1 | D=0, D=1 | 6 | nil |  | 0 | 0 | yes |
| plain | sky130_fd_sc_hd__dfstp_2 | CLK against CLK, min_pulse_width fall_constraint | measured | D=0, D=1 | D=0, D=1 | 7 | nil |  | 0 | 0 | yes |
| plain | sky130_fd_sc_hd__dfstp_2 | SET_B against SET_B, min_pulse_width rise_constraint | unconstrained | CLK=0 D=0, CLK=1 D=0 | CLK=0 D=0, CLK=1 D=0 | 3 | nil |  | 0 | 0 | yes |
| plain | sky130_fd_sc_hd__dfstp_2 | SET_B against SET_B, min_pulse_width fall_constraint | measured | CLK=0 D=0, CLK=1 D=0 | CLK=0 D=0, CLK=1 D=0 | 6 | nil |  | 0 | 0 | yes |
| plain | sky130_fd_sc_hd__dlrtp_1 | GATE against GATE, min_pulse_width rise_constraint | measured | D=0, D=1 | D=0, D=1 | 6 | nil |  | 0 | 0 | yes |
| plain | sky130_fd_sc_hd__dlrtp_1 | GATE against GATE, min_pulse_width fall_constraint | unconstrained | D=0, D=1 | D=0, D=1 | 3 | nil |  | 0 | 0 | yes |
| plain | sky130_fd_sc_hd__dlrtp_1 | RESET_B against RESET_B, min_pulse_width rise_constraint | unconstrained | D=0, D=1 | D=0, D=1 | 3 | nil |  | 0 | 0 | yes |
| plain | sky130_fd_sc_hd__dlrtp_1 | RESET_B against RESET_B, min_pulse_width fall_constraint | measured | D=0, D=1 | D=0, D=1 | 6 | nil |  | 0 | 0 | yes |
| plain | sky130_fd_sc_hd__sdfrtp_1 | RESET_B against CLK, recovery_rising rise_constraint | measured | D=0 SCD=1 SCE=1, D=1 SCD=0 SCE=0, D=1 SCD=1 SCE=0, D=1 SCD=1 SCE=1 | D=0 SCD=1 SCE=1, D=1 SCD=0 SCE=0, D=1 SCD=1 SCE=0, D=1 SCD=1 SCE=1 | 55 | nil |  | 0 | 0 | yes |
| plain | sky130_fd_sc_hd__sdfrtp_1 | RESET_B against CLK, removal_rising rise_constraint | measured | D=0 SCD=1 SCE=1, D=1 SCD=0 SCE=0, D=1 SCD=1 SCE=0, D=1 SCD=1 SCE=1 | D=0 SCD=1 SCE=1, D=1 SCD=0 SCE=0, D=1 SCD=1 SCE=0, D=1 SCD=1 SCE=1 | 12 | nil |  | 0 | 0 | yes |
| plain | sky130_fd_sc_hd__sdfrtp_1 | CLK against CLK, min_pulse_width rise_constraint | measured | D=0 SCD=0 SCE=0, D=0 SCD=0 SCE=1, D=0 SCD=1 SCE=0, D=1 SCD=0 SCE=1, D=0 SCD=1 SCE=1, D=1 SCD=0 SCE=0, D=1 SCD=1 SCE=0, D=1 SCD=1 SCE=1 | D=0 SCD=0 SCE=0, D=0 SCD=0 SCE=1, D=0 SCD=1 SCE=0, D=1 SCD=0 SCE=1, D=0 SCD=1 SCE=1, D=1 SCD=0 SCE=0, D=1 SCD=1 SCE=0, D=1 SCD=1 SCE=1 | 6 | nil |  | 0 | 0 | yes |
| plain | sky130_fd_sc_hd__sdfrtp_1 | CLK against CLK, min_pulse_width fall_constraint | measured | D=0 SCD=0 SCE=0, D=0 SCD=0 SCE=1, D=0 SCD=1 SCE=0, D=1 SCD=0 SCE=1, D=0 SCD=1 SCE=1, D=1 SCD=0 SCE=0, D=1 SCD=1 SCE=0, D=1 SCD=1 SCE=1 | D=0 SCD=0 SCE=0, D=0 SCD=0 SCE=1, D=0 SCD=1 SCE=0, D=1 SCD=0 SCE=1, D=0 SCD=1 SCE=1, D=1 SCD=0 SCE=0, D=1 SCD=1 SCE=0, D=1 SCD=1 SCE=1 | 6 | nil |  | 0 | 0 | yes |
| plain | sky130_fd_sc_hd__sdfrtp_1 | RESET_B against RESET_B, min_pulse_width rise_constraint | unconstrained | CLK=0 D=1 SCD=1 SCE=1, CLK=1 D=1 SCD=1 SCE=1 | CLK=0 D=1 SCD=1 SCE=1, CLK=1 D=1 SCD=1 SCE=1 | 3 | nil |  | 0 | 0 | yes |
| plain | sky130_fd_sc_hd__sdfrtp_1 | RESET_B against RESET_B, min_pulse_width fall_constraint | measured | CLK=0 D=1 SCD=1 SCE=1, CLK=1 D=1 SCD=1 SCE=1 | CLK=0 D=1 SCD=1 SCE=1, CLK=1 D=1 SCD=1 SCE=1 | 6 | nil |  | 0 | 0 | yes |

24 constraint tables hold one state and are not part of the study.

## Cells

The saving counts the skipped simulations of the tables that may adopt, against the sum of the cell's recorded sessions.

| corner | netlist | cell | tables studied | may adopt | largest difference (ps) | simulations saved | simulations of the cell | share |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | extracted | sky130_fd_sc_hd__buf_1 | 0 | 0 | none | 0 | 355 | 0.0 % |
| tt_025C_1v80 | extracted | sky130_fd_sc_hd__dfbbn_1 | 10 | 10 | nil | 1389 | 22899 | 6.1 % |
| tt_025C_1v80 | extracted | sky130_fd_sc_hd__dfrtp_1 | 4 | 4 | nil | 0 | 4301 | 0.0 % |
| tt_025C_1v80 | extracted | sky130_fd_sc_hd__dfrtp_4 | 4 | 4 | nil | 0 | 5608 | 0.0 % |
| tt_025C_1v80 | extracted | sky130_fd_sc_hd__dfstp_2 | 4 | 4 | nil | 0 | 3612 | 0.0 % |
| tt_025C_1v80 | extracted | sky130_fd_sc_hd__dlrtp_1 | 4 | 4 | nil | 0 | 4136 | 0.0 % |
| tt_025C_1v80 | extracted | sky130_fd_sc_hd__inv_1 | 0 | 0 | none | 0 | 441 | 0.0 % |
| tt_025C_1v80 | extracted | sky130_fd_sc_hd__nand2_1 | 0 | 0 | none | 0 | 762 | 0.0 % |
| tt_025C_1v80 | extracted | sky130_fd_sc_hd__sdfrtp_1 | 6 | 6 | nil | 0 | 20123 | 0.0 % |
| tt_025C_1v80 | plain | sky130_fd_sc_hd__buf_1 | 0 | 0 | none | 0 | 355 | 0.0 % |
| tt_025C_1v80 | plain | sky130_fd_sc_hd__dfbbn_1 | 10 | 10 | nil | 1333 | 22179 | 6.0 % |
| tt_025C_1v80 | plain | sky130_fd_sc_hd__dfrtp_1 | 4 | 4 | nil | 0 | 4947 | 0.0 % |
| tt_025C_1v80 | plain | sky130_fd_sc_hd__dfrtp_4 | 4 | 4 | nil | 0 | 5604 | 0.0 % |
| tt_025C_1v80 | plain | sky130_fd_sc_hd__dfstp_2 | 4 | 4 | nil | 0 | 4138 | 0.0 % |
| tt_025C_1v80 | plain | sky130_fd_sc_hd__dlrtp_1 | 4 | 4 | nil | 0 | 4107 | 0.0 % |
| tt_025C_1v80 | plain | sky130_fd_sc_hd__inv_1 | 0 | 0 | none | 0 | 475 | 0.0 % |
| tt_025C_1v80 | plain | sky130_fd_sc_hd__nand2_1 | 0 | 0 | none | 0 | 762 | 0.0 % |
| tt_025C_1v80 | plain | sky130_fd_sc_hd__sdfrtp_1 | 6 | 6 | nil | 0 | 20187 | 0.0 % |
| all |  |  | 64 | 64 | nil | 2722 | 124991 | 2.2 % |
