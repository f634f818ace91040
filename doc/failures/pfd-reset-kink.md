# lq_pfd: gain kink around zero offset (reset taken from the flops' own nodes)

- Symptom: `benches/pfd.sp` at tt (`signoff sim benches/blocks.toml pfd --corner tt`, first cut,
  reset = OAI21(Ub, Db, rstb)): width_err_ps = 14.3, charge_err_ps = 17.5. up - dn followed the
  offset with a slope of about 1.27 within +-50 ps of zero and sat 15-17 ps off it beyond: a long
  pulse ended ~20 ps after the short one that it should end with.
- Cause: the reset gate took Ub and Db, the flops' own nodes. The later flop's pulse was still on
  its way through its driver (pass gate and inverter into 10 fF) when the reset arrived; its
  output fell from below the rail and crossed earlier than the early flop's settled output.
- Fix (kept): the reset starts one stage later, from u1/d1: rst = NAND(NAND(u1, d1), rstb), the
  first NAND with two swapped series stacks; drivers, pass gate and reset devices sized so the
  reset delay stays in budget. Result (same bench, final cell): width_err_ps 9.4 tt / 10.4 ss /
  7.8 ff, reset_delay_ps 148 / 192 / 116. The slope of up - dn against the offset is still about
  1.15 tt (1.11 ss, 1.20 ff) over the ~50 ps that straddle zero at the flops, 1.05 just below,
  1.00 beyond 0.5 ns: reduced, not gone.
- Tried and set aside: the reset from unloaded copies of upb/dnb (two stages after Ub/Db) made
  the transfer nearly straight (width_err_ps 5.4 tt, 5.9 ss, 4.5 ff; scratch: early/late fall difference
  3.6 ps) but the reset delay grew to 182 ps tt and 234 ps ss (140 ff), over the 100-200 ps budget.
  Stronger output drivers move along the same line (less error, longer reset). Linearity and the
  reset budget trade at about 2 ps of error per 10 ps of reset delay in this topology.
- On the way: one series pull-up stack in the reset gate (Ub at the rail, Db at the output) gave
  up and dn minimum widths 7 ps apart; two stacks in swapped order fixed it.
