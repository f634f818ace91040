# loop: the first transistor loop took 36 minutes

The first whole transistor loop at tt (2 us, 16 ps maximum step, default solver) locked, with
1.8 ps over the last 20 cycles, but took 36 minutes of wall time on a loaded machine, over the 25
minutes that the issue allows.

About 650 devices were evaluated at every time step by the sparse default solver, over a 2 us run
in which the phase had settled within 50 ps by 0.58 us.

The loop deck now uses KLU (it has no .noise), a 20 ps maximum step (edges still take smaller
steps) and 1.5 us in all. On the 43 ns pre-run deck these changes took the run from 44 s to 31 s.
`.options bypass=1` took 22 s but moved the first feedback edge by 94 ps, since it skips device
updates while vctl creeps, so it is not used.
