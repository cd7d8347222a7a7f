# Timed paths of the counter against ngspice, tt_025C_1v80

Made by `make check-paths`. Yosys's mapping of the counter is simulated in ngspice from the same cell netlists as the library under test, the extracted library against the extracted cells and the plain library against the plain cells with their pre-layout estimate. Interconnect is modelled on neither side. The transistor netlist joins the cells' ports directly and OpenSTA runs with no parasitics and no wire load, so both time the same circuit.

Each crossing of a flop's D or Q after the first clock edge is traced back to the clock or reset edge that launched it. At each gate the cause is the input change after which the gate's function last took the new level, and at each flop the latest clock or reset edge. OpenSTA times that path with the same edges. The error is OpenSTA's arrival less ngspice's, over ngspice's, and the bound is 10 % on every settled transition. A crossing after which the net returns to its level before the next edge belongs to a glitch. Its path is timed and listed but not held to the bound, because OpenSTA times a transition that settles.

| library | settled transitions | paths | worst error (%) | worst path | glitch crossings |
|---|---|---|---|---|---|
| plain | 120 | 21 | +2.87 | p18 | 0 |
| extracted | 120 | 21 | +3.61 | p22 | 8 |

## Plain library

| path | kind | events | ngspice (ns) | OpenSTA (ns) | worst error (%) | points |
|---|---|---|---|---|---|---|
| p15 | clock to output | 1 | 0.4147 | 0.4207 | +1.45 | _35_/CLK ^ _35_/Q v |
| p1 | clock to output | 15 | 0.4149 to 0.4168 | 0.4207 | +1.41 | _32_/CLK ^ _32_/Q v |
| p13 | clock to output | 3 | 0.4170 to 0.4170 | 0.4207 | +0.90 | _34_/CLK ^ _34_/Q v |
| p11 | clock to output | 7 | 0.4169 to 0.4169 | 0.4204 | +0.82 | _33_/CLK ^ _33_/Q v |
| p3 | clock to output | 16 | 0.4252 to 0.4258 | 0.4276 | +0.56 | _32_/CLK ^ _32_/Q ^ |
| p16 | clock to output | 2 | 0.4255 to 0.4256 | 0.4276 | +0.48 | _35_/CLK ^ _35_/Q ^ |
| p14 | clock to output | 4 | 0.4260 to 0.4261 | 0.4276 | +0.37 | _34_/CLK ^ _34_/Q ^ |
| p12 | clock to output | 8 | 0.4266 to 0.4268 | 0.4274 | +0.20 | _33_/CLK ^ _33_/Q ^ |
| p4 | through the incrementer | 8 | 0.6192 to 0.6209 | 0.6302 | +1.79 | _32_/CLK ^ _32_/Q ^ _15_/A ^ _15_/Y v _29_/A v _29_/Y ^ _30_/B ^ _30_/Y v _31_/A v _31_/Y ^ _33_/D ^ |
| p2 | through the incrementer | 15 | 0.4880 to 0.4897 | 0.4967 | +1.78 | _32_/CLK ^ _32_/Q v _15_/A v _15_/Y ^ _32_/D ^ |
| p5 | through the incrementer | 16 | 0.4733 to 0.4750 | 0.4814 | +1.72 | _32_/CLK ^ _32_/Q ^ _15_/A ^ _15_/Y v _32_/D v |
| p7 | through the incrementer | 4 | 0.7344 to 0.7347 | 0.7381 | +0.50 | _32_/CLK ^ _32_/Q ^ _19_/A ^ _19_/Y v _20_/A v _20_/Y ^ _21_/B ^ _21_/Y v _24_/A v _24_/Y ^ _25_/A ^ _25_/Y v _34_/D v |
| p6 | through the incrementer | 2 | 0.8082 to 0.8091 | 0.8064 | -0.33 | _32_/CLK ^ _32_/Q ^ _19_/A ^ _19_/Y v _20_/A v _20_/Y ^ _21_/B ^ _21_/Y v _22_/A v _22_/Y ^ _27_/B ^ _27_/Y v _28_/B v _28_/Y ^ _35_/D ^ |
| p10 | through the incrementer | 8 | 0.6096 to 0.6099 | 0.6108 | +0.20 | _32_/CLK ^ _32_/Q ^ _19_/A ^ _19_/Y v _30_/A v _30_/Y ^ _31_/A ^ _31_/Y v _33_/D v |
| p9 | through the incrementer | 4 | 0.6887 to 0.6897 | 0.6886 | -0.15 | _32_/CLK ^ _32_/Q ^ _19_/A ^ _19_/Y v _23_/B v _23_/Y ^ _24_/B ^ _24_/Y v _25_/A v _25_/Y ^ _34_/D ^ |
| p8 | through the incrementer | 2 | 0.7626 to 0.7626 | 0.7637 | +0.15 | _32_/CLK ^ _32_/Q ^ _19_/A ^ _19_/Y v _20_/A v _20_/Y ^ _21_/B ^ _21_/Y v _26_/B v _26_/Y ^ _28_/A ^ _28_/Y v _35_/D v |
| p21 | reset to output | 1 | 0.2540 | 0.2603 | +2.47 | _35_/RESET_B v _35_/Q v |
| p17 | reset to output | 1 | 0.2540 | 0.2603 | +2.47 | _32_/RESET_B v _32_/Q v |
| p20 | reset to output | 1 | 0.2564 | 0.2603 | +1.53 | _34_/RESET_B v _34_/Q v |
| p19 | reset to output | 1 | 0.2563 | 0.2599 | +1.43 | _33_/RESET_B v _33_/Q v |
| p18 | reset through the incrementer | 1 | 0.3269 | 0.3363 | +2.87 | _32_/RESET_B v _32_/Q v _15_/A v _15_/Y ^ _32_/D ^ |

