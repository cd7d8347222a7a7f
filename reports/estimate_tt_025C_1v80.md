# Pre-layout capacitance estimate of the plain netlist

The coefficients were fitted by least squares on 1166 nets of 57 Magic-extracted cells, none of them a sample cell. A net's target is the sum of every extracted capacitor on it, coupling capacitors counted in full on both nets. The plain netlist carries the estimate as one capacitor from the net to VGND.

| coefficient | value | unit |
|---|---|---|
| constant | -0.3519 | fF |
| gate terminals | 0.9319 | fF per terminal |
| gate width | -0.9766 | fF per um |
| diffusion terminals | 0.2654 | fF per terminal |
| diffusion width | -0.0826 | fF per um |
| port | 0.0635 | fF per port |

The residual of the fit is 0.303 fF RMS and 0.102 fF at the median, against a median target of 0.493 fF. The worst training net is sky130_fd_sc_hd__sedfxbp_1 a_193_47# at +1.381 fF.

## Sample cells

Each sample cell's nets are estimated from its schematic and compared by name with its own extraction. The error is the estimate minus the extracted value, and the median is taken on its magnitude. A net whose estimate is not positive gets no capacitor and counts as zero.

| cell | nets | nets without capacitor | median error (fF) | worst error (fF) | worst net |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | 17 | 0 | 0.103 | +0.402 | a_761_289# |
| sky130_fd_sc_hd__dfrtp_4 | 17 | 0 | 0.103 | +0.402 | a_761_289# |
| sky130_fd_sc_hd__dfstp_2 | 20 | 0 | 0.100 | +1.028 | a_476_47# |
| sky130_fd_sc_hd__dfbbn_1 | 25 | 0 | 0.103 | -0.938 | a_941_21# |
| sky130_fd_sc_hd__dlrtp_1 | 14 | 1 | 0.101 | -0.474 | RESET_B |
| sky130_fd_sc_hd__sdfrtp_1 | 24 | 1 | 0.104 | -0.867 | a_193_47# |
| all sample nets | 117 | 2 | 0.103 | +1.028 | dfstp_2 a_476_47# |

| cell | median error (%) | worst error (%) | worst net | its extracted capacitance (fF) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | 22.0 | +1599.5 | a_1270_413# | 0.006 |
| sky130_fd_sc_hd__dfrtp_4 | 16.7 | +1599.5 | a_1270_413# | 0.006 |
| sky130_fd_sc_hd__dfstp_2 | 51.4 | +1395.5 | a_1228_47# | 0.007 |
| sky130_fd_sc_hd__dfbbn_1 | 41.3 | +1081.2 | a_1363_47# | 0.010 |
| sky130_fd_sc_hd__dlrtp_1 | 42.8 | +1056.3 | a_654_47# | 0.009 |
| sky130_fd_sc_hd__sdfrtp_1 | 31.8 | +2128.0 | a_817_66# | 0.005 |
| all sample nets | 31.2 | +2128.0 | sdfrtp_1 a_817_66# | 0.005 |

This report was written by `make estimate`.
