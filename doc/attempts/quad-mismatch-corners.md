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

## 4. Attempts 1 to 3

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
the changed cells. None of attempts 1 to 3 is in the cells; attempt 1's buffer is part of
attempt 5 (section 6).

## 5. The spread and the centre, traced

### 5.1 Which block spreads the code

The quad bench at ss, 600 MHz and 50 % input, with its ten samples, was run on scratch copies in
which one block's devices carried a hundred times the kit's `mult` (scratch runs, 23 Dec 2026,
16:51 to 17:30 UTC). `mult` enters the kit's models only in the mismatch terms, so this divides that
block's threshold spread by ten and leaves its currents as they are. The table gives the spread of
the code the search ends at.

| mismatch taken out of | trim_code, 10 samples | sigma (codes) | worst quad_err_deg |
|---|---|---|---|
| none (cells as they stood) | 32 to 49 | 4.71 | 3.947 |
| lq_duty | 35 to 43 | 2.31 | 4.012 |
| lq_div2 | 32 to 48 | 4.53 | 3.532 |
| lq_obuf | 33 to 48 | 4.88 | 2.975 |
| lq_qdet and lq_cmp | 33 to 48 | 4.37 | 3.947 |
| lq_duty's input buffer X0a, X0b | 34 to 48 | 4.08 | 4.142 |
| lq_duty's ramps (XpA, XnA, XsA, their B twins, XD1, XD2, XS6) | 33 to 48 | 4.39 | 3.883 |
| lq_duty's sense inverters X1 to X4 | 32 to 48 | 4.24 | 4.207 |
| lq_duty's trim banks | 32 to 49 | 4.71 | 3.991 |
| lq_duty's output split | 32 to 48 | 4.64 | 3.818 |

lq_duty sets most of the code's spread (about 4.1 of the 4.71 codes, in quadrature), and in it the
input buffer, the sense inverters and the ramps' starvers; its banks set none. lq_obuf sets the
quadrature error's floor (section 3.1) but not the code. Each figure rests on ten samples, so a
sigma is known to about a fifth.

### 5.2 Why the centre moves with the corner

The I-to-Q spacing at a given code is ck's high time less the gap between ck's rise and ckb's
fall, since lq_div2's master turns on the later of the two. The duty bench gives both at code 32
(ideal 20 uA, 1200 MHz ring), so the code that quadrature needs follows from it without the quad
bench. On the cells as they stood (scratch runs, 17:41 to 17:44 UTC) that code lay +0.6, +7.1 and
-3.1 codes from 32 at tt, ss and ff, which the quad bench at 50 % input confirms (codes 32, 39 and
29, 16:51 to 17:35 UTC). Of the 10 codes between ss and ff, lq_duty's duty at code 32 gave 49.14 % at ss
and 50.71 % at ff, and the ck-to-ckb gap -6.7 and +2.5 ps.

X0a's weak nfet, which centred ck at tt, sets the corner drift: with it at 1.0 um the codes were
-5.7, -3.9 and -6.7, and at 1.09 um -7.4, -7.0 and -7.8, within a code of each other. Fixed bank
units, always on at A, then move every corner alike, about a code a unit. A stronger cross-coupled
pair at the output split moved the skew into ck's duty and left the code where it was (+1.0, +7.5,
-2.9), so the split is not where the centre moves.

## 6. Attempts 4 and 5

Both keep attempt 1's lq_obuf. In lq_duty X0a is 3 / 1.635 um (its nfet at 0.55 of the pfet, 1.5
times the width of 2 / 1.09), X0b to X4 are twice their widths, and A carries fixed units always
on: 8 in attempt 4, 10 in attempt 5. Starvers of twice the length (w 4, l 0.6, m 18) were tried on
the duty bench and left out: the step at ff rose to 0.400 % and the ratio of the ff to the ss step
from 1.38 to 1.54 (17:56 to 17:59 UTC).

The duty bench (ideal 20 uA, 1200 MHz ring) gives the following at code 32 for attempt 5 (18:33
UTC) beside the cell as it stood (17:44 UTC).

