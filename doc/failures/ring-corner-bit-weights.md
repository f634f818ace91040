# lq_ring: bank steps calibrated at tt break at ss and ff (closed in iteration 2)

- Symptom: ring bench, bank calibrated at tt (step ratio 1.95 at tt): at ss the steps where code
  bit 3 flips (c = 7, 15, 23, 31, ...) shrink to 0.2-0.8 of their tt share (step ratio 5.85, least
  overlap 0.115); at ff they grow (step ratio 3.29).
  `signoff sim signoff/lepus_quad.toml ring --corner ss` / `--corner ff` (iteration 1 cell).
- Cause (found in iteration 2): the MIM model is C = Ca (w + dw)(l + dw) with dw = 0.15 um at tt,
  0.245 um at ss (Ca 2.23 fF/um2) and 0.055 um at ff (Ca 1.78 fF/um2), so a small MIM moves more
  than a large one: the 1.1 um caps of the low bits +29 % at ss / -24 % at ff, the 3.6 um caps of
  bit 5 +17 % / -15 %.  The bank's weights are differences of nearly equal sums (bit 3 against
  bits 0-2 plus one unit), so a 5-10 % ratio error removes or doubles a step.  Temperature does
  not enter (tt models at 105 C kept the tt steps, /tmp/ring/it105).
- Fix: every bank capacitor is a whole number of one unit cell (MIM 1.06 x 1.06 um + one
  0.42/0.15 NMOS), one instance per stage node with m = mult = cells (cells/gen/lq_ring_gen.py).
  That alone was not enough; three more causes showed up and have their own notes:
  ring-level-switch-residual.md (two switches in series), ring-nand-node-weight.md (stage B
  unlike A and C), ring-bit-node-placement.md (where the small bits sit).
- Runs (scratch, /tmp/ring2/run.py, real lq_bias, 64 codes at vctl 0.9 V, tt/ss/ff):
  c1 (unit cells only) ratio 4.7 / 11.0 / 5.8; c8 (all four fixes) 1.95 / 2.02 / 1.95.
- Landed cell (seg units 1/2/4/6, 5 fixed cells a node, stronger seg-1/2 legs), ring bench
  `signoff sim signoff/lepus_quad.toml ring --corner C`: step_ratio 1.981 (tt), 2.144 (ss),
  1.974 (ff); overlap_steps 1.026 / 0.3675 / 1.511.  ss is the tightest corner for both: see
  ring-kappa-over-corners.md for why ss overlap and ratio cannot reach the 2.0 / 0.5 aims here.
