# ndiv bench: 9.5 minutes a corner

The first `benches/ndiv.sp` (both instances, 234 ns) ran 9 min 28 s at tt (scratch run of the same
deck on the tt models), against a 2-minute budget.

With `.tran 1p 234n` and no maximum step, ngspice caps the step at the print step of 1 ps, so the
run took 234 000 steps.

`.tran 20p ...` caps the step at 20 ps, and `meas when` interpolates the measured edges. The run
then took 57 s, with the same ratios and a delay 0.1 ps apart.
