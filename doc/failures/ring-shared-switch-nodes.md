# lq_ring: shared switch nodes made the bank non-monotonic

The ring bench at tt (first bank, levels on shared bottom nodes) showed f falling from code 7 to 8,
15 to 16 and so on up to 55 to 56 (1744 to 1648 MHz at 55 to 56), and the top segment's LSB steps
were about three times the design value. A second try with one bottom node per bit (level
capacitors through level switches onto it) still missed by 2 to 3 ps of period on the big-bit
codes.

A capacitor that is switched off floats in series with its bottom node's junction and
switch-channel capacitance. When that node is shared, the residual depends on which other
capacitors hang on it, so an idle level's capacitors change the weight of the bits that toggle in
the segments above it, and bit 3 weighed about 7 LSB instead of 8.

No switch node is shared now, and every capacitor has its own chain to vss. A level-0 capacitor has
one bit switch, a level capacitor a level switch at the capacitor and then the bit switch, and a
re-basing capacitor one level switch. Redundant chains were folded (L32 bit 4 into the L48 base, L48
bit 3 into an L56 base). The runs were `signoff sim benches/blocks.toml ring --corner tt` (first
cut, table in build/signoff/blocks.sim.ring/spec/ring/tt/ring_table.csv) and scratch calibration
runs in /tmp/ring/cal/ (cal.py).

This still holds in iteration 2, and every capacitor keeps its own switch. The only sharing is L0
bit 5 with the L32 base, which switch on the same gate (m5) at every code, so they are one element.
