* ----------------------------------------------------------------------
* lq_lpf.spice  behavioural loop filter, ideal R, C1, C2
* ----------------------------------------------------------------------
.subckt lq_lpf vctl vc1 vss
R1 vctl vc1 12k
C1 vc1 vss 35p
C2 vctl vss 1p
.ends lq_lpf
