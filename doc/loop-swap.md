# The loop on behavioural blocks, then one block at a time on transistors

Run: `make swap` (`signoff sim benches/blocks.toml swap --corner tt`, tests/loop_swap.py, steps
0 to 11), 09:11 to 10:50 UTC on 20 December 2026, two steps at a time, tt, N = 12, 1.5 us, 10 ps
maximum step. Step k has the first k blocks of the list below on transistors and the rest from
tests/behavioural/. Step 12, every block on transistors, is the `loop` bench itself (README).
"Last 20" is the largest |fb - ref| at the PFD's flops over the last 20 reference cycles.

| step | block swapped in | step applied | settled within 50 ps | last 20 | power | what moved, what broke |
|---|---|---|---|---|---|---|
| 0 | none | 990.8 ps | 0.710 us | 20.0 ps | 0.14 mW | locks; the 20 ps is the behavioural PFD's XSPICE edges landing on the 10 ps analog grid. The first tries failed: [loop-step-timing](failures/loop-step-timing.md) |
| 1 | lq_qdet | 997.1 | 0.710 | 20.0 | 0.36 | detector's switching power only |
| 2 | lq_cmp | 997.5 | 0.710 | 20.0 | 0.36 | nothing (idle) |
| 3 | lq_pre16 | 997.5 | 0.710 | 20.0 | 0.36 | nothing (stopped, en = 0) |
| 4 | lq_bias | 997.5 | 0.710 | 20.0 | 0.51 | bias current; the bias had to start before the ring: [loop-bias-enable](failures/loop-bias-enable.md) |
| 5 | lq_lpf | 993.4 | 0.710 | 20.0 | 0.51 | nothing beyond the first cut's R, C1, C2 |
| 6 | lq_cp | 995.5 | 0.750 | 20.0 | 0.81 | settled 40 ns later; not analysed (the pump adds about 0.1 pF at vctl, cp bench) |
| 7 | lq_pfd | 997.5 | 0.710 | 12.7 | 0.83 | the residual is no longer the XSPICE grid's 20 ps; not analysed further |
| 8 | lq_obuf | 997.7 | 0.690 | 12.6 | 3.23 | 2.4 mW of buffer power into 4 x 250 fF |
| 9 | lq_ndiv | 1268.3 | 0.796 | 18.5 | 3.30 | the step grew: the pre-run's reference pumped vctl before the first feedback edge, fixed after this run: [loop-prerun-ref-edge](failures/loop-prerun-ref-edge.md) |
| 10 | lq_div2 | 1274.2 | 0.796 | 18.6 | 3.79 | div2 and its taps' power |
| 11 | lq_duty | 1277.1 | 0.797 | 18.5 | 4.83 | duty adjuster's power (1.1 mW, over its 0.6 mW budget) |

Every step locked. Steps 9 to 11 ran before the pre-run fix, so their step is 1.27 ns, not 1 ns;
they were not run again.
