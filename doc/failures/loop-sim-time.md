# loop: the first transistor loop took 36 minutes

- Symptom: the first whole transistor loop at tt (2 us, 16 ps maximum step, default solver)
  locked (1.8 ps over the last 20 cycles) but took 36 minutes of wall time on a loaded machine,
  over the 25 minutes the issue allows.
- Cause: about 650 devices evaluated at every time step; the sparse default solver; a 2 us run
  where the phase settled within 50 ps by 0.58 us.
- Fix: KLU for the loop deck (no .noise there), a 20 ps maximum step (edges still take smaller
  steps), and 1.5 us in all. On the 43 ns pre-run deck these took 44 s to 31 s; `.options
  bypass=1` took 22 s but moved the first feedback edge by 94 ps (it skips device updates when
  vctl creeps), so it is not used.
