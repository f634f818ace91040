# Model bench: eight minutes a corner on four processes

## 1. Target and measure

The model bench should take at most 8 minutes a corner through `signoff sim
signoff/lepus_quad.toml model --corner C`, with at most four ngspice processes at once. The time
is signoff's wall time for the whole bench. Each run also logs every ngspice run's start and end
in `ngspice_runs.csv`; the sum of those durations over four is the least time that four processes
allow, and the idle time is what the pool leaves unused.

## 2. Attempts

Attempts 2 and 3 ran the bench on the same cells (netlist sha256 a6dcf8408909 as signoff writes
it for the model bench). Attempt 1 ran on the cells of 19:20 UTC, which differ only in lq_cmp's
input pair, a block that none of the bench's runs simulates. Every run shared a machine of eight
cores with other benches. The following table gives the runs, their wall times and the ngspice
work in each; the load average was not read during attempt 1.

| attempt | change | corner | run (20 Dec 2026, UTC) | wall time | ngspice total | idle slot time | load average |
|---|---|---|---|---|---|---|---|
| 1 | noise run started at once from `noisechar.lock_point`, one pool of five processes | tt | /tmp/lq/model2/tt4, 18:58 | 11.5 min | 3121 s | 275 s | |
| 1 | same | ss | /tmp/lq/model2/ss, 19:20 | 11.3 min | 3068 s | 267 s | |
| 2 | the pool cut to four processes | tt | /tmp/lq/model3/tt, 20:18 | 8.0 min | 1729 s | 155 s | 5 to 7 |
| 2 | same | ss | /tmp/lq/model3/ss, 20:27 | 9.9 min | 2153 s | 179 s | 5 to 8 |
| 2 | same | ff | /tmp/lq/model3/ff, 20:41 | 8.4 min | 1820 s | 187 s | 5 to 9 |
| 3 | the noise run's kept process counts the processes that its own runs hold | tt | /tmp/lq/model3/fault_tt, 20:53 (the fault's copy) | 7.8 min | 1731 s | 90 s | 5 to 7 |
| 3 | same | tt | /tmp/lq/model3/tt_b, 21:13 | 8.4 min | 1924 s | 51 s | 8 to 9 |
| 3 | same | ss | /tmp/lq/model3/ss_b, 21:23 | 9.7 min | 2221 s | 77 s | 7 to 9 |
| 3 | same | ff | /tmp/lq/model3/ff_b, 21:33 | 9.7 min | 2226 s | 91 s | 7 to 9 |

In attempt 2 the process kept for the noise run stood idle while its two kick runs went on and
its last run waited for them. Attempt 3 keeps that process only while none of the noise run's
own runs is going, and the idle time fell to 51 to 91 slot-seconds, about 15 to 25 s of wall time.
Both ff runs stop after the characterisation, when the band search fails at ratio 12
(doc/failures/ring-ff-search-ratio12.md); their times include every ngspice run.

## 3. Why the target is missed

The bench now ends within about 20 s of the least time that its ngspice work allows on four
processes, so its time follows that work. At ss the work is 2150 to 2220 s, of which the ring table
(`ring.measure`, 64 codes at five controls in eight runs, with the four drift ends) takes about 1450
s, the noise characterisation about 420 s with its lock point, and the pump, filter and delay runs
about 290 s. Its ring windows are longest at ss, where the ring is slowest. The bench's CPU time at
ss was 1950 s in attempt 3, so even on an idle machine the ss run needs about 8.1 minutes on four
processes. The same work at tt took 1729 s at a load average near 6 and 1924 s near 8.5, so the wall
time also moves by a tenth to a fifth with the other benches on the machine: at ff the first run
took 1820 s near a load of 6 and the second 2226 s near 8.5, with 26.1 and 32.5 minutes of CPU time.

The model bench calls each characterisation unchanged, and none of its runs can be left out: the
ring table and drift ends feed the fit and the drift case, and the noise run feeds the jitter.
Meeting 8 minutes at ss needs either a fifth process or less work in the ring table at ss, which
is the ring bench's measurement.
