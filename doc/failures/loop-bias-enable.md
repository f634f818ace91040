# loop: the bias started with the ring

The loop bench's preset search failed at its first run with no ring edges in 40 ns. The operating
point showed lq_bias off (`xbias.vbn` at 0 V).

`lq_top` drove the bias's `en` and the ring's `en` from one pin, and the bench raised it at 1 ns to
start the ring cleanly. The bias then started from 0 V inside the run, and its ib_ring gate filter
(pole about 150 kHz) needs microseconds (bias bench `startup_us` = 1.8 at tt).

`lq_top` now has `en` for the bias and `ring_en` for the ring, in the sequencer's order. The benches
keep the bias on from the operating point and raise `ring_en` at 1 ns. The failure came from the
first attempt of `make sim-loop` at tt (08:11 UTC), and the fix from the tt run that locked.
