# Extracted against plain netlists, tt_025C_1v80

Each entry is the extracted value minus the plain value at an index point that both tables hold (make reports).

| arc class | entries | median difference (ps) | worst difference (ps) |
|---|---|---|---|
| recovery | 315 | +2.4 | -50.1 |
| removal | 166 | +8.4 | +54.4 |
| pulse width | 81 | +0.0 | -34.2 |
| non-sequential | 70 | +15.6 | +55.7 |
