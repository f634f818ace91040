* ----------------------------------------------------------------------
* lq_bias.spice  behavioural bias for the swap test
* ----------------------------------------------------------------------
.subckt lq_bias vdd vss en ib_cp ib_ring ib_duty vpark pk_lo pk_hi
Icp   vdd ib_cp   DC 20u
Iring vdd ib_ring DC 40u
Iduty vdd ib_duty DC 20u
* park level: 7/18 vdd with pk_lo, 11/18 vdd with pk_hi, else vdd/2
Bpark vpark vss V='v(vdd,vss) * (v(pk_lo,vss) > 0.9 ? 7/18 : (v(pk_hi,vss) > 0.9 ? 11/18 : 0.5))'
.ends lq_bias
