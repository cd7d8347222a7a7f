# Budget of one characterisation session

These figures come from one session of sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80 on the plain netlist, run with an empty cache by `make budget`. The same session was run again with each push-out margin reduced to its verdict, so that its bracket closes by halving, to count what false position saves.

| figure | value |
|---|---|
| simulations in the session | 1662 |
| pass-fail simulations per point, mean and largest | 8.9 and 25 |
| push-out simulations per point, mean and largest | 7.4 and 22 |
| push-out simulations per point, halving on verdicts, mean and largest | 8.9 and 25 |
| session wall time (s) | 176.6 |
| model load (s) | 3.67 |
| peak memory of ngspice (MB) | 81 |

## CI on this machine

Each stage of `make check` was timed alone, in order, on a clean clone of commit a9c38d2 whose processes were held to four cores.

| stage | wall time (s) |
|---|---|
| Python environment | 25.0 |
| tests | 84.0 |
| training extraction and estimate | 9.0 |
| characterisation of the sample | 1669.0 |
| views, reports and unseen-point check | 2.0 |
| SDF, counter and timed-path checks | 70.0 |
| signoff run signoff/extracted.toml | 221.0 |
| signoff run signoff/plain.toml | 6.0 |
| all stages | 2086.0 |

The stages take 34.8 minutes, within the 45 minutes that the CI sample may take on four cores.

## The search before and after the warm start

From `reports/search_comparison_tt_025C_1v80.md`.

### Runs


| run | how it was made |
|---|---|
| before | make -j4 characterise views reports findings check-unseen with the six sample cells and the counter's cells on both netlists and WITHOUT="setup hold", in a clone of commit 4c13fba in before/ with an empty cache, held to four cores by taskset; 83.8 minutes, with the other four cores busy throughout (load average 6 to 8) |
| after | the same command in a clone of commit 445e47d in after/, the warm start and the push-out bracket from pass-fail, with an empty cache, held to four other cores; 70.8 minutes, with the other four cores busy for the first 50 minutes |

### Cost


Core-seconds are the sum of the sessions' wall times and the model load is summed over the sessions, one load each. Searches are counted at the grid points of the constraint tables, one for each state of a point, and the push-out count includes its reference run. The unseen-point check and the search for a pulse table's bend are in the session totals alone.

