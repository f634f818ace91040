# Quadrature fix under mismatch: CI time-outs and cold start duty

Commit 45565aa (lq_obuf first stage in four fingers, lq_duty X0a to X4 wider, ten fixed trim units,
noisechar.py's C_OBUF 5 to 30 fF) met the quad bench's mismatch rows at every corner, but its CI
run failed: the model bench at tt and the start bench at ff did not finish within 60 minutes (rows
8128 s against 4129 s), and start_duty_cold read 2.195 % at ss and -40 C against 2 %.

Cause of the time-outs: both benches run one long power-up deck from 0 V, 4 us before ring_en and
2.5 to 2.8 us of ring after it: the start bench's whole chain at steps of up to 0.1 ns, and the
model's ring start run (blockchar.ring_start) at up to 50 ps, 80000 steps before the ring starts.
That run was the model bench's longest: 50.3 of the bench's 51 minutes in a run of the model at tt
on attempt 5's cells (23 Dec 2026, from 23:36 UTC, 65 CPU minutes on a machine with about 13
processes on 8 cores). Attempt 5's lq_duty made it 18 % slower (1305 s of CPU time against 1110 s
for the cells before it, the same deck at tt side by side from 00:10 UTC). The start bench on the
cells before attempt 5 also ran past 60 minutes at tt on that loaded machine (23:30 to 00:30 UTC);
alone it takes 1415 s of CPU time (24 Dec 2026, 00:33 UTC).

Cause of the cold duty miss: attempt 5's first stage loads lq_div2 with ~30 fF and doubles the
pins' duty spread from 105 to -40 C at ss (doc/attempts/quad-mismatch-corners.md, section 7).

Fix: the ring start run takes steps of up to 1 ns, so its quiet 4 us take about 4000 steps: 55361
steps in all against 137843 at tt, and 618 s of CPU time (from 00:33 UTC, four processes on the
machine) against 1110 s (from 00:10 UTC, about ten), with the start curve's windows within 0.1 % of
the run at 50 ps (first window +0.03 % at 50 ps and -0.02 % at 1 ns, lowest -0.85 and -0.88 %). The
settled ring reads 0.25 % lower (990.8 against 993.3 MHz); the model takes only the ratio. The
start bench's time-out is 90 minutes, and it now reads its duty over whole periods at steps of up
to 1 ns (start-duty-one-period.md); on that measure attempt 5's cold duty at ss is 1.979 %
(doc/attempts/quad-mismatch-corners.md, section 10). Attempt 5 is not in the cells.
