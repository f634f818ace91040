# Quadrature after trim under mismatch at ss

## 1. Target and measure

The specification's quadrature row (3 degrees or less after trim) and duty row (50 ± 2 %
untrimmed) hold with fixed-seed mismatch at 300 and 600 MHz, and bind at tt, ss and ff. The locked
mismatch rows run the quad bench's ten samples a point at tt. The project's rows
`quad_trimmed_mismatch_corners` and `duty_mismatch_corners` run the same samples at ss and ff.

## 2. What the rows show

The quad bench on the cells as they stand (signoff sim with `--samples 10`, 23 Dec 2026) gives the
following figures. At tt the locked row's figure is the one that README gives.

| corner, I | run (UTC) | samples above 3 deg | worst quad_err_deg | worst duty_err_pct |
|---|---|---|---|---|
| ss, 600 MHz, 45 % input | 11:48 to 12:05 | 6 of 10 | 6.647 (sample 4, code 63) | 1.624 |
| ss, 600 MHz, 55 % input | 11:48 to 12:05 | 4 of 10 | 4.137 (sample 2, code 14) | 1.611 |
| ss, 300 MHz, both inputs | 12:06 to 12:21 | 0 of 20 | 2.433 | 0.787 |
| ff, both frequencies and inputs | 12:20 to 12:42 | 0 of 40 | 2.133 | 0.635 |

The duty row holds at every point. The quadrature row misses at ss with I at 600 MHz only, in two
ways. With 45 % input most misses end at code 63, the end of the trim. With 55 % input the misses
end between codes 10 and 14, well inside the trim.

## 3. Analysis

### 3.1 The floor that the trim cannot remove

The trim moves the rising edges of Q and QB together against those of I and IB. It cannot change
the spacing between I's and IB's rising edges, nor that between Q's and QB's. Call their departures
from half a period sI and sQ. Then the best that any code gives is (|sI| + |sQ|) / 2, and the XOR
detector's zero lies at that code, since it balances the I-to-Q spacing plus the IB-to-QB spacing
against the other two.

Sample 2 at ss, 600 MHz and 55 % input was held at fixed codes in a scratch copy of its deck with
the search taken out (23 Dec 2026, 12:07 to 12:15 UTC). The table gives the four spacings less 90
degrees, the detector's output difference and the comparator's decision.

| code | I to Q | Q to IB | IB to QB | QB to I | xp - xn | dec |
|---|---|---|---|---|---|---|
| 12 | -1.99 | -2.10 | -1.06 | +5.15 | -47.7 mV | 0 |
| 14 | -0.98 | -3.12 | -0.05 | +4.14 | -22.9 mV | 0 |
| 16 | +0.04 | -4.14 | +0.97 | +3.12 | +2.5 mV | 0 |
| 18 | +1.04 | -5.13 | +1.97 | +2.12 | +27.0 mV | 1 |

Q to IB and QB to I move apart by 7.3 degrees at every code, so the best error is 3.6 degrees at
code 15, above the limit whatever the detector does. The detector's zero lies at code 15.9, and the
comparator turns between codes 16 and 18 in this sweep, while the search ended at code 14. The
detector and comparator thus add one to two codes (0.5 to 1 degree) to a floor that by itself
misses.

The same deck at code 15 with the edges read at each stage gives where sI and sQ arise.

| node | sI (deg) | sQ (deg) |
|---|---|---|
| lq_div2 pins | +0.29 | -1.09 |
| lq_obuf first stage | -2.42 | -2.30 |
| loaded pins | -4.09 | -3.17 |

lq_obuf makes most of the skew, 3 to 4 degrees (14 to 20 ps) of the I-to-IB and Q-to-QB spacing.
Its first stage (nfet 1.1 um, pfet 3.3 um, both at the least length) drives the 23 um gate of the
output pair, so its edge is slow and its devices' current mismatch becomes delay. By Pelgrom the
spread falls as the square root of the gate area, and a faster first-stage edge takes away more.
The divider adds about 1 degree. At 300 MHz the same picoseconds are half the degrees, which is why
that frequency holds.

### 3.2 The trim's reach at ss

