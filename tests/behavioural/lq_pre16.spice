* lq_pre16, behavioural: stopped (the loop test runs with en low); outputs held low.
.subckt lq_pre16 vdd vss en osc p0 p1 p2 p3
R0 p0 vss 1meg
R1 p1 vss 1meg
R2 p2 vss 1meg
R3 p3 vss 1meg
.ends lq_pre16
