# lq_pfd: gain kink around zero offset, with the reset taken from the flops' own nodes

`benches/pfd.sp` at tt (`signoff sim benches/blocks.toml pfd --corner tt`, first cut with
reset = OAI21(Ub, Db, rstb)) gave width_err_ps = 14.3 and charge_err_ps = 17.5. up - dn followed
the offset with a slope of about 1.27 within ±50 ps of zero and sat 15 to 17 ps off it beyond, as a
long pulse ended about 20 ps after the short one that it should end with.

The reset gate took Ub and Db, the flops' own nodes. The later flop's pulse was still on its way
through its driver (pass gate and inverter into 10 fF) when the reset arrived, so its output fell
from below the rail and crossed earlier than the early flop's settled output.

The reset now starts one stage later, from u1 and d1, with rst = NAND(NAND(u1, d1), rstb) and the
first NAND built of two swapped series stacks. Drivers, pass gate and reset devices are sized so
that the reset delay stays in budget. The same bench on the final cell gives width_err_ps 9.4 at
tt, 10.4 at ss and 7.8 at ff, and reset_delay_ps 148, 192 and 116. The slope of up - dn against the
offset is still about 1.15 at tt (1.11 at ss, 1.20 at ff) over the roughly 50 ps that straddle zero
at the flops, 1.05 just below and 1.00 beyond 0.5 ns, so the kink is reduced, not gone.

A reset from unloaded copies of upb and dnb, two stages after Ub and Db, was tried and set aside.
It made the transfer nearly straight (width_err_ps 5.4 at tt, 5.9 at ss and 4.5 at ff, and a
difference of 3.6 ps between early and late falls in a scratch run), but the reset delay grew to
182 ps at tt and 234 ps at ss (140 at ff), over the budget of 100 to 200 ps. Stronger output
drivers move along the same line, with less error and a longer reset. In this topology linearity
and the reset budget trade at about 2 ps of error per 10 ps of reset delay.

On the way, one series pull-up stack in the reset gate (Ub at the rail, Db at the output) gave up
and dn minimum widths 7 ps apart, and two stacks in swapped order fixed it.
