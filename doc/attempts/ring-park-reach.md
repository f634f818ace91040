# lq_ring: end bands at the park level

## 1. Target

Design review R1 asks the parked search to find either end of the range inside the bank: at the
park level, code 0 at least one step below 600 MHz at ff and code 63 at least one step above
1200 MHz at ss. The ring bench gives both as `park_low_steps` and `park_high_steps`, judged by
`park_reach_low` and `park_reach_high` (one step or more).

## 2. Runs

Each variant ran as the ring alone on lq_bias with en at 0.5 ns, two codes a run at the park level
from lq_bias, measured over four cycles from 6 ns after en as the ring bench does (scratch decks,
`signoff sim` at ff and ss, 23 Dec 2026, 12:08 to 12:20 UTC). The table gives code 0 and 1 at ff,
code 62 and 63 at ss, and the two figures.

| variant | ff f(0), f(1) | ss f(62), f(63) | park_low_steps | park_high_steps |
|---|---|---|---|---|
| landed cell: 2 MIM units a node fixed, 60 starver units | 617.7, 638.6 MHz | 1255.2, 1275.9 MHz | -0.85 | 3.67 |
| fixed part as gate capacitance | 615.4, 636.1 MHz | 1292.5, 1314.4 MHz | -0.74 | 5.22 |
| gate capacitance, 57 starver units | 595.3, 614.8 MHz | not run | 0.24 | - |
| gate capacitance, 56 starver units | 588.2, 607.5 MHz | not run | 0.61 | - |
| gate capacitance, 55 starver units | 581.0, 600.6 MHz | 1237.9, 1259.0 MHz | 0.97 | 2.80 |
| gate capacitance, 54 starver units | 573.6, 593.0 MHz | 1226.2, 1247.2 MHz | 1.36 | 2.25 |

## 3. Reading

Scaling the landed ring alone leaves no window: the low end asks a scale of 0.940 or less and the
high end 0.956 or more. Gate capacitance in place of the fixed MIM widens the ring's span over the
MIM corner by 3.4 %, which opens a window of scales from 0.928 to 0.943 on the figures of the
second row. The starvers' units set the scale; the frequency follows their current by about two thirds.
54 units leave 1.36 steps at the low end and 2.25 at the high end, where an extracted ring, which
runs slower, takes margin.
