# lq_ring: band search fails at ratio 12 at ff

The model bench at ff (`signoff sim signoff/lepus_quad.toml model --corner ff --out
/tmp/lq/model2/ff`, 20 Dec 2026, 19:32 to 19:41 UTC) stops without figures because the band
search fails at ratio 12. Code 0 runs at 616.9 MHz at the park level of 0.946 V from lq_bias,
which counts 394 ring cycles in the 32-cycle window against 384 for 600 MHz. The search raises
cal_fail when the goal lies more than half a band beyond code 0, and the 10 counts of excess are
more than half of the 13 counts between codes 0 and 1. The band itself would reach 600 MHz at
about 0.83 V (555 MHz at 0.5 V), but the search never hands it to the loop.

The cause is the one open as design review R1. From the slowest to the fastest point the ring's
lowest band moves about 2.1 times, and at ff it sits above 600 MHz at the park level. A bank that
reaches lower at ff without losing overlap at ss, or a park level that follows the corner, would
fix it; neither is made. Until then every model row fails at ff, since each one is taken over
ratios 12 to 24.

Over ratios 14 to 24 alone, the same tables give a bandwidth of 3.05 to 3.22 MHz, a phase margin
of 66.0 degrees, 10.95 ps of jitter and lock controls of 0.894 to 0.975 V (a scratch computation
with the bench's figure code on that run's tables, 19:45 UTC). These are not sign-off figures.
