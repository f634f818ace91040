# lq_duty: trim steps uneven and ramps too slow with a one-sided varactor bank

- Symptom: with the whole 63-unit varactor bank on node A (units tied to t[k], off units
  still loading the node) and a fixed 31-on/32-off copy on B, the step at code 0 was
  0.50-0.75 % of the period against 0.24 % at mid-scale, at a 1200 MHz ring (duty bench,
  tt); node A did not fall below 0.3 V before the next edge at code 0.
- Cause: off units kept most of their capacitance (overlap and depletion), so the ramp's
  fixed load was about as large as the trimmed part: the ramp took about 3x the trim range,
  and at 1200 MHz it no longer completed, which bent the steps. The units' source/drain on
  the t lines also made the logic's drivers carry the ramp current.
- Fix: split the bank: A holds 64-code units on, B holds code units on, each unit switched
  to vss by its own nfet (gate static, t or its inverse), so each ramp carries half the range
  and off units float. Result (duty bench, tt): steps 0.237-0.244 % at both frequencies,
  range -7.7/+7.5 %.
- Also met: the pass-gate nfet was wired with its gate on the signal (ckb stuck at 1.38 V),
  and the output split sensed B's ramp through a heavier load than A's (duty 54 % at code
  32): X3/X4 now copy X1/X2 exactly.