The cell delays of path p6, the longest, taken from the library's tables at the slews and loads that OpenSTA reports, add up to 0.8068 ns, where OpenSTA's arrival is 0.8064 ns.

## Extracted library

| path | kind | events | ngspice (ns) | OpenSTA (ns) | worst error (%) | points |
|---|---|---|---|---|---|---|
| p1 | clock to output | 15 | 0.4307 to 0.4330 | 0.4378 | +1.65 | _32_/CLK ^ _32_/Q v |
| p17 | clock to output | 1 | 0.4312 | 0.4378 | +1.53 | _35_/CLK ^ _35_/Q v |
| p13 | clock to output | 3 | 0.4334 to 0.4335 | 0.4378 | +1.01 | _34_/CLK ^ _34_/Q v |
| p11 | clock to output | 7 | 0.4332 to 0.4332 | 0.4375 | +0.99 | _33_/CLK ^ _33_/Q v |
| p3 | clock to output | 16 | 0.4105 to 0.4113 | 0.4141 | +0.87 | _32_/CLK ^ _32_/Q ^ |
| p19 | clock to output | 2 | 0.4108 to 0.4109 | 0.4141 | +0.79 | _35_/CLK ^ _35_/Q ^ |
| p16 | clock to output | 4 | 0.4115 to 0.4116 | 0.4141 | +0.63 | _34_/CLK ^ _34_/Q ^ |
| p12 | clock to output | 8 | 0.4124 to 0.4126 | 0.4137 | +0.32 | _33_/CLK ^ _33_/Q ^ |
| p4 | through the incrementer | 8 | 0.6205 to 0.6220 | 0.6356 | +2.44 | _32_/CLK ^ _32_/Q ^ _15_/A ^ _15_/Y v _29_/A v _29_/Y ^ _30_/B ^ _30_/Y v _31_/A v _31_/Y ^ _33_/D ^ |
| p2 | through the incrementer | 15 | 0.5119 to 0.5127 | 0.5243 | +2.42 | _32_/CLK ^ _32_/Q v _15_/A v _15_/Y ^ _32_/D ^ |
| p5 | through the incrementer | 16 | 0.4652 to 0.4666 | 0.4755 | +2.24 | _32_/CLK ^ _32_/Q ^ _15_/A ^ _15_/Y v _32_/D v |
| p7 | through the incrementer | 4 | 0.7543 to 0.7544 | 0.7590 | +0.62 | _32_/CLK ^ _32_/Q ^ _19_/A ^ _19_/Y v _20_/A v _20_/Y ^ _21_/B ^ _21_/Y v _24_/A v _24_/Y ^ _25_/A ^ _25_/Y v _34_/D v |
| p9 | through the incrementer | 4 | 0.6922 to 0.6929 | 0.6954 | +0.46 | _32_/CLK ^ _32_/Q ^ _19_/A ^ _19_/Y v _23_/B v _23_/Y ^ _24_/B ^ _24_/Y v _25_/A v _25_/Y ^ _34_/D ^ |
| p8 | through the incrementer | 2 | 0.7783 to 0.7783 | 0.7818 | +0.46 | _32_/CLK ^ _32_/Q ^ _19_/A ^ _19_/Y v _20_/A v _20_/Y ^ _21_/B ^ _21_/Y v _26_/B v _26_/Y ^ _28_/A ^ _28_/Y v _35_/D v |
| p10 | through the incrementer | 8 | 0.6142 to 0.6143 | 0.6166 | +0.38 | _32_/CLK ^ _32_/Q ^ _19_/A ^ _19_/Y v _30_/A v _30_/Y ^ _31_/A ^ _31_/Y v _33_/D v |
| p6 | through the incrementer | 2 | 0.8296 to 0.8301 | 0.8299 | +0.04 | _32_/CLK ^ _32_/Q ^ _19_/A ^ _19_/Y v _20_/A v _20_/Y ^ _21_/B ^ _21_/Y v _22_/A v _22_/Y ^ _27_/B ^ _27_/Y v _28_/B v _28_/Y ^ _35_/D ^ |
| p26 | reset to output | 1 | 0.2523 | 0.2606 | +3.31 | _35_/RESET_B v _35_/Q v |
| p21 | reset to output | 1 | 0.2531 | 0.2606 | +2.98 | _32_/RESET_B v _32_/Q v |
| p24 | reset to output | 1 | 0.2547 | 0.2606 | +2.30 | _34_/RESET_B v _34_/Q v |
| p23 | reset to output | 1 | 0.2545 | 0.2603 | +2.28 | _33_/RESET_B v _33_/Q v |
| p22 | reset through the incrementer | 1 | 0.3350 | 0.3471 | +3.61 | _32_/RESET_B v _32_/Q v _15_/A v _15_/Y ^ _32_/D ^ |

