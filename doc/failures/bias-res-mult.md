# lq_bias: mult= does not parallel a res_high_po

- Symptom: ib_ring gave 22.9 uA (expected 40 uA) with the output degeneration written as one
  res_high_po_0p69 instance with mult=2.
- Cause: in the kit's res_high_po model mult only scales the mismatch term; the body resistor
  has no m=, so mult=2 is still one unit (8 kohm, not 4 kohm).
- Fix: two instances in parallel. Run: scratch op at tt: ib_ring 38.4 uA, then 40 uA after the
  reference copy was set to 1.04x.
