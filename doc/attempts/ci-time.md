# CI's wall time: 45 minutes at most, 30 the aim

## 1. Target and measure

Issue 'Logic, model and corners' allows CI at most 45 minutes on a clean clone and aims at 30.
The measure is the wall time that `.ci/run` prints on its last line, in a clean clone with an
empty HOME on this machine (8 cores, 24 GB). CI itself stops a run at 120 minutes.

## 2. Where the time went

The clean-clone run of 20 Dec 2026 (commit 06f02a1) did not end within CI's 120 minutes. Each
bench was then run alone at tt on 21 Dec 2026 from 03:04 UTC, all six side by side, with
`/usr/bin/time` around `signoff sim`; CPU time counts every ngspice process of the bench. The
following table gives those runs and what CI runs of each bench.

| bench | CPU time at tt | runs in CI | what costs most |
|---|---|---|---|
| ring | 21.5 min | 3 corners | the 64-code table, 320 code windows at a 14 ps maximum step |
| model | 35.5 min | 3 corners | the same ring table again (56 % of its ngspice time), the noise run (23 %) |
| loop | 51.7 min | 3 corners | a third 64-code ring table (for the step comparison's fit), the 3 us settling run |
| spur | about 15 min a run | 13 (tt and 10 samples, ss, ff) | three lock runs of 2 us at a 16 ps step |
| quad | 3.2 to 3.3 min a run | 52 (4 points at 3 corners, 40 samples) | 392 ns at a 10 ps step on about 275 transistors |
| logic | 0.7 min | 1 | |

The planted faults run again after every other check, each on a quarter of the cores:
`cp_trim_fixed_one` reran the model at three corners (about 105 CPU minutes),
`cp_park_switch_phase` the spur at three, `qdet_xnor_wrong_pin` quad's 12 nominal points. In all
about 1000 CPU minutes, or two hours on 8 cores.

## 3. Attempts

### Attempt 1 (20 Dec 2026)

Four ngspice processes in the model bench, the spur decks cut to the two vectors that the measure
reads (doc/failures/spur-memory.md), bench time-outs raised. The clean-clone run took over 120
minutes.

### Attempt 2 (21 Dec 2026)

Each change keeps what the benches measure; where a figure moves, the run that moved it is named.

| change | saving |
|---|---|
| loop: the step comparison's model takes the band curves of run (a), codes c-1 to c+1, in place of its own 64-code table | about 20 CPU min a corner |
| ring and model benches run the same ring table decks, and the model and loop benches the same pump, filter and delay decks: a deck is run once in a sign-off run and its outputs copied to the other bench (`benchenv.ngspice`, share) | about 20 CPU min a corner for the model, 3 to 5 for the loop |
| the ib step run only in the ring bench, which prints `dfdib_pct_pct` | about 1 CPU min a ring call elsewhere |
| `cp_trim_fixed_one` caught by the project row `pump_trim_law` at tt in place of `bandwidth_low` at three corners | about 70 CPU min in the fault phase |
| KLU in the quad and spur decks (`.options klu`; the loop decks had it already) | 11 % on a quad deck, 14 % on a spur lock deck; a ring deck gained nothing |
| quad: the detector's filters start at mid-supply and the first decision comes at 50 ns, not 99 ns; duty pre-runs of 12 ns, not 20 | 15 % of each quad run |
| spur: the lock runs start 5 mV off lock and stop at 1.6 us (doc/attempts/spur-bench-time.md) | a fifth of each lock run |
| loop: the settling run (a) stops at 2 us, not 3 | a third of run (a) |

A 20 ps step for quad (30 % less time) was tried on four points and not kept: it moved the trim
code by up to two and the trimmed error by up to 0.54 deg at ff.

The clean-clone run of 21 Dec 2026 from 04:49 UTC (commit f5ce124, empty HOME) passed in 6053 s
(101 minutes), with 659 minutes of user CPU time; three runs of the whole transistor settle were
on the machine beside it at the lowest priority for most of it. The first try of this attempt
(04:06 UTC, commit d5f65f8) set KLU for every deck through `[spice] options` and lost the model
bench at every corner (doc/failures/model-noise-klu.md); it was stopped after 42 minutes.

| part of the run | time |
|---|---|
| unit tests | under 1 min |
| `signoff run`, rows | 4904 s |
| `signoff run`, the four planted faults | 1134 s |

The rows' part ends with the three loop benches: signoff starts the runs in the order of the
locked rows (ring, model, quad, spur, loop), so the loops start after 55 minutes and take 25 to
30 minutes each, with the machine half idle at the end. The faults' part ends with quad's twelve
points of `qdet_xnor_wrong_pin`, two at a time.

## 4. Why the target is still missed

The work left is about 660 CPU minutes: 82 minutes on 8 cores at best. Quad's 52 runs (the
locked mismatch rows' 40 samples among them) and spur's 13 runs are each about a fifth of it, the
three loops and the ring with the model the rest. Meeting 45 minutes needs about half the work
gone, or the loop started first; no cut that keeps what the benches measure was found for that
in this attempt. Left for a third attempt: the ring table's four measured cycles a code cut to
three, the spur's band search shared between a sample's runs, and the loop's step run (the chain
that ends the rows' part) shortened.

One of those was tried outside CI for the third attempt and not committed: the ring bench at tt
with three measured cycles a code in place of four (`signoff sim ... ring --corner tt` on a copy,
21 Dec 2026, 06:40 UTC) gave step_ratio 2.033 (2.017 with four), overlap 1.941 (1.983), f_high
1774 MHz (1775), hold_margin -0.608 % (-0.606) and 894 s of CPU time at a load of about 7 (the
run with four took 1288 s at a load of 25 to 40, so the two times are not a like comparison).
