# noisechar: the ring's gate filter bypassed in the bias noise run

The clean-clone CI run of 23 Dec 2026 from 02:36 UTC, the first with lq_ring's start-up bypass of
its gate filter, gave jitter_ps 12.69 / 7.88 / 18.17 at tt / ss / ff against 8.36 / 5.91 / 10.95
in the run of 21 Dec 2026, with the bias source at 8.29 ps at tt against 2.74. The model bench's
noise characterisation took the operating point and the `.noise` run of ib_ring into a stopped
ring, its en low. The bypass closes while en is low, so those runs saw ib_ring's noise at the
mirror gates with no filter.

The two decks now hold the ring's en high, as in lock, with its stages at their DC operating
point, which the bias gates do not depend on. The noise bench then gives 8.30 ps at tt with the
bias at 2.78 ps, and 10.64 ps at ff with the bias at 4.61 ps (signoff sim of benches/blocks.toml
noise, 23 Dec 2026, 03:22 to 03:45 UTC).
