# ndiv bench: 9.5 minutes a corner

- Symptom: the first `benches/ndiv.sp` (both instances, 234 ns) ran 9 min 28 s at tt (scratch run
  of the same deck on the tt models), against a 2-minute budget.
- Cause: `.tran 1p 234n` with no maximum step: ngspice caps the step at the print step, 1 ps, so
  it took 234 000 steps.
- Fix: `.tran 20p ...` (20 ps cap; the measured edges are interpolated by `meas when`): 57 s, the
  same ratios and a delay 0.1 ps apart.
