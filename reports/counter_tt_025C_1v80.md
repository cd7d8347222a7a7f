# The counter timed on plain, extracted and kit

The counter is mapped onto each library by Yosys and timed on it by OpenSTA. The clock period is 10 ns, reset_n is released 0.5 ns after the clock edge, inputs switch in 0.1 ns and outputs drive 0.005 pF.

OpenSTA checks pulse width on clock pins only, so ebpulse checks each flop's asynchronous pin itself. It reads the fall_constraint of the pin's min_pulse_width group in the Liberty file, at the pin's fall transition, and sets it against a reset pulse of 0.5 ns.

Where an SDF is given, OpenSTA takes its checks from the SDF, while ebpulse's check still reads the Liberty file.

## Worst slack (ns)

| check | plain | extracted | kit |
|---|---|---|---|
| setup | none | none | 9.2159 |
| hold | none | none | 0.4826 |
| recovery | 9.7255 | 9.7145 | 9.7331 |
| removal | 0.1603 | 0.1734 | 0.1496 |
| pulse width of CLK | 4.7523 | 4.7387 | 4.6752 |
| low pulse width of RESET_B or SET_B (ebpulse's check) | 0.1387 | 0.1477 | 0.1994 |

A slack of none marks a check type for which the library holds no constraint on the counter's cells.

## Evaluated checks

| check | plain | extracted | kit |
|---|---|---|---|
| recovery | 4 | 4 | 4 |
| removal | 4 | 4 | 4 |
| pulse width of CLK | 8 | 8 | 8 |
| low pulse width of RESET_B or SET_B (ebpulse's check) | 4 | 4 | 4 |

A count of zero fails the report.

## Libraries

| library | Liberty | SDF | cells |
|---|---|---|---|
| plain | build/lib/tt_025C_1v80/plain/ebpulse__tt_025C_1v80.lib | build/sdf/tt_025C_1v80/plain/counter.sdf | 4 sky130_fd_sc_hd__dfrtp_1, 8 sky130_fd_sc_hd__inv_1, 9 sky130_fd_sc_hd__nand2_1 |
| extracted | build/lib/tt_025C_1v80/extracted/ebpulse__tt_025C_1v80.lib | build/sdf/tt_025C_1v80/extracted/counter.sdf | 4 sky130_fd_sc_hd__dfrtp_1, 8 sky130_fd_sc_hd__inv_1, 9 sky130_fd_sc_hd__nand2_1 |
| kit | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib | none | 1 sky130_fd_sc_hd__a21oi_1, 1 sky130_fd_sc_hd__clkinv_1, 4 sky130_fd_sc_hd__dfrtp_1, 1 sky130_fd_sc_hd__lpflow_isobufsrc_1, 1 sky130_fd_sc_hd__nand3_1, 1 sky130_fd_sc_hd__xnor2_1, 1 sky130_fd_sc_hd__xor2_1 |

This report was written by `make check-counter`.
