# lq_ring: a level turning on added a step at its segment boundary

- Symptom: after the per-capacitor chains, steps were even inside segments but the step at code
  39 -> 40 was 39.5 MHz (target ~13) and at 19 -> 20 23 MHz (target ~13) (scratch calibration,
  tt, ideal 40 uA, vctl 0.9 V).
- Cause: at its boundary a level switches on while its bits are 0; the capacitors, cut off at the
  cap before, now see the level switch's channel (gate at vdd) in series, a larger residual, so
  the node gains ~1-2 fF at the boundary. Moving the bit switch to the cap instead removed that
  step but made every idle level's capacitor add residual to the top segment's bits, whose LSB
  then could not be made small enough (calibration drove the level-0 LSBs to the 0.2 fF floor).
- Fix: level switch at the cap, and two small trim capacitors on h24 = not g24 and h44 = not g44
  (on just above the boundaries) that cancel the turn-on step.
- Runs: /tmp/ring/cal2.py iterations (q3..q5), tt.
- Iteration 2: superseded.  The turn-on step came from the level switch in series with each level
  cap; with one switch per capacitor (decoded gates, ring-level-switch-residual.md) there is no
  such step and the h24/h44 trims are gone (JSON trim counts 0).
