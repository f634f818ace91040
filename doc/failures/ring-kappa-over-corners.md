# lq_ring: kappa spreads over corners (open; it now also sets the band overlap at ss)

- Symptom: kappa (chord 0.5-1.3 V over f(0.9 V)) 7.3-8.5 %/V at tt, 4.6-5.4 at ss, 8.1-10.2 at ff
  (iteration 1, ring bench with lq_bias).  Iteration 2's cell (`signoff sim signoff/lepus_quad.toml
  ring --corner C`): 7.13-8.82 at tt, 4.92-6.22 at ss, 6.60-10.90 at ff: still about -30 % / +20 %
  around tt at a fixed code (budget +-15 %).  With an ideal 40 uA ib at ss: 5.0-5.7 (iteration 1).
- Cause: the legs give I = (vctl - Vgs)/R on res_high_po, so kappa ~ 1/(I0 * R) times the ring's
  dln f / dln I, with I0 ~ ib_ring.  ib_ring is ~PTAT/R from the beta multiplier, so ib*R ~ T:
  +26 % at 105 C (ss), -22 % at -40 C (ff); dln f/dln I is also lower for slow devices.
- Why it matters beyond the loop gain: a band's overlap is about 0.8 V * kappa * f / step - 1.  At
  ss (kappa ~5.5 %/V) a step must stay under ~3.3 % of f for the 1/3 limit, which the bottom
  codes (f ~330-470 MHz at ss, steps 12-20 MHz) cannot do while the same bank still reaches
  600 MHz - 1 step at ff.  Iteration 2 first had ss overlap -0.05 with an even-step bank (scratch
  c8), then 0.255 with a smaller seg-1 unit (c10); the landed cell shortens the seg-1/seg-2 leg
  pieces (kappa there +5-10 % at tt, 8.1-8.8 %/V) to reach 0.3675 at ss, and gives up R1's
  f(0, 0.9 V) <= 600 MHz - 1 step at ff (615.7 MHz; f(0, 0.5 V) stays <= 600).  With kappa at ss
  within -15 % of tt the same bank would give >= 0.6 at ss and room for the R1 margin.
- Fix (proposed, not started):
  1. In lq_bias (not this block): ib_ring = V/R with a temperature-flat V (a bandgap-like
     difference, or a share of vdd as for vpark) across a res_high_po matched to the ring's leg
     resistors; then I0 * R ~ V and kappa ~ 1/V, flat over process and temperature to ~+-8 %
     (what remains is dln f/dln I and the legs' Vgs).
  2. In lq_ring, smaller: take part of the summing-diode current from a res_high_po leg off vdd
     ((vdd - Vgs)/Rx, which falls at ss and rises at ff) so I0*R moves ~half as much; costs supply
     sensitivity of f (half the current then follows vdd), to be weighed against the pump's itrim.
  3. The architecture's fallback, already wired: lq_bias parks at 0.7 V and 1.1 V (pk_lo, pk_hi),
     so the band search can count the chosen band at both, compute kappa and set the pump's itrim
     (Icp x (5+itrim)/8: 0.625-1.5) to hold Icp*kappa, i.e. the loop bandwidth, to +-7 %.  This fixes
     the loop gain but not the ss band overlap, which needs 1 or 2.
