# lq_cp: net charge with equal up and dn pulses (static phase offset)

The spur bench (tt, emulated signoff environment) locked with fb 27 ps behind ref, and still
10.7 ps behind with fb given ref-like 300 ps edges. A pump-only run with equal, simultaneous 200 ps
up and dn pulses into a held vctl showed -2.26 fC a cycle (22.6 ps of Icp).

The steering switches break before they make. up and upb, like dn and dnb, cross at mid-rail where
neither switch of a pair conducts, so the cascode drains run to the rails for tens of ps and are
recharged from vctl when the vctl switch closes. The NMOS side's dead zone is the larger.
Half-size dummies, tried first, cut the ripple from 48 to 29 uV but not the offset.

Transmission gates on the vctl switches fix part of it and leave -1.36 fC (13.6 ps at 5 ps steps).
The cp bench at tt prints qnet_offset_ps = -14.5 at 15 ps steps. The rest needs make-before-break
timing that the PFD's complementary outputs do not give, and it stays open.
