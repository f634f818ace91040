# lq_ring: bank steps calibrated at tt break at ss and ff (closed in iteration 2)

With the bank calibrated at tt (step ratio 1.95 at tt), the ring bench at ss showed the steps where
code bit 3 flips (c = 7, 15, 23, 31 and so on) shrunk to 0.2 to 0.8 of their tt share (step ratio
5.85, least overlap 0.115), and at ff grown (step ratio 3.29). The runs were
`signoff sim signoff/lepus_quad.toml ring --corner ss` and `--corner ff` on the iteration 1 cell.

The cause, found in iteration 2, is the MIM model C = Ca (w + dw)(l + dw), with dw = 0.15 um at tt,
0.245 um at ss (Ca 2.23 fF/um2) and 0.055 um at ff (Ca 1.78 fF/um2), so a small MIM moves more than
a large one. The 1.1 um capacitors of the low bits move by +29 % at ss and -24 % at ff, and the
3.6 um capacitors of bit 5 by +17 % and -15 %. The bank's weights are differences of nearly equal
sums (bit 3 against bits 0 to 2 plus one unit), so a ratio error of 5 to 10 % removes or doubles a
step. Temperature does not enter, since the tt models at 105 C kept the tt steps (/tmp/ring/it105).

Every bank capacitor is now a whole number of one unit cell (a MIM of 1.06 × 1.06 um and one
0.42/0.15 NMOS), one instance per stage node with m = mult = cells (cells/gen/lq_ring_gen.py). That
alone was not enough. Three more causes showed up and have their own notes:
- "lq_ring: a level switch in series made every segment boundary move with the corner"
- "lq_ring: the NAND stage's node weighed more than the other two"
- "lq_ring: where the small bits sit sets the steps between them"

Scratch runs (/tmp/ring2/run.py, real lq_bias, 64 codes at vctl 0.9 V at tt, ss and ff) gave step
ratios of 4.7, 11.0 and 5.8 for c1 (unit cells only) and 1.95, 2.02 and 1.95 for c8 (all four
fixes). The landed cell (segment units 1, 2, 4 and 6, 5 fixed cells a node, stronger segment-1 and
segment-2 legs) gives step_ratio 1.981 at tt, 2.144 at ss and 1.974 at ff, and overlap_steps 1.026,
0.3675 and 1.511 (`signoff sim signoff/lepus_quad.toml ring --corner C`). ss is the tightest corner
for both, and the note "lq_ring: kappa spreads over corners" says why the ss overlap and ratio
cannot reach the aims of 0.5 and 2.0 here.