| figure | as it stood tt / ss / ff | attempt 5 tt / ss / ff |
|---|---|---|
| code quadrature needs, from 32 | +0.6 / +7.1 / -3.1 | -1.8 / -1.2 / -0.8 |
| step_pct | 0.282 / 0.238 / 0.328 | 0.298 / 0.252 / 0.342 |
| range_pct | 8.44 / 7.19 / 9.33 | 8.83 / 7.55 / 9.70 |
| skew_ps | 1.6 / 6.7 / 2.5 | 1.9 / 5.8 / 3.9 |
| power_uw | 1365 / 1244 / 1487 | 1686 / 1539 / 1842 |

The quad bench with its ten samples gives the following (signoff sim, 23 Dec 2026).

| attempt, corner, I, input | run (UTC) | trim_code, nominal and samples | worst quad_err_deg |
|---|---|---|---|
| 4, ss, 600 MHz, 45 % | 17:55 to 18:02 | 54; 51 to 62 | 2.754 |
| 4, ss, 600 MHz, 55 % | 18:02 to 18:08 | 4; 0 to 14 | 3.273 |
| 4, ff, 600 MHz, 45 % | 18:08 to 18:14 | 47; 43 to 51 | 1.431 |
| 4, ff, 600 MHz, 55 % | 18:14 to 18:20 | 13; 5 to 19 | 1.431 |
| 4, tt, 600 MHz, 45 % | 18:20 to 18:27 | 48; 45 to 54 | 1.960 |
| 5, ss, 600 MHz, 55 % | 18:11 to 18:19 | 6; 0 to 16 | 2.738 |
| 5, ss, 600 MHz, 45 % | 18:19 to 18:25 | 57; 54 to 63 | 2.565 |
| 5, tt, 600 MHz, 45 % | 18:25 to 18:35 | 51; 48 to 57 | 1.939 |
| 5, tt, 600 MHz, 55 % | 18:35 to 18:42 | 11; 2 to 18 | 2.171 |
| 5, ss, 300 MHz, 45 % | 18:25 to 18:35 | 58; 54 to 63 | 1.563 |
| 5, ss, 300 MHz, 55 % | 18:35 to 18:41 | 15; 6 to 21 | 1.666 |
| 5, ff, 600 MHz, 45 % | 18:42 to 18:52 | 49; 45 to 53 | 1.625 |
| 5, ff, 600 MHz, 55 % | 18:52 to 18:59 | 16; 7 to 21 | 1.733 |
| 5, tt, 300 MHz, 45 % | 18:42 to 18:50 | 55; 51 to 60 | 1.466 |
| 5, tt, 300 MHz, 55 % | 18:50 to 18:58 | 18; 8 to 23 | 1.496 |
| 5, ff, 300 MHz, 45 % | 18:59 to 19:03 | 53; 48 to 57 | 1.261 |
| 5, ff, 300 MHz, 55 % | 19:03 to 19:14 | 20; 10 to 24 | 1.272 |

Attempt 5 landed in commit 45565aa and was reverted in 3d1a675. CI of 45565aa (clean clone with an
empty HOME, started 19:06 UTC, rows 8128 s against 4129 s before) failed: the model bench at tt and
the start bench at ff did not finish within their 60 minutes, so bandwidth, margin, jitter, lock
and the start rows gave no value, and `start_duty_cold` read 2.195 % at ss and -40 C against 2 %.
Scratch quad runs shared the cores with that CI run for its first eight minutes only. Both
time-outs are of the two power-up decks' long runs; attempt 5's lq_duty made the model's ring start
run 18 % slower (doc/failures/quad-fix-ci-timeouts.md). The cells are as before attempt 5, and the
pending row stands with its figures. Attempt 4's fixed units left the nominal code at ss 4 with 55
% input, so one sample ran to code 0 and 3.273 degrees; two more units move every corner up by
about two codes.

## 7. Attempt 6: the four-finger stage against the cold start

CI of 45565aa read `start_duty_cold` at 2.195 % at ss and -40 C: all four pins high for 47.8 to
48.3 % of the period, with I at 438 MHz. Scratch decks of the div2 bench's copy A (ideal 1.2 GHz
clock, lq_div2, four lq_obuf into 250 fF, I at 600 MHz), with the signed duty of the pin yi and of
lq_div2's output i beside it, ran at five conditions (23 Dec 2026, 23:56 UTC, to 24 Dec, 00:36 UTC,
one ngspice process a run, no mismatch). The following table gives the pin duty in %, lq_div2's
output in brackets, for the cells before attempt 5 (main), attempt 5 (a5) and four variants of it.

