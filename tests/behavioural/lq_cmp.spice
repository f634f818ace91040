* lq_cmp, behavioural: not clocked in the loop test; dec held low.
.subckt lq_cmp vdd vss clk inp inn dec
Rd dec vss 1meg
.ends lq_cmp