Glitch crossings, not held to the bound:

| path | kind | events | ngspice (ns) | OpenSTA (ns) | worst error (%) | points |
|---|---|---|---|---|---|---|
| p14 | through the incrementer | 1 | 0.6363 | 0.7022 | +10.36 | _34_/CLK ^ _34_/Q v _21_/A v _21_/Y ^ _22_/A ^ _22_/Y v _27_/B v _27_/Y ^ _28_/B ^ _28_/Y v _35_/D v |
| p15 | through the incrementer | 2 | 0.6254 to 0.6254 | 0.6677 | +6.77 | _34_/CLK ^ _34_/Q v _21_/A v _21_/Y ^ _26_/B ^ _26_/Y v _28_/A v _28_/Y ^ _35_/D ^ |
| p20 | through the incrementer | 2 | 0.5538 to 0.5539 | 0.5655 | +2.11 | _35_/CLK ^ _35_/Q ^ _18_/A ^ _18_/Y v _27_/A v _27_/Y ^ _28_/B ^ _28_/Y v _35_/D v |
| p18 | through the incrementer | 1 | 0.6095 | 0.6121 | +0.42 | _35_/CLK ^ _35_/Q v _18_/A v _18_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _35_/D ^ |
| p25 | reset through the incrementer | 1 | 0.4596 | 0.5250 | +14.22 | _34_/RESET_B v _34_/Q v _21_/A v _21_/Y ^ _22_/A ^ _22_/Y v _27_/B v _27_/Y ^ _28_/B ^ _28_/Y v _35_/D v |
| p27 | reset through the incrementer | 1 | 0.4345 | 0.4349 | +0.08 | _35_/RESET_B v _35_/Q v _18_/A v _18_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _35_/D ^ |

The cell delays of path p6, the longest, taken from the library's tables at the slews and loads that OpenSTA reports, add up to 0.8301 ns, where OpenSTA's arrival is 0.8299 ns.