| cells | ss 105 C | ss -40 C | tt 27 C | tt -40 C | ff -40 C |
|---|---|---|---|---|---|
| main | 50.80 (51.03) | 48.88 (49.80) | 50.16 (50.42) | 49.39 (49.96) | 49.94 (50.14) |
| a5 | 50.82 (50.50) | 47.03 (48.68) | 49.26 (49.73) | 47.82 (49.04) | 48.42 (49.33) |
| a5, first stage 12 / 5.2 um | 51.70 (50.61) | 47.80 (48.81) | 49.98 (49.83) | 48.49 (49.15) | 49.04 (49.42) |
| a5, first stage 11.2 / 5.2 um | 51.93 (50.66) | 48.06 (48.90) | 50.20 (49.89) | 48.71 (49.23) | 49.25 (49.49) |
| a5, lq_div2 second inverters 6 / 3 um | 51.79 (51.18) | 48.80 (50.10) | 50.47 (50.65) | 49.33 (50.24) | 49.86 (50.47) |
| a5, lq_div2 second inverters 4.5 / 2.25 um | 51.34 (50.84) | 48.05 (49.50) | 50.00 (50.28) | 48.73 (49.76) | 49.49 (50.17) |

The four-finger first stage doubles the pin duty's spread from ss at 105 C to ss at -40 C, from
1.92 to 3.79 %. Its ~30 fF slows lq_div2's output stage, whose duty falls 1.1 % at the cold end,
and lq_obuf's own share grows from -0.92 to -1.65 % cold and from -0.23 to +0.32 % hot, as the
faster first stage leaves the output stage's rise and fall to set the edges. A 13.2 um first-stage
pfet moved to 14.4 and 16 um made the cold pin worse (2.97 to 3.31 and 3.74 % error on the div2
bench at ss and -40 C, 23 Dec 2026, 23:41 UTC).

Each variant moves the whole spread and narrows it to 3 % at best. The quad bench's ss rows run at
105 C, where attempt 5's samples already reach 1.598 % for a nominal 0.82 % at the pins; the
start's cold row at 438 MHz needs the cold pin above about 47.3 % at 600 MHz (the error scales with
frequency: attempt 5's 2.97 % at 600 MHz is 2.17 % at 438 MHz, against CI's 2.195 %). The 4.5 /
2.25 um inverters meet the cold row (48.05 %, about 1.4 % at 438 MHz) and leave the ss samples
about 0.5 % closer to 2 %. None of the variants ran on the quad or start bench, and none is in the
cells.

The duty's temperature spread and the quadrature floor both sit in lq_obuf's first stage: a larger
stage lowers the mismatch floor and widens the spread. A stage whose complementary pair is tied, as
lq_div2's output pairs are, would hold I against IB without the larger stage; it changes lq_obuf's
ports, so it needs a design review first.

## 8. Attempt 7: attempt 5 with lq_div2's stronger second inverters

Attempt 7 is attempt 5's cells with lq_div2's second output inverters at 4.5 / 2.25 um (for 3 /
1.5), the variant of section 7 that met the cold start row in the scratch decks. The quad bench at
ss with I at 600 MHz and ten samples a point (signoff sim with `-j 3` on a scratch copy, 24 Dec
2026, 06:16 to 06:34 UTC) gives the following.

| input | trim_code, nominal and samples | worst quad_err_deg | duty_err_pct, nominal and worst |
|---|---|---|---|
| 45 % | 57; 54 to 63 | 2.668 | 1.500; 2.147 (sample 6) |
| 55 % | 6; 0 to 16 | 3.083 (sample 5) | 1.520; 2.120 |

Against attempt 5 at the same points (2.565 and 2.738 degrees, duty within 2 %), the stronger
inverters raise the hot pins' duty error, as section 7's table showed at ss and 105 C (51.34 %
against 50.82 %), so that four samples miss the duty row and one the quadrature row. Attempt 7 was
not run at other points or corners and is not in the cells.

## 9. The tied output buffers, reviewed and not built

