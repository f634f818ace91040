# lq_ndiv: a reset that needed a running clock

The first cut reset its TSPC flops synchronously, with rstb gated into each flop's first stage,
which needs ck edges during reset. cells/lq_top.spice ties lq_div2's rstb to lq_ndiv's, and lq_div2
in reset holds its I tap (lq_ndiv's ck) high. With the bench's 600 MHz instance reworked to match
(ck runs 6 cycles, stops high, rstb falls, and ck restarts after release), the first cut gave
first_edge_cycles = 4 instead of 5 and one wrong period (ratio_err_codes = 1). This was a scratch
run of benches/ndiv.sp on the tt models with the first-cut cell.

With ck stopped, the flops kept the state they had when rstb fell, and only the output NOR held fb
low.

Every flop now has an asynchronous reset. An nfet on rst holds the evaluate node Y low (so QB = 1
and Q = 0), and a pfet on rst in series with the precharge pfet stops the precharge from fighting
it. rstb left the first stages, with the same device count. The same run gave first_edge_cycles = 5
and no ratio errors, and `signoff sim benches/blocks.toml ndiv --corner tt|ss|ff` gave the same.
