# lq_duty: trim step at ff (budget 0.3 %) and the trim's reach with lq_bias's ib_duty

## 1. Target and measure

The duty trim must reach at least ±7 % of the ring period with steps of at most 0.3 % at every I
frequency. The duty bench prints `range_pct` and `step_pct` on an ideal 20 uA ib; in the product
the ramp current comes from lq_bias's ib_duty, which the quad bench uses.

## 2. What the crossings show

On the ideal 20 uA the duty bench (signoff sim, 20 Dec 2026, 16:55 to 17:05 UTC) gives the
following.

| point | tt | ss | ff | ss_cold | ff_hot_low | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|---|---|
| step_pct | 0.282 | 0.238 | 0.328 | 0.263 | 0.249 | 0.268 | 0.293 |
| range_pct | 8.44 | 7.19 | 9.33 | 7.49 | 7.61 | 8.18 | 8.72 |

Only ff misses, and the crossings show why: the step follows the supply and the temperature more
than the process. Scratch runs of the cell at ff gave 0.282, 0.302 and 0.319 % (step 31 to 32) at
1.71, 1.80 and 1.89 V and -40 C, and 0.319, 0.303 and 0.286 % at -40, 27 and 105 C and 1.89 V. The
ramp swings from vdd to the sensing inverter's threshold, so the step grows about 1.2 % for each 1 %
of supply.

The bias bench gives ib_duty = 19.7 uA at tt, 14.6 uA at ss_cold and 26.7 uA at ff_hot_low
(signoff sim, 20 Dec 2026, 18:40 to 18:41 UTC, on lq_bias as it now stands). Scratch runs of the cell on those currents (code 0,
31, 32 and 63 at a 1200 MHz ring) gave the following.

| point, ib | step 31 to 32 | reach down | reach up |
|---|---|---|---|
| ss_cold, 20 uA | 0.236 % | -7.64 % | +7.49 % |
| ss_cold, 14.6 uA | 0.364 % | -12.85 % | +11.45 % |
| ff_hot_low, 20 uA | 0.248 % | -7.87 % | +7.71 % |
| ff_hot_low, 26.7 uA | 0.173 % | -5.48 % | +5.34 % |

With lq_bias's current the step misses at ss_cold and the reach at ff_hot_low. The quad bench with
600 MHz and 45 % input ends at trim code 63 of 63 at ff_hot_low (19:26 UTC) and at ss (19:40 UTC),
where it stops at 1.05 deg of quadrature for want of reach.

## 3. Attempt

A supply-tracking part of the ramp current (a resistor from vdd into the ib diode) was weighed. To
cancel 1.2 %/% it must carry about three quarters of the ramp current, and it then brings the
resistor's ±16 % spread into the step, so ff_highrc (high resistors) would rise from 0.293 to about
0.33 %. It was not built.

## 4. Why it stays missed

ib_duty moves from 14.6 to 26.7 uA over the crossings, -26 % to +35 % of tt, while the step and
reach together allow the ramp current a spread of about 1.29 to 1 in all, supply and temperature
included. The ramp needs a current that tracks the varactor bank's charge (capacitance times the
ramp's swing), or a step and reach set with that spread in mind. Both reach into lq_bias's
ib_duty output.
