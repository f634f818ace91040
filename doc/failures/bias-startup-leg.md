# lq_bias: the start-up leg held the core in a false state

In the first DC run of lq_bias (scratch operating point at tt, /tmp/cpbias) the start-up node
stayed at 1.6 V and the start-up injector kept conducting. The core ran at a wrong point, with vbp
at 0.58 V and the duty and comparator outputs at 14 uA instead of 20 uA.

The sense device (W/L 4 at L=0.5) sat below threshold at the core's vbn (0.59 V) and could not pull
the start-up node down against the 0.5 uA pull-up.

The sense device is now W=8 L=1 (0.4 of the core's NMOS, about 4 uA at vbn), and the pull-up stays
weak. The start-up node now sits at about 10 mV and the injector is off (operating point at tt, ss
and ff).
