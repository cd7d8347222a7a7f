# Extracted against plain netlists, tt_025C_1v80

Each entry is the extracted value minus the plain value at an index point that both tables hold (make reports).

| arc class | entries | median difference (ps) | worst difference (ps) |
|---|---|---|---|
| recovery | 18 | -153.7 | -260.2 |
| removal | 18 | +138.5 | +225.2 |
| pulse width | 24 | +0.0 | +118.3 |
