# lq_pfd: reset delay over its budget at ss once the junctions were counted

With junction areas on every device, the pfd bench printed reset_delay_ps = 175.6 at tt and 230.4
at ss (signoff sim, 20 Dec 2026, 14:47 and 15:42 UTC), against 147.6 at tt without them (14:44 UTC)
and the 100 to 200 ps budget.

Every node of the reset loop (u1 and d1, the two NANDs, X, Ub and the drivers) gained its drain
and source junctions, and the loop is five stages long.

Widening the loop's devices by 1.5 brought the reset delay at ss to 185.7 ps (all of the loop)
and 211.8 ps (the two NANDs alone), but width_err_ps rose from 8.7 to 11.3 to 11.8 and skew_ps
from 2.4 to 9.0 to 9.3, because the larger NAND loads u1 and d1, which also drive upb and dnb
(scratch runs of the pfd deck at ss). The topology trades about 2 ps of transfer error for 10 ps
of reset delay, so the cell was left as it is; the reset delay sets how long both pump currents
overlap in every cycle, and the pump charge table at each corner carries its effect.
