# lq_bias: start-up leg held the core in a false state

- Symptom: first DC run of lq_bias (scratch op at tt, /tmp/cpbias): the start-up node stayed at
  1.6 V, the start-up injector kept conducting, and the core ran at a wrong point (vbp 0.58 V,
  duty/cmp outputs 14 uA instead of 20 uA).
- Cause: the sense device (W/L 4 at L=0.5) sat below threshold at the core's vbn (0.59 V) and
  could not pull the start-up node down against the 0.5 uA pull-up.
- Fix: sense device W=8 L=1 (0.4 of the core's NMOS, ~4 uA at vbn); pull-up kept weak. The
  start-up node now sits at ~10 mV and the injector is off (op at tt, ss, ff).
