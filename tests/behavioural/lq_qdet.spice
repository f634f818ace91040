* lq_qdet, behavioural: ideal detector at quadrature, both outputs at vdd/2.
.subckt lq_qdet vdd vss i q ib qb xp xn
Exp xp vss vdd vss 0.5
Exn xn vss vdd vss 0.5
.ends lq_qdet
