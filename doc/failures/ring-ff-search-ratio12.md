# lq_ring: band search fails at ratio 12 at ff

The model bench at ff (`signoff sim signoff/lepus_quad.toml model --corner ff --out
/tmp/lq/model2/ff`, 20 Dec 2026, 19:32 to 19:41 UTC) stopped without figures because the band
search failed at ratio 12. Code 0 runs at 616.9 MHz at the park level of 0.946 V from lq_bias,
which counts 394 ring cycles in the 32-cycle window against 384 for 600 MHz. The search then raised
cal_fail whenever the goal lay more than half a band beyond code 0, and the 10 counts of excess are
more than half of the 13 counts between codes 0 and 1. The band itself reaches 600 MHz at about
0.83 V (586 MHz at pk_lo, 0.736 V), but the search never handed it to the loop, and the logic
bench's case lock_ff_n6 failed for the same reason.

The cause is the one open as design review R1. From the slowest to the fastest point the ring's
lowest band moves about 2.1 times, and at ff it sits above 600 MHz at the park level. The end rule
tested the goal against the band's step, which says nothing about how far the band itself reaches
below the park level.

The fix is in the search's end rule (`rtl/lq_band_search.sv` and `model/search.py`, described in
the control logic's README, section 4). When the goal lies more than half a band beyond code 0,
the search still counts the band at pk_hi and pk_lo, and keeps code 0 when the excess at the park
level is at most 0.65 of the count span from pk_lo to the park level, 20 (n_park - goal) <= 13
(n_park - n_lo). Code 63 is the mirror with pk_hi. At ff and ratio 12 this gives 200 against 247
on the model's counts (394, 375) and 220 against 260 on the logic's (395, 375), so code 0 is kept.
itrim is now normalised by the goal rather than by the count at the park level, which matters when
an end band locks well away from it.

The figures after the fix come from the following runs on 20 Dec 2026. The model bench at ff
(`--out /tmp/lq/search/ff`, 21:54 to 22:03 UTC) gives a bandwidth of 3.053 to 3.218 MHz, a phase
margin of 66.04 degrees, lock controls of 0.8304 to 0.9749 V, 10.95 ps of jitter and a lock time
of 13.32 us (at N = 6). Ratio 12 locks in code 0 at 0.830 V with itrim 5 and a bandwidth of
3.13 MHz. The logic bench (`--out /tmp/lq/search/logic`, 21:53 UTC) passes every case, lock_ff_n6
included, which locks 13.32 us after reset release at 0.830 V.

One part stays open. The same ff run's drift case searches at each end of the supply and
temperature range with the ff park levels, and at ratio 12 it still fails at two ends, so it gives
no `drift_hold_margin_v`. At 1.89 V and 105 C code 0 runs at 616 MHz even at 0.5 V and counts 404
at pk_lo, so no rule can reach 384: that is R1's range. At 1.71 V and -40 C the band is flatter,
with an excess of 8 counts against a span of 11 from pk_lo (160 against 143), so the lock control
would lie about 0.73 of the way down to pk_lo, beyond what the rule keeps. A bank that reaches lower
at ff without losing overlap at ss, or a park level that follows the corner, would close both; neither
is made.
