* lq_lpf, behavioural: ideal R, C1, C2 at the architecture's first-cut values.
.subckt lq_lpf vctl vc1 vss
R1 vctl vc1 32k
C1 vc1 vss 14p
C2 vctl vss 0.5p
.ends lq_lpf