| netlist | cell | run | sessions | model load (s) | core-seconds | simulations | constraint points | pass-fail simulations per point | push-out simulations per point | simulations per constraint table | core-seconds before over after |
|---|---|---|---|---|---|---|---|---|---|---|---|
| extracted | sky130_fd_sc_hd__buf_1 | before | 3 | 15.53 | 22.9 | 355 | 0 | none | none | none |  |
| extracted | sky130_fd_sc_hd__buf_1 | after | 3 | 10.79 | 15.8 | 355 | 0 | none | none | none | 1.45 |
| extracted | sky130_fd_sc_hd__dfbbn_1 | before | 75 | 294.33 | 4028.6 | 32489 | 325 | 13.2 | 10.5 | 683.6 |  |
| extracted | sky130_fd_sc_hd__dfbbn_1 | after | 72 | 284.20 | 3195.5 | 22899 | 313 | 10.1 | 6.3 | 483.1 | 1.26 |
| extracted | sky130_fd_sc_hd__dfrtp_1 | before | 6 | 35.05 | 672.3 | 5106 | 71 | 8.7 | 12.6 | 243.3 |  |
| extracted | sky130_fd_sc_hd__dfrtp_1 | after | 6 | 22.63 | 425.9 | 4301 | 71 | 7.7 | 8.2 | 189.7 | 1.58 |
| extracted | sky130_fd_sc_hd__dfrtp_4 | before | 7 | 32.32 | 927.9 | 6690 | 97 | 9.0 | 10.9 | 320.2 |  |
| extracted | sky130_fd_sc_hd__dfrtp_4 | after | 7 | 28.70 | 705.6 | 5608 | 97 | 7.9 | 7.5 | 253.0 | 1.32 |
| extracted | sky130_fd_sc_hd__dfstp_2 | before | 5 | 30.54 | 787.7 | 4260 | 70 | 8.5 | 10.8 | 195.3 |  |
| extracted | sky130_fd_sc_hd__dfstp_2 | after | 5 | 19.10 | 498.2 | 3612 | 70 | 7.8 | 6.4 | 157.5 | 1.58 |
| extracted | sky130_fd_sc_hd__dlrtp_1 | before | 6 | 30.91 | 419.0 | 5127 | 82 | 8.9 | 10.6 | 216.3 |  |
| extracted | sky130_fd_sc_hd__dlrtp_1 | after | 6 | 23.71 | 281.4 | 4136 | 82 | 7.4 | 6.3 | 164.5 | 1.49 |
| extracted | sky130_fd_sc_hd__inv_1 | before | 4 | 20.69 | 27.1 | 441 | 0 | none | none | none |  |
| extracted | sky130_fd_sc_hd__inv_1 | after | 4 | 15.68 | 20.3 | 441 | 0 | none | none | none | 1.33 |
| extracted | sky130_fd_sc_hd__nand2_1 | before | 4 | 21.58 | 38.5 | 762 | 0 | none | none | none |  |
| extracted | sky130_fd_sc_hd__nand2_1 | after | 4 | 15.66 | 27.9 | 762 | 0 | none | none | none | 1.38 |
| extracted | sky130_fd_sc_hd__sdfrtp_1 | before | 24 | 129.90 | 3652.9 | 23250 | 88 | 9.7 | 11.4 | 1085.8 |  |
| extracted | sky130_fd_sc_hd__sdfrtp_1 | after | 24 | 97.55 | 2538.6 | 20123 | 88 | 8.6 | 8.4 | 888.7 | 1.44 |
| plain | sky130_fd_sc_hd__buf_1 | before | 3 | 12.28 | 17.1 | 355 | 0 | none | none | none |  |
| plain | sky130_fd_sc_hd__buf_1 | after | 3 | 11.14 | 16.0 | 355 | 0 | none | none | none | 1.07 |
| plain | sky130_fd_sc_hd__dfbbn_1 | before | 71 | 280.95 | 3306.7 | 28317 | 299 | 13.3 | 10.5 | 614.9 |  |
| plain | sky130_fd_sc_hd__dfbbn_1 | after | 73 | 375.61 | 3345.1 | 22179 | 304 | 10.0 | 6.6 | 465.8 | 0.99 |
| plain | sky130_fd_sc_hd__dfrtp_1 | before | 7 | 26.91 | 474.7 | 5774 | 81 | 9.0 | 11.6 | 274.8 |  |
| plain | sky130_fd_sc_hd__dfrtp_1 | after | 7 | 27.26 | 432.7 | 4947 | 81 | 7.9 | 8.2 | 220.3 | 1.10 |
| plain | sky130_fd_sc_hd__dfrtp_4 | before | 6 | 23.30 | 684.8 | 6336 | 91 | 9.0 | 11.3 | 307.0 |  |
| plain | sky130_fd_sc_hd__dfrtp_4 | after | 6 | 23.50 | 652.6 | 5604 | 97 | 7.8 | 7.7 | 256.3 | 1.05 |
| plain | sky130_fd_sc_hd__dfstp_2 | before | 5 | 19.73 | 559.9 | 5373 | 88 | 8.4 | 10.3 | 246.5 |  |
| plain | sky130_fd_sc_hd__dfstp_2 | after | 5 | 18.73 | 467.9 | 4138 | 82 | 7.8 | 6.1 | 184.8 | 1.20 |
| plain | sky130_fd_sc_hd__dlrtp_1 | before | 6 | 22.79 | 297.8 | 5125 | 82 | 8.9 | 10.3 | 215.8 |  |
| plain | sky130_fd_sc_hd__dlrtp_1 | after | 6 | 22.56 | 267.2 | 4107 | 82 | 7.5 | 6.2 | 164.8 | 1.11 |
| plain | sky130_fd_sc_hd__inv_1 | before | 5 | 21.87 | 27.0 | 475 | 0 | none | none | none |  |
| plain | sky130_fd_sc_hd__inv_1 | after | 5 | 18.08 | 22.7 | 475 | 0 | none | none | none | 1.19 |
| plain | sky130_fd_sc_hd__nand2_1 | before | 4 | 15.94 | 27.6 | 762 | 0 | none | none | none |  |
| plain | sky130_fd_sc_hd__nand2_1 | after | 4 | 14.53 | 25.9 | 762 | 0 | none | none | none | 1.07 |
| plain | sky130_fd_sc_hd__sdfrtp_1 | before | 23 | 90.32 | 2466.8 | 23260 | 88 | 9.7 | 11.2 | 1082.3 |  |
| plain | sky130_fd_sc_hd__sdfrtp_1 | after | 23 | 105.23 | 2496.2 | 20187 | 88 | 8.5 | 8.2 | 879.8 | 0.99 |
