# lq_cp: the up current collapsed at vctl = 1.3 V at ss

The cp bench at ss (ideal 20 uA into ib) printed mismatch_pct = 9.6, with the up current low at
vctl 1.3 V.

The up path has the park switch and the steering switch in series under the cascode. At w = 4 um
and L = 0.15 each dropped 0.14 to 0.3 V at 100 uA, which left the cascode in triode at a 1.71 V
supply.

The park switches (static gates) were widened to 16 um (PMOS) and 6 um (NMOS), and the steering
switches to 8 um and 3 um. The cp bench at ss then gave mismatch_pct = 0.59.
