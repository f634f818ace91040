# lq_cp: UP current collapsed at vctl = 1.3 V at ss

- Symptom: cp bench at ss (ideal 20 uA into ib): mismatch_pct = 9.6 (UP low at vctl 1.3 V).
- Cause: the UP path has the park switch and the steering switch in series under the cascode;
  at w = 4 um, L = 0.15 each dropped 0.14-0.3 V at 100 uA, leaving the cascode in triode at
  1.71 V supply.
- Fix: park switches (static gates) widened to 16 um (PMOS) / 6 um (NMOS), steering switches to
  8 um / 3 um. cp bench at ss: mismatch_pct = 0.59.
