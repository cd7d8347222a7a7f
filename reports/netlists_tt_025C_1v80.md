# Extracted against plain netlists, tt_025C_1v80

Each entry is the extracted value minus the plain value at an index point that both tables hold (make reports).

| arc class | entries | median difference (ps) | worst difference (ps) |
|---|---|---|---|
| recovery | 64 | +4.3 | -50.2 |
| removal | 33 | +21.3 | +54.0 |
| pulse width | 27 | +0.0 | -34.2 |
| non-sequential | 0 | | |
| setup | 0 | | |
| hold | 0 | | |
| delay | 779 | +1.0 | -46.7 |
| slew | 686 | +0.4 | +8.9 |
