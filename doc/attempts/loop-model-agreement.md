# loop: agreement of the model with the transistor loop (limit 20 %)

## 1. Target and measure

The row model_agreement holds the largest difference between the transistor loop and the model on
the same 1 ns phase step, over the first 0.5 us and as a share of the step, to at most 20 %. The
loop bench's run (c) gives the transistor side: the whole loop on transistors at N = 12 from the
preset that band search and park leave, with the reference placed 1 ns ahead of the first feedback
edge. The model side is `model.compare.step_error` on the tables that the same bench measures at
the same corner (ring table, pump, filter and delays).

## 2. Starting point

The bench runs of 20 Dec 2026 from 17:36 to 19:39 UTC read 33.7 % at tt, 72.5 % at ss and 29.6 %
at ff. In the ss and ff runs the model started at its own control for 1200 MHz, since the bench
gave the preset as the transistor run's control at lock (the `vctl_end` option of `step_error`).
The tt run, made before that option, started the model at the preset.

## 3. Causes found

The causes were found on the recorded runs of section 2 and on scratch runs of the ring alone.

The first cause is the start of the model. The ring's frequency in run (c) was read from each
feedback period (24 ring cycles) and compared with the model's table at that period's mean
control. Over the first feedback period after release the two agree within 0.03 % at tt, 0.08 %
at ss and 0.19 % at ff, so the model's ring at the preset control is already the transistor
ring at the preset control. Starting the model at its own lock control moved it away from the
transistor run's operating point by 6.5 mV at tt and 9.5 mV at ss. This was an error of the
comparison.

The second and larger cause is the ring's creep after it starts. The bench starts the ring 9 ns
before release, and the ring then runs faster at a fixed control for microseconds while the
bottom plates of its off capacitors settle (doc/failures/ring-bank-plate-creep.md). The ratio of
the transistor ring's frequency to the model's table in run (c) rose from 1.000 to 1.0058 at tt
and from 1.001 to 1.010 at ss over the 0.5 us window. A faster ring makes the feedback early, so
the transistor response overshoots to -515 ps at tt and -827 ps at ss, where the model, whose
ring is fixed to its table, reaches -182 ps and -172 ps from the preset (-117 ps and -104 ps from
its own lock control). The bench's start makes this a stimulus that the model did not receive,
besides the 1 ns step.

The pump's short-pulse charge is already in the model through pump_charge.csv. The window of
0.5 us holds the largest differences near 0.3 us, well inside it, so neither was changed.

## 4. Attempts

Each attempt is a loop bench run at tt, `signoff sim signoff/lepus_quad.toml loop --corner tt`
with `--samples 0`. In both, the model starts at the preset control, and its ring runs at its
table's frequency times a ratio taken from a separate run of the ring alone with its real bias, at
the preset code and control, started 9 ns before release as in the loop runs. The attempts differ
in that ratio. The following table gives the figures of each attempt. The static figure is the
same comparison with the model's ring held at its table, which the bench prints beside
step_err_pct.

| attempt | ratio given to the model | run | step_err_pct | step_err_static_pct |
|---|---|---|---|---|
| 1 | the ring alone's frequency against its own first reference period after release | 20 Dec 2026, 20:38 UTC, /tmp/lq/loop2/loop_tt1 | 11.19 | 29.39 |
| 2 | the ring alone's frequency against the model's table at the same code and control | 20 Dec 2026, 22:14 UTC, /tmp/lq/loop2/loop_tt2 | 7.29 | 29.39 |

Attempt 1 was then run at ss and ff as well, where it read 19.00 % and 22.00 % (section 5). It
drops the difference between the ring alone at its start and the model's table, which is 0.09 %
at tt, 0.14 % at ss and 0.32 % at ff. That difference is real: the ring bench times each code in
a short window just after a code change or after the ring starts, and the ring alone run
continuously from its start at the same code and control reads those few tenths of a percent
faster. Attempt 2 keeps it, and needs no choice of a reference period. On the recorded runs of
attempt 1 (the runs of section 5) the comparison of attempt 2 reads 7.29 % at tt, 9.02 % at ss
and 9.02 % at ff.

With either ratio the model still overshoots less than the transistors. The transistor ring's
frequency against the table rises by 0.56 % over the window in run (c) at tt and by 0.42 % in the
ring-alone run. The extra 0.14 % appears within the first 120 ns, while the control still swings
by up to 50 mV after each pump pulse, and then stays constant, so it is not a gain error of the
table. A scratch run of the ring alone with its real loads (lq_duty and a running lq_pre16) at ss
gave the same creep as the ring alone, within 0.01 %. A scratch run of the ring driven by run
(a)'s control waveform stopped on "Timestep too small" at 125 ns and gave no figure.

## 5. Final runs

The runs of the bench as it stands (attempt 2) and the runs of attempt 1 at ss and ff are listed
below. Each is `signoff sim signoff/lepus_quad.toml loop --corner C --samples 0` on 20 Dec 2026
on the cells of 19:23 UTC (lq_cmp) and earlier, one at a time on a machine shared with other
runs. The following table gives their figures and wall times.

| corner | bench | run (UTC) | step_err_pct | step_err_static_pct | ring_start_pct | ring_creep_pct | wall time |
|---|---|---|---|---|---|---|---|
| tt | attempt 2 | 22:14 | 7.29 | 29.39 | 0.09 | 0.42 | 14.5 min |
| ss | attempt 2 | 22:30 | 9.02 | 66.37 | 0.13 | 0.85 | 14.0 min |
| ff | attempt 2 | 22:47 | 9.02 | 29.30 | 0.32 | 0.18 | 15.5 min |
| ss | attempt 1 | 21:26 | 19.00 | 66.37 | not printed | 0.85 | 18.8 min |
| ff | attempt 1 | 21:49 | 22.00 | 29.30 | not printed | 0.18 | 23.5 min |

The ff run of attempt 1 needed a second round of park runs in the preset search, which then ran
one process at a time. The bench now gives such a round all three processes.

The row is met at every corner with the ratio of attempt 2. What remains, 7 to 9 % of the step,
is the part of the ring's drift that the ring alone does not show (section 4), and at every
corner the transistor loop overshoots further than the model.
