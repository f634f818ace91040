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
| ring and model benches run the same ring table decks, and the model and loop benches the same pump, filter and delay decks: a deck is run once in a sign-off run and its outputs copied to the other bench (`benchenv.ngspice`, share; removed in attempt 3) | about 20 CPU min a corner for the model, 3 to 5 for the loop |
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

### Attempt 3 (21 Dec 2026)

Two changes, one that saves time and one that costs it. The following table gives them.

| change | effect |
|---|---|
| spur: the lock runs on Gear-2 at a 32 ps maximum step in place of trap at 16 ps (doc/attempts/spur-bench-time.md, section 5) | about half of each lock run: 64 to 81 s of CPU time alone in place of about 150 |
| the shared runs of attempt 2 removed: the ring, model and loop benches each run their own decks again | the model's own ring table and block runs, about 20 CPU minutes a corner, and the loop's pump, filter and delay runs |

The shared runs went because benches share no results and write no cache: a bench's figures come
from its own simulations in its own folder, and a store of runs that one bench writes and another
reads is such a cache, however exact its key.

The clean-clone run of 21 Dec 2026 from 09:21 UTC (commit 6ceb7ef, empty HOME) passed in 6302 s
(105 minutes), with 672 minutes of user CPU time; one layout process (Magic, single-threaded) was
on the machine beside it. Every figure but the spur's equals the run of 04:49 UTC; the spur reads
-87.25, -83.28 and -86.86 dBc at tt, ss and ff and -83.54 dBc at worst over the samples.

| part of the run | time |
|---|---|
| unit tests | under 1 min |
| `signoff run`, rows | 5251 s |
| `signoff run`, the four planted faults | 1035 s |

Inside the run the benches took ring 22.4 to 27.8 minutes a corner, model 33.1 to 35.7, loop 22.7
to 25.5 (started at 58.5 to 62.0 minutes), spur 5.0 to 10.2 a run and quad 2.2 to 13.6 a run.

Three changes were tried for this attempt and not kept: Gear-2 for a quad deck (138 s against
128 s of CPU time at 45 % and 600 MHz, and the untrimmed error moved from 11.20 to 10.88 deg and
the trim code from 52 to 51), three measured cycles a code in the ring table (section 4), and a
quad trim schedule with shorter waits for the smaller bits, which would move every trimmed figure
with the 40 mismatch samples 0.5 deg from their limit (2.47 deg against 3).

### Attempt 4 (24 Dec 2026)

The CI run of commit 45565aa (23 Dec 2026) lost the model bench at tt and the start bench at ff to
their 60-minute time-outs (doc/failures/quad-fix-ci-timeouts.md). Both run one power-up deck from
0 V with 4 us of quiet supply and bias before ring_en. The following table gives what changed.

| change | effect |
|---|---|
| the model's ring start run (blockchar.ring_start) at steps of up to 1 ns, not 50 ps | 55361 steps against 137843 at tt; the model bench alone 11.0 min at tt and 9.4 at ss (35 and 36 CPU minutes), 24 Dec 2026, 01:03 UTC; its figures as in CI of 124d75b, lock time within 0.1 us |
| the start bench's time-out 90 minutes, not 60 | none on the work: at tt the run takes 1415 s of CPU time alone, and ran past 60 minutes with 14 processes on 8 cores |

The same 1 ns step in the start bench was tried and not kept: its duty figures moved by up to 0.6
%, at tt from 0.722 to 1.098 %, at ss from 1.552 to 1.207 % and at ss and -40 C from 0.787 to 1.394
% (the 0.1 ns figures from the CI run below, the 1 ns ones from scratch runs of 23 Dec 2026, 23:47
UTC, and 24 Dec, 00:41 UTC). At tt with steps of up to 0.05, 0.1, 0.2 and 1 ns the pin duty error
reads 1.017, 0.722, 0.755 and 1.098 %, and lq_duty's output duty 47.65, 49.12, 48.78 and 47.13 %
(scratch runs of the start deck, 24 Dec 2026, from 03:11 UTC for 0.05 and 0.2 ns): the figure does
not settle as the step shrinks, and moves by a few tenths of a percent in no order. The bench reads
the duty of one period; a duty taken over many periods would have to replace it before the step can
change.

The clean-clone run of 24 Dec 2026 from 01:17 UTC (commit 273d537, empty HOME) gave SIGNOFF OPEN
with exit 0 in 6672 s (111 minutes): rows 5908 s, faults 752 s. Inside it the benches took ring
14.7 to 26.2 minutes a corner, model 43.2 to 58.2, loop 41.9 to 46.1, spur 2.6 to 8.2 a run, quad
1.4 to 2.9 a run and start 18.0 to 37.5. The locked rows' runs took the first 61 minutes; the
start bench's five runs began after them, and its run at ff (37.5 minutes) ended the rows while
the other cores stood idle for its last 4.5 minutes. Every bench ran 1.3 to 1.6 times as long as in
the run of 23 Dec 2026 from 13:13 UTC on nearly the same benches (4747 s), though nothing else ran
on the machine; the machine's speed differed between the two runs, and the whole run is 9
minutes inside CI's 120.

### Attempt 5 (24 Dec 2026)

