# lq_bias: mult= does not parallel a res_high_po

ib_ring gave 22.9 uA instead of the expected 40 uA with the output degeneration written as one
res_high_po_0p69 instance with mult=2.

In the kit's res_high_po model mult scales only the mismatch term. The body resistor has no m=, so
mult=2 is still one unit of 8 kohm, not 4 kohm.

The degeneration is now two instances in parallel. A scratch operating point at tt gave ib_ring
38.4 uA, and 40 uA after the reference copy was set to 1.04 times.
