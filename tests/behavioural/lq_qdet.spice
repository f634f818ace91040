* ----------------------------------------------------------------------
* lq_qdet.spice  behavioural quadrature detector at quadrature
* ----------------------------------------------------------------------
.subckt lq_qdet vdd vss i q ib qb xp xn
* both outputs at vdd/2
Exp xp vss vdd vss 0.5
Exn xn vss vdd vss 0.5
.ends lq_qdet
