# lq_ring: kappa spreads over corners (open)

- Symptom: kappa (chord 0.5-1.3 V) 7.3-8.5 %/V at tt, 4.6-5.4 at ss, 8.1-10.2 at ff (ring bench
  with lq_bias). With an ideal 40 uA ib at ss: 5.0-5.7 %/V.
- Cause: the legs give I = (vctl - Vgs)/R on res_high_po, so kappa ~ 1/(ib * R) times the ring's
  dln f / dln I; R moves with the resistor corner, ib_ring is ~PTAT/R from the beta multiplier
  (ib*R ~ T: +26 % at 105 C, -22 % at -40 C), and dln f/dln I is lower for slow devices.
- Fix (open): either an ib_ring that is V/R on the legs' resistor type with a temperature-flat V
  (then kappa ~ const), or the architecture's fallback: the search measures kappa from two parked
  counts and sets the pump's itrim (R2). Reported to the lead; not changed here.