Commit 273d537, whose clean-clone run here took 6672 s, ran past CI's 7200 s when it landed, and
the command benches still ran more ngspice processes than the core that signoff hands each run
(ring and model four, loop and spur three). A quad run at tt, 600 MHz and 45 % took 107 s of CPU
time alone, 108 s each with eight at once and 155 s each with 22 at once (scratch runs, 24 Dec
2026, 05:51 to 06:05 UTC): more processes than cores only slow every run. The following table
gives what changed.

| change | effect |
|---|---|
| every command bench holds its ngspice processes to OMP_NUM_THREADS (benchenv.processes) | one process a run in `signoff run`: eight on the 8 cores; alone at tt the ring bench took 17.8 min, the loop 32.2 and the model 41.1 one run after another (06:06 to 06:47 UTC, four to nine processes on the machine), the same figures as CI of 273d537 |
| `pump_trim_law` on a pump bench of its own (benches/pump.py: the model's pump tables alone, 1.3 min a corner), at every corner | the planted pump fault reruns three pump runs and no model (154 s in the fault phase) |
| quad: vectors saved for the measures only, steps of up to 1/83 of a ring period (10 ps with I at 600 MHz as before, 20 ps at 300) | at 600 MHz every figure as before; at tt, 300 MHz, 45 %: quad_raw_deg 10.18 to 10.01, duty_err_pct 0.217 to 0.244, quad_err_deg 0.240 to 0.284, code 51 in both; the saves alone 1709 against 1831 s of CPU time for eleven runs at 600 MHz (22 processes on the machine); in CI a run takes 0.9 to 1.1 minutes at 300 MHz and 1.6 to 1.9 at 600 |
| start: the duty over whole I periods from 6.6 to 6.8 us (about 90), crossings interpolated between points, steps of up to 1 ns | start_duty 0.514 / 0.783 / 0.624 % at tt / ss / ff against the one-period 0.722 / 1.552 / 0.956, and at -40 C 0.204 / 0.674 against 1.020 / 0.787 |

The clean-clone run of 24 Dec 2026 from 06:50 UTC (commit a0afc3d, empty HOME) gave SIGNOFF OPEN
with exit 0 in 5398 s (90 minutes): rows 4912 s, faults 472 s, the same five items open as before.
The ring bench took 12.8 to 18.0 minutes a corner, the model 37.2 to 48.2, the loop 26.3 to 32.0,
spur 4.2 to 4.7 a run, quad 0.9 to 1.9 a run and start 14.4 to 33.3. All 8 cores were busy until
75 minutes in. The start bench's runs began 48 minutes in, once every locked row's run had begun,
and its run at ff (33.3 minutes) ended the rows with the other cores idle for 6.5 minutes. The run
is about 75 minutes of the 8 cores' work, of which the quad bench's 132 runs are about 175 CPU
minutes, the model's three 124, the start bench's five 107, the loop's three 87 and the ring's 45.
Two power-up runs of the ring dominate the longest runs: the model's ring start took 12.5, 9.8 and
24.0 minutes at tt, ss and ff, and the start bench at ff 33.3, both at about 23 points a ring cycle
over 2.5 us of oscillation.

## 4. Why the target is out of reach

Each bench's CPU time alone at tt, on 21 Dec 2026, is the work that CI cannot do without. The
following table gives it with the runs that the specification's rows and the planted faults ask
for.

| bench | CPU time a run alone (tt) | runs in CI | CPU minutes |
|---|---|---|---|
| ring | 17.8 min (09:12 UTC) | 3 | 53 |
| model | 30.5 min (09:12 UTC) | 3, and 1 for `cp_trim_fixed_one` | 122 |
| loop | 39.9 min (11:13 UTC) | 3 | 120 |
| spur | 6.3 min (09:08 UTC) | 13, and 3 for `cp_park_switch_phase` | 101 |
| quad | 2.0 min (08:57 UTC) | 52, and 12 for `qdet_xnor_wrong_pin` | 128 |
| logic | 0.7 min | 2 | 1 |

In all about 525 CPU minutes, or 66 minutes on 8 cores if the work packed perfectly and
ran as fast as it does alone; on the loaded machine each process runs slower (the CI run's 672
minutes of CPU time). The 40 mismatch samples of the quad rows and the 10 of the spur rows are
locked, the three corners and the two loop runs are the specification's, and the ring's 64 codes
at five controls are what its range, overlap, step and drift rows read and what the model fits. No
cut that keeps those measurements brings the work under 45 minutes on this machine, so
`bench_time` stays pending, printed as unmet with the run of 09:21 UTC as its best figure after
three attempts.

One cut was tried outside CI and not committed: the ring bench at tt
with three measured cycles a code in place of four (`signoff sim ... ring --corner tt` on a copy,
21 Dec 2026, 06:40 UTC) gave step_ratio 2.033 (2.017 with four), overlap 1.941 (1.983), f_high
1774 MHz (1775), hold_margin -0.608 % (-0.606) and 894 s of CPU time at a load of about 7 (the
run with four took 1288 s at a load of 25 to 40, so the two times are not a like comparison).
The 101-minute run of attempt 2 remains the shortest clean-clone run; it rested on the shared
runs removed in attempt 3.
