* lq_bias, behavioural: ideal currents sourced into the receivers, vpark = vdd/2.
.subckt lq_bias vdd vss en ib_cp ib_ring ib_duty ib_cmp vpark
Icp   vdd ib_cp   DC 20u
Iring vdd ib_ring DC 40u
Iduty vdd ib_duty DC 20u
Rcmp  ib_cmp vss 1meg
Epark vpark vss vdd vss 0.5
.ends lq_bias
