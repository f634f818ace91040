* ----------------------------------------------------------------------
* lq_pre16.spice  behavioural prescaler, stopped
* ----------------------------------------------------------------------
.subckt lq_pre16 vdd vss en osc p0 p1 p2 p3
* outputs held low
R0 p0 vss 1meg
R1 p1 vss 1meg
R2 p2 vss 1meg
R3 p3 vss 1meg
.ends lq_pre16
