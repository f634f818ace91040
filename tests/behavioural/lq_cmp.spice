* ----------------------------------------------------------------------
* lq_cmp.spice  behavioural comparator, idle in the loop
* ----------------------------------------------------------------------
.subckt lq_cmp vdd vss clk inp inn dec
Rd dec vss 1meg
.ends lq_cmp