With 45 % input the nominal chain at ss already needs code 63 (1.07 degrees left), so any sample
whose zero lies further up stops at the end. A step is 0.43 degrees of I at ss against 0.52 at tt,
and about 31 codes above mid-scale are left for 9 degrees of input duty plus the chain's offset.
The reach scales with the ramp current against the bank's charge (section 2 of the attempts on the
duty trim's step).

## 4. Attempts

Each attempt was run on a scratch copy of the project with the changed cell, by the quad bench at
ss and 600 MHz with ten samples, the point where the row misses. The following table gives the
results beside the cells as they stand.

| attempt | change | input | samples above 3 deg | worst quad_err_deg | run (23 Dec 2026, UTC) |
|---|---|---|---|---|---|
| as built | none | 55 % | 4 of 10 | 4.137 | 11:48 to 12:05 |
| as built | none | 45 % | 6 of 10 | 6.647 | 11:48 to 12:05 |
| 1 | lq_obuf first stage four times wider (13.2 / 4.4 um, four fingers) | 55 % | 0 of 10 | 2.819 | 12:24 to 12:41 |
| 1 | the same | 45 % | nominal and sample 1 only | 5.816 (sample 1, code 63) | 12:43 to 12:45 |
| 2 | attempt 1, and lq_duty's ramp at m = 18 for 22 | 45 % | 2 of 10 | 5.492 (sample 4, code 63) | 12:41 to 12:50 |
| 2 | the same | 55 % | 0 of 10 | 2.878 (sample 8, code 18) | 12:51 to 12:57 |
| 3 | attempt 1, and lq_duty's ramp at m = 14 | 45 % | 5 of the first 6 | 20.547 (sample 4, code 63) | 12:45 to 12:51 |

Attempt 1 removes every miss with 55 % input: the complementary skew of the loaded pins was the
cause there, and the detector and comparator leave the rest within the limit. It leaves the misses
with 45 % input at code 63, since it does not touch the reach. Attempt 2 raises the step by about
a fifth (the nominal chain then ends at code 61 with 0.33 degrees) and removes four of the six
misses at 45 %, but sample 4 stays at code 63 with 5.49 degrees and sample 1 with 3.74. Sample 4's
zero lies about ten codes above the other samples' with either input (code 25 against 10 to 18 at
55 %), so lq_duty's own mismatch moves the code that quadrature needs by up to 5 degrees at ss, on
top of the 9 degrees of input duty and the chain's offset. Attempt 3 shows that the reach cannot be
bought with less ramp current alone: at m = 14 the nominal chain ends at code 63 with 5.43 degrees
and two samples near 20 degrees, because the starved ramp no longer completes within the ring's
half period at 1200 MHz. Attempt 3 was stopped after six samples.

Attempt 2's step also leaves the duty trim's own budget. The duty bench on lq_duty at m = 18 (signoff
sim of the block benches, 23 Dec 2026, 12:51 to 12:53 UTC, on the bench's 20 uA ib) gives the
figures below beside the cell as built (the attempts on the duty trim's step, section 2).

| figure | tt | ss | ff |
|---|---|---|---|
| step_pct, as built | 0.282 | 0.238 | 0.328 |
| step_pct, m = 18 | 0.379 | 0.315 | 0.440 |
| range_pct, as built | 8.44 | 7.19 | 9.33 |
| range_pct, m = 18 | 11.22 | 9.53 | 12.54 |

The step misses the plan's 0.3 % at every corner at m = 18, which is a fifth of a degree of I more
per code at 600 MHz and still well inside the 3 degrees.

The next step is at lq_duty's mismatch itself (the sense inverters and starved stages that set ck's
edges, sized for the offset by area) with the step of attempt 2, and then the whole quad bench with
mismatch at tt, ss and ff, the duty, div2 and obuf block benches and the start bench's duty rows on
the changed cells. None of these attempts is in the cells.

## 5. What was not run

The attempts ran only at ss with I at 600 MHz, the point where the row misses. They were not run at
tt or ff, at 300 MHz, or in the block benches (duty, div2, obuf) and the start bench, except for
those that the table above names. The source of lq_duty's offset under mismatch was not traced to
single devices. The locked row at tt was not rerun here.
