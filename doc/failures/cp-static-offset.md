# lq_cp: net charge with equal up and dn pulses (static phase offset)

- Symptom: spur bench (tt, emulated signoff env) locked with fb 27 ps behind ref; with fb given
  ref-like 300 ps edges still 10.7 ps. A pump-only run with equal, simultaneous 200 ps up/dn
  pulses into a held vctl showed -2.26 fC a cycle (22.6 ps of Icp).
- Cause: the steering switches break before they make: up/upb and dn/dnb cross at mid-rail
  where neither switch of a pair conducts, so the cascode drains run to the rails for tens of
  ps and are recharged from vctl when the vctl switch closes; the NMOS side's dead zone is the
  larger. Half-size dummies (tried first) cut the ripple (48 -> 29 uV) but not the offset.
- Fix (partial): transmission gates on the vctl switches: -1.36 fC (13.6 ps at 5 ps steps; the
  cp bench prints qnet_offset_ps = -14.5 at 15 ps steps, tt). The rest needs make-before-break
  timing that the PFD's complementary outputs do not give; open.
