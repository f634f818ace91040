# lq_qtrim: the quadrature trim kept its trial bit on the wrong decision

## 1. Fault

lq_qtrim kept a trial bit of t[5:0] when `dec` was high. On transistors a higher t[5:0] delays Q
against I, and `dec` is high when Q lags I by more than 90 degrees, so a high `dec` puts the
crossing below the trial code. Each decision therefore moved the code away from quadrature, the
code ran to 0 or 63 and trim_fail was raised. The benches passed because each of them held the
opposite of one of these two facts. The quad bench ran its own search, which cleared the bit on a
high `dec`, and the logic bench's plant had the quadrature error falling with t.

## 2. Sense on transistors

The quad bench's chain held at fixed codes at tt, with I at 600 MHz and 45 % input, gives the
figures below. They come from scratch copies of the bench's deck with the search taken out (23 Dec
2026, 01:39 to 01:41 UTC), with the lag read from the loaded I and Q after 60 ns, xp - xn at 99 ns
and `dec` at 103 ns.

| t[5:0] | I-to-Q lag less 90 degrees | xp - xn | dec |
|---|---|---|---|
| 16 | -19.62 | -466 mV | 0 |
| 32 | -11.18 | -265 mV | 0 |
| 48 | -2.86 | -66 mV | 0 |
| 63 | +5.09 | +125 mV | 1 |

## 3. The benches made to show it

The two benches were first given the transistors' sense around the shipped lq_qtrim. The quad
bench took lq_qtrim's decisions, keeping the trial bit on a high `dec`. The plant's error rose with
t, and the logic cases expected the final code at or below the crossing and a comparator stuck high
to leave t at 0. Both benches failed, as the table shows (23 Dec 2026).

| run | UTC | result |
|---|---|---|
| quad bench, tt (`signoff sim`) | 00:09 to 00:31 | quad_err_deg 24.42 to 27.17 over the four points, with the code at 0 for 45 % input and at 63 for 55 %, and 21.10 to 31.67 over the 40 mismatch samples |
| logic bench | 00:09:36 to 00:10:05 | failures = 13, the nine lock cases and the two kept end-of-bank cases with trim_fail raised and t at 63, and both stuck comparator cases |

## 4. Fix

lq_qtrim now keeps the trial bit when `dec` is low and clears it when `dec` is high. lq_top's
comparator inputs are unchanged (xp on inp), so `dec` means the same in every bench that reads it.
The quad bench's search keeps its rule, which is now the logic's. The unit test
`tests/unit/test_qtrim_rule.py` runs lq_qtrim in Icarus on all 64 sequences of six decisions at
N = 12 and N = 6, and holds its trial codes and final trim equal to the search read from the deck.
On the shipped lq_qtrim it fails (23 Dec 2026, 01:41 UTC).

## 5. Runs after the fix

The runs after the fix are listed below (23 Dec 2026). The quad bench's worst figures at each
corner, and under mismatch at tt, equal those of the CI run of 21 Dec 2026, since its search did
not change.

| run | UTC | result |
|---|---|---|
| logic bench | 00:15:40 to 00:16:05, and 01:41:49 to 01:42:13 on the final files | failures = 0, unknown_outputs = 0 |
| logic bench on a copy with the fault logic_count_threshold_one | 00:32:46 to 00:33:08 | failures = 1 |
| make unit | 00:32, and 01:41 on the final files | 194 tests pass |
| quad bench, tt | 00:32 to 00:55 | quad_err_deg 0.154 to 0.383 (codes 13 to 52) and 0.230 to 2.473 under mismatch, duty_err_pct at most 0.453 and 0.830 under mismatch |
| quad bench, ss | 00:55 to 01:16 | quad_err_deg 0.205 to 1.075 (codes 13 to 63), duty_err_pct at most 0.938 |
| quad bench, ff | 01:16 to 01:38 | quad_err_deg 0.135 to 0.356 (codes 12 to 48) and 0.138 to 1.928 under mismatch, duty_err_pct at most 0.375 and 0.597 under mismatch |

`signoff sim` at ss also ran the ten mismatch samples a point, which `signoff run` takes at tt
only. There six of the 40 samples end above 3 degrees, five at 600 MHz and 45 % input with the
code at 62 or 63 (at most 4.288 degrees) and one at 600 MHz and 55 % input with the code at 15
(3.375 degrees), and duty_err_pct reaches 1.513. These samples were not examined further.
