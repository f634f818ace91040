# The loop on behavioural blocks, then one block at a time on transistors

## 1. Method

The swap test (`make swap`, which runs `tests/loop_swap.py` through `signoff sim
benches/blocks.toml swap --corner tt`) closes the loop at N = 12 on the behavioural blocks of
`tests/behavioural/` and then replaces them with their transistor cells one at a time. Step k
has the first k blocks of the list below on transistors and the rest behavioural; step 12, every
block on transistors, is the `loop` bench's own transistor run. The transistor cells are taken
from the netlist that signoff writes for the bench, so a drawn block enters the test as it enters
sign-off.

| order | block | order | block |
|---|---|---|---|
| 1 | lq_qdet | 7 | lq_pfd |
| 2 | lq_cmp | 8 | lq_obuf |
| 3 | lq_pre16 | 9 | lq_ndiv |
| 4 | lq_bias | 10 | lq_div2 |
| 5 | lq_lpf | 11 | lq_duty |
| 6 | lq_cp | 12 | lq_ring (the `loop` bench) |

Each step uses the `loop` bench's machinery (`benches/loopdeck.py`). The preset is what band
search and park would leave: the ring is parked in the loop at vpark, pk_lo and pk_hi with the
codes around the target, the code nearest 1200 MHz at vpark is kept, and the control for
1200 MHz comes from a parabola through its three parked points. A pre-run times the first
feedback edge at the PFD's flops, and the main run places the reference 1 ns ahead of it and
runs for 1.5 us with a 16 ps maximum step and the prescaler counting. Every reference period
must hold exactly one feedback edge, and the run must reach its stop time. "Last 20" is the
largest offset between feedback and reference edges at the PFD's flops over the last 20
reference cycles.

## 2. Behavioural blocks

The behavioural blocks keep the port lists of the cells (lq_bias without ib_cmp, lq_cp and
lq_top with itrim3). The ring is an ideal controlled oscillator rising from 470 to 1570 MHz over
the code at 0.9 V with a gain of 20 %/V, the pump gives 100 uA x (8 + itrim)/16, and the filter
holds the schematic's 12 kohm, 35 pF and 1 pF.

## 3. Runs on the cells of this issue

The following steps were run at tt with `tests/loop_swap.py` on 20 December 2026 (cells as of
16:13 UTC), one step at a time on a loaded machine. Steps 1 to 5 and 8 to 11 were not run
again on these cells.

| step | block swapped in | preset code, vctl | step applied | settled within 50 ps | last 20 | power | run time |
|---|---|---|---|---|---|---|---|
| 0 | none | 42, 0.886 V | 992.2 ps | 0.730 us | 14.4 ps | 0.14 mW | 0.2 min |
| 6 | lq_cp (with lq_qdet, lq_cmp, lq_pre16, lq_bias, lq_lpf) | 42, 0.886 V | 985.8 ps | 0.730 us | 14.4 ps | 1.02 mW | 12.5 min |
| 7 | lq_pfd | 42, 0.886 V | 975.5 ps | 0.630 us | 10.1 ps | 1.05 mW | 20.9 min |

Every step run locked. In steps 0 and 6 the last-20 figure of 14.4 ps is the behavioural
PFD's XSPICE edges landing on the analog time grid, as on the first-cut run below; with the
transistor PFD (step 7) it falls to 10.1 ps.

## 4. Record of the first-cut run

The first cut was swapped from 09:11 to 10:50 UTC on 20 December 2026, two steps at a time, at
tt with a 10 ps maximum step, on the first-cut cells and the behavioural blocks of that time (a
ring gain of 8 %/V and a 32 kohm, 14 pF, 0.5 pF filter). Every step locked.

| step | block swapped in | step applied | settled within 50 ps | last 20 | power | what moved, what broke |
|---|---|---|---|---|---|---|
| 0 | none | 990.8 ps | 0.710 us | 20.0 ps | 0.14 mW | the 20 ps is the behavioural PFD's XSPICE edges on the 10 ps grid; the first tries failed ([loop-step-timing](failures/loop-step-timing.md)) |
| 1 | lq_qdet | 997.1 | 0.710 | 20.0 | 0.36 | the detector's switching power only |
| 2 | lq_cmp | 997.5 | 0.710 | 20.0 | 0.36 | nothing (idle) |
| 3 | lq_pre16 | 997.5 | 0.710 | 20.0 | 0.36 | nothing (stopped, en = 0) |
| 4 | lq_bias | 997.5 | 0.710 | 20.0 | 0.51 | bias current; the bias had to start before the ring ([loop-bias-enable](failures/loop-bias-enable.md)) |
| 5 | lq_lpf | 993.4 | 0.710 | 20.0 | 0.51 | nothing beyond the first cut's R, C1 and C2 |
| 6 | lq_cp | 995.5 | 0.750 | 20.0 | 0.81 | settled 40 ns later; not analysed |
| 7 | lq_pfd | 997.5 | 0.710 | 12.7 | 0.83 | the residual is no longer the XSPICE grid's 20 ps; not analysed further |
| 8 | lq_obuf | 997.7 | 0.690 | 12.6 | 3.23 | 2.4 mW of buffer power into 4 x 250 fF |
| 9 | lq_ndiv | 1268.3 | 0.796 | 18.5 | 3.30 | the step grew: the pre-run's reference pumped vctl before the first feedback edge ([loop-prerun-ref-edge](failures/loop-prerun-ref-edge.md)) |
| 10 | lq_div2 | 1274.2 | 0.796 | 18.6 | 3.79 | div2 and its taps' power |
| 11 | lq_duty | 1277.1 | 0.797 | 18.5 | 4.83 | the duty adjuster's power (1.1 mW, over its 0.6 mW budget) |

Steps 9 to 11 ran before the pre-run was fixed, so their step is 1.27 ns, not 1 ns; they were
not run again.
