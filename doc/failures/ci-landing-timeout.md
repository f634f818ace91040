# CI past 7200 s at landing (commit 273d537)

Commit 273d537 took 6672 s in a clean-clone run here and ran past CI's 7200 s when it landed.

Cause: the command benches ran more ngspice processes than the one core that signoff hands each
run (ring and model four, loop and spur three): about 26 processes on 8 cores for the first hour,
where a quad run takes 155 s of CPU time against 107 s alone or with eight at once (scratch runs,
24 Dec 2026, 05:51 to 06:05 UTC). The start bench's runs begin only once every locked row's run
has begun, and the machine's speed varies by 1.3 to 1.6 times from day to day.

Fix: every command bench holds its ngspice processes to OMP_NUM_THREADS; the pump's trim law has a
pump bench of its own, so its planted fault reruns no model; the quad bench saves only what it
measures and steps by the ring period; the start bench reads its duty over whole periods and takes
steps of up to 1 ns (start-duty-one-period.md). CI of a0afc3d: 5398 s (doc/attempts/ci-time.md,
attempt 5).
