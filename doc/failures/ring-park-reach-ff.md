# lq_ring: code 0 at the park level above 600 MHz at ff

## 1. What was seen

At ff (1.89 V, -40 C) code 0 ran 617.0 MHz at the park level of 0.946 V, 0.84 of its step above
600 MHz, where design review R1 asks one step below. The band search kept code 0 at N = 6 only
through its reach rule, 20 (n_park - goal) <= 13 (n_park - n_lo): 220 against 234 on the logic's
counts (395, 377), so a ring 0.23 % faster than its table raises cal_fail and no lock follows.

The ring alone with lq_bias at ff, codes 0 and 1 at the park level and code 0 at pk_lo, ran within
0.2 % of the table from 6 ns to 2.5 us after en, and slower rather than faster (617.7 to 616.6 MHz
at code 0, 587.6 to 585.9 MHz at pk_lo; scratch runs of 23 Dec 2026, 12:07 and 12:14 UTC). At
code 0 every bank unit is switched on, so no bottom plate floats and the creep of the middle bands
does not reach the band that the end rule judges. The fault is the margin, not a creep.

## 2. Cause

From ss to ff the ring's code 0 moves 2.06 times at the park level and code 63 only 1.71 times,
because code 0's load is nearly all MIM (+22 % at ss, -19 % at ff on the 2 um unit) while code
63's is mostly junctions and wire. The two fixed MIM units of each node followed the MIM corner
too, so a ring scaled as a whole cannot put both ends one step beyond the range (the attempts
on the ring's end bands, section 3, give the scales).

## 3. Fix

The fixed part of each node is now gate capacitance (an NMOS and a PMOS, w = 1.5, l = 1, about
18 fF over the swing, as the two MIM units were), which the MIM corner does not move. That slows
code 0 at ff by 0.4 % and speeds code 63 at ss by 3.0 %. The six starvers go from 60 to 54 units
(27 times the sum), which scales the ring by about 0.93 into the window that the two ends leave.

## 4. Effect on the other rows

The CI run of 23 Dec 2026 from 13:13 UTC (commit 124d75b) meets every locked row that it met
before. The project's `hold_margin` moved from -0.61, -1.33 and -1.98 % at tt, ss and ff to
-0.674, -3.142 and +0.150 %. The loss at ss was not traced to a band, and the row stays
pending. Jitter at ff rose from 10.95 to 11.33 ps against 14 ps, and the model's
drift case now holds at tt and ss and loses lock at ff by 0.206 V.
