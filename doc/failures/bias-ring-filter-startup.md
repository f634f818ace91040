# lq_bias: ib_ring took 5.6 us to reach 95 % after power-up

- Symptom: bias bench at tt (startup_us): 5.6 us with vdd ramped 0 -> 1.8 V in 1 us.
- Cause: the ib_ring gate filter (150 kHz pole, tau ~1.05 us) starts at vdd (its C goes to vdd)
  and must slew ~1.4 V; 95 % of the current needs the gate within ~5 mV, about 5.7 tau.
- Fix: a start-up bypass: a weak copy of the core charges 1 pF; until it trips an inverter
  (~3 us after power-up at tt) an NMOS shorts the filter R, so the gate starts at its final
  value. The first timer (W/L 0.28) tripped while the reference was still settling and gave
  4.0 us; a longer device (l=6) gives startup_us = 1.8 us (bias bench, tt).
