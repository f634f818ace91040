# lq_ring: bank on one stage node gave no range

- Symptom: with the whole bank on stage 1's output (to save switches) the frequency saturated as
  the bank grew: 100 fF -> 1571 MHz, 300 fF -> 1234 MHz, 900 fF -> 952 MHz instead of ~1/C, and
  the supply current showed the loaded node no longer swung rail to rail.
- Cause: the two unloaded stages turn the loaded node round a fixed time after it crosses their
  threshold, so it becomes a small triangle about that threshold; the period tends to
  4 x (delay of the other two stages) and stops following C.
- Fix: the bank is spread over the three stage nodes (equal node capacitance, full swings);
  only capacitors worth < 3.5 fF a node sit on one node at 3x (a small imbalance; the period
  follows the sum of the node capacitances to ~1 %).
- Runs: /tmp/ring/core2.sp and core3.sp (scratch, tt, ideal 40 uA), then /tmp/ring/imb.sp
  (same total capacitance balanced vs 2:1: 756 vs 833 MHz).