Section 7 ended on a plan: two complementary buffers whose first stages are joined by a weak
cross-coupled pair, as lq_div2 joins its output pairs, so that I and IB switch together without a
larger first stage. The plan went to a design review that read only the specification and the plan
(24 Dec 2026, design review row P6). By hand analysis a pair at a third of the first stage cuts the
buffers' share of the I-to-IB skew by 7 to 20 %, where the four-finger stage gives about 50 %; the
pair's own devices add an offset, and at 0.79 of a stage or more a side no longer switches without
its complement. The review also found that the plan's budget does not close: section 5.1 already
shows 2.975 degrees at ss, 600 MHz and 50 % input with lq_obuf's mismatch taken out, so most of the
error lies outside the buffers. The plan was not built.

## 10. Attempts 8 and 9: a smaller first stage, and attempt 5 under the new duty measure

The start bench now reads the duty over about 90 whole I periods, not one (CI-time attempt 5).
Attempt 5's cells on that bench (scratch copy, 24 Dec 2026, 08:27 to 08:54 UTC) give 0.195 % at tt,
1.312 % at tt and -40 C, 0.787 % at ss and 1.979 % at ss and -40 C: the cold row that CI of 45565aa
missed at 2.195 % on one period holds, by 0.02 %.

Attempts 8 and 9 keep attempt 5's lq_duty and the cells' lq_div2, and give lq_obuf's first stage
twice (6.6 / 2.2 um, two fingers) and three times (9.9 / 3.3 um, three fingers) the width of the
cells', for four in attempt 5. The quad bench at ss with I at 600 MHz and ten samples a point, and
the start bench at ss and -40 C, give the following (scratch copies, 24 Dec 2026, 08:24 to 09:38
UTC).

| attempt | first stage | worst quad_err_deg, 45 / 55 % | worst duty_err_pct, 45 / 55 % | start_duty at ss, -40 C |
|---|---|---|---|---|
| 5 | 13.2 / 4.4 um | 2.565 / 2.738 (section 6) | within 2 | 1.979 % |
| 8 | 6.6 / 2.2 um | 2.479 / 3.127 (sample 1) | 1.827 / 1.805 | 1.177 % |
| 9 | 9.9 / 3.3 um | 2.403 / 2.781 | 1.727 / 1.703 | 1.535 % |

Attempt 9 meets both rows at the point where the cells miss and keeps 0.47 % to the cold start
row. It ran at no other point or corner, nor on the block benches, and is not in the cells: the
whole quad bench at three corners, the start bench at every corner, the duty, div2 and obuf
benches and a CI run come before it can land.

## 11. What remains and what was not run

The figures in this section are of attempt 5's cells, which are not in the cells.

- At ss with I at 600 MHz the samples still reach both ends of the trim, code 63 with 45 % input
  and code 0 with 55 %. The quadrature holds there, but lq_qtrim raises trim_fail on a search
  whose six decisions all agree. The step follows the corner (0.252 % at ss, 0.342 % at ff on the
  same 20 uA), and a 6-bit trim cannot give the reach at ss and the 0.3 % step at ff together
  (pending row `duty_reach`).
- The blocks' own budgets moved: lq_obuf's duty error on the obuf bench's ideal 50 ps driver is
  1.006 % at ss against 1 %, and its rise over fall 1.200 at ff against 1.1 (obuf bench, 18:41
  UTC); lq_duty's ck-to-ckb skew is 1.9, 5.8 and 3.9 ps at tt, ss and ff against 2 ps, 6.7 ps at
  ss before. The pending rows give the figures of the cells as they are.
- The div2 bench (lq_obuf on its pins into 250 fF, 600 MHz) gives a pin duty error of 0.451, 0.819
  and 0.896 % at tt, ss and ff, against 0.261, 0.799 and 0.170 % before (18:41 to 18:48 UTC).
- The crossings (doc/crossings.md) were not run on attempt 5's cells. In CI of 45565aa the model
  bench at tt and the start bench at ff timed out (doc/failures/quad-fix-ci-timeouts.md) and
  start_duty_cold missed (section 7).
- Attempts 1 to 3 ran only at ss with I at 600 MHz, and in the block benches that section 4 names.
- Attempt 6's variants ran only in the scratch decks of section 7, on nominal devices.
