# lq_ring: shared switch nodes made the bank non-monotonic

- Symptom: ring bench at tt (first bank, levels on shared bottom nodes): f fell from code 7 to 8,
  15 to 16, ... 55 to 56 (1744 -> 1648 MHz at 55 -> 56); the top segment's LSB steps were ~3x the
  design value. A second try with one bottom node per bit (level caps through level switches onto
  it) still missed by 2-3 ps of period on the big-bit codes.
- Cause: a capacitor that is switched off floats in series with its bottom node's junction and
  switch-channel capacitance. When that node is shared, the residual depends on which other
  capacitors hang on it, so an idle level's capacitors change the weight of the bits that toggle
  in the segments above it, and bit 3 weighed ~7 LSB instead of 8.
- Fix: no shared switch node: every capacitor has its own chain to vss (level-0: one bit switch;
  level caps: level switch at the cap, then the bit switch; re-basing caps: one level switch).
  Redundant chains were folded (L32 bit 4 into the L48 base, L48 bit 3 into an L56 base).
- Runs: `signoff sim benches/blocks.toml ring --corner tt` (first cut, table in
  build/signoff/blocks.sim.ring/spec/ring/tt/ring_table.csv); scratch calibration runs
  /tmp/ring/cal/ (cal.py).
- Iteration 2: still holds; every capacitor keeps its own switch.  The only sharing is L0 bit 5
  with the L32 base, which switch on the same gate (m5) at every code, so they are one element.
