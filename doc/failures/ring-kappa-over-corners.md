# lq_ring: kappa spreads over corners (open, and it now also sets the band overlap at ss)

Kappa, the chord from 0.5 to 1.3 V over f(0.9 V), was 7.3 to 8.5 %/V at tt, 4.6 to 5.4 at ss and
8.1 to 10.2 at ff in iteration 1 (ring bench with lq_bias). Iteration 2's cell
(`signoff sim signoff/lepus_quad.toml ring --corner C`) gives 7.13 to 8.82 at tt, 4.92 to 6.22 at
ss and 6.60 to 10.90 at ff, still about -30 % and +20 % around tt at a fixed code against a budget
of ±15 %. With an ideal 40 uA ib at ss it was 5.0 to 5.7 (iteration 1).

The legs give I = (vctl - Vgs)/R on res_high_po, so kappa follows 1/(I0·R) times the ring's
dln f / dln I, with I0 close to ib_ring. ib_ring is roughly PTAT/R from the beta multiplier, so
ib·R follows T, with +26 % at 105 C (ss) and -22 % at -40 C (ff). dln f / dln I is also lower for
slow devices.

The spread matters beyond the loop gain. A band's overlap is about 0.8 V·kappa·f/step - 1. At ss,
with kappa about 5.5 %/V, a step must stay under about 3.3 % of f for the limit of 1/3, which the
bottom codes (f about 330 to 470 MHz at ss, steps of 12 to 20 MHz) cannot do while the same bank
still reaches 600 MHz less one step at ff. Iteration 2 first had an ss overlap of -0.05 with an
even-step bank (scratch c8), then 0.255 with a smaller segment-1 unit (c10). The landed cell
shortens the segment-1 and segment-2 leg pieces (kappa there 5 to 10 % higher at tt, 8.1 to
8.8 %/V) to reach 0.3675 at ss, and gives up R1's f(0, 0.9 V) ≤ 600 MHz less one step at ff
(615.7 MHz, while f(0, 0.5 V) stays at or below 600). With kappa at ss no more than 15 % below tt's,
the same bank would give at least 0.6 at ss and room for the R1 margin.

Three fixes are proposed, and none is started:
1. In lq_bias (not this block), ib_ring = V/R with a temperature-flat V (a bandgap-like difference,
   or a share of vdd as for vpark) across a res_high_po matched to the ring's leg resistors. I0·R
   then follows V and kappa follows 1/V, flat over process and temperature to about ±8 %, with what
   remains coming from dln f / dln I and the legs' Vgs.
2. In lq_ring, a smaller change: part of the summing diode's current is taken from a res_high_po leg
   off vdd ((vdd - Vgs)/Rx, which falls at ss and rises at ff), so that I0·R moves about half as
   much. It costs supply sensitivity of f, since half the current then follows vdd, to be weighed
   against the pump's itrim.
3. The architecture's fallback, already wired. lq_bias parks at 0.7 V and 1.1 V (pk_lo, pk_hi), so
   the band search can count the chosen band at both, compute kappa and set the pump's itrim
   (Icp × (5 + itrim)/8, 0.625 to 1.5) to hold Icp·kappa, and with it the loop bandwidth, to ±7 %.
   This fixes the loop gain but not the ss band overlap, which needs 1 or 2.
