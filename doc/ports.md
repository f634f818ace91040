# lepus-quad analog ports and conventions

Every analog block of lepus-quad is one hand-written SPICE subcircuit in `cells/NAME.spice`, with
its ports in the order given below. The devices are the kit's `sky130_fd_pr__nfet_01v8` and
`sky130_fd_pr__pfet_01v8` (bodies at vss and vdd), the poly resistors `res_high_po` and
`res_xhigh_po`, and the MIM capacitor `cap_mim_m3_1`. Every MOSFET carries its junction areas and
perimeters as xschem writes them. The wire loads that the drawing will add are capacitors named
`Cw...` with the inline comment `$ wire estimate`.

## 1. Supplies and control pins

The supply `vdd` is 1.8 V ± 5 % and `vss` is ground. The control pins come from the logic at CMOS
levels, 0 or vdd. They are `en`, `ring_en`, `park`, `rstb`, `b0` to `b5`, `n0` to `n3`, `t0` to
`t6`, `itrim0` to `itrim3`, `pk_lo`, `pk_hi`, the prescaler's `en` and the comparator's `clk`. Bit 0
of every bus is the least significant bit, and `rstb` is active low.

## 2. Bias currents

`lq_bias` sources each `ib_*` current from vdd into the receiving block's pin. The receiver sinks it
in a diode-connected NMOS to vss, so the pin sits about one gate-source voltage above vss (0.5 to
0.85 V). The comparator takes no bias current. The following table gives the nominal currents at tt.

| pin | current | receiver | property |
|---|---|---|---|
| ib_cp | 20 uA | lq_cp `ib` | V/R on a res_high_po matched to the filter's resistor, so that Icp·R moves by no more than ±6 % (design review, R2) |
| ib_ring | 48 uA | lq_ring `ib` | degenerated output with an RC-filtered gate, pole at 300 kHz or below (design review, R5) |
| ib_duty | 20 uA | lq_duty `ib` | plain mirror |

`vpark` is a voltage output set by a share of vdd on matched resistors. It is 0.9 V at tt, and 0.7 V
or 1.1 V with `pk_lo` or `pk_hi` asserted. The pump's buffer drives the filter to `vpark`, so
`vpark` may have a high impedance.

## 3. Block ports

The following table lists each block's ports in order, with the conventions that its neighbours
rely on.

| block | ports | conventions |
|---|---|---|
| lq_bias | vdd vss en ib_cp ib_ring ib_duty vpark pk_lo pk_hi | `en` = 1 runs the bias, which has one operating point and reaches it from 0 V, with en rising with the supply or after it. ib_ring settles within 3 us of en rising, which lq_seq waits before ring_en. `pk_lo` = 1 parks at 7/18 of vdd (0.7 V), `pk_hi` = 1 at 11/18 of vdd (1.1 V), and neither at vdd/2, which gives two known levels for a kappa count (design review, S3). |
| lq_pfd | vdd vss rstb ref fb up upb dn dnb wide | Acts on rising edges. `rstb` = 0 holds up and dn low. The flops' clock nets after the matched input stages are `refs` and `fbs`, which the loop bench probes. `wide` is high in a cycle where up or dn lasts longer than about 1 ns. |
| lq_cp | vdd vss up upb dn dnb ib itrim0 itrim1 itrim2 itrim3 park vpark vctl vc1 | Icp = 100 uA × (8 + itrim)/16, where itrim = itrim[3:0] runs from 0 to 15, and itrim = 8 gives the nominal 100 uA. Up pushes current into vctl. `park` = 1 opens the switches and the buffer drives vctl and vc1 to vpark. `park` = 0 leaves vc1 to the filter. |
| lq_lpf | vctl vc1 vss | R (res_high_po) from vctl to vc1, C1 (MIM) from vc1 to vss, and C2 from vctl to vss. |
| lq_ring | vdd vss en vctl ib b0 b1 b2 b3 b4 b5 osc | Frequency rises with the code b[5:0] and with vctl. osc swings rail to rail. `en` = 0 stops the ring with osc low and holds its filtered mirror gate at the ib pin, so the ring starts at its settled current when `en` rises. |
| lq_duty | vdd vss osc ib t0 t1 t2 t3 t4 t5 t6 ck ckb | t[5:0] is binary with 32 at mid-scale (no correction), and a higher code lengthens ck's high time. `t6` = 1 doubles the step and is set below a 900 MHz ring. |
| lq_div2 | vdd vss ck ckb rstb i ib q qb itap | Static master-slave latches, with Q lagging I by 90°. Each output drives its buffer and one identical tap inside the cell. `itap` is the I tap's output, which clocks lq_ndiv, and the three other taps are dummies (design review, R12). |
| lq_obuf | vdd vss a y | Non-inverting, drives 250 fF. |
| lq_ndiv | vdd vss ck n0 n1 n2 n3 rstb fb | Divides ck (the I tap, 300 to 600 MHz) by N = n[3:0], clamped to 6 to 12. fb's rising edge is retimed by ck (design review, R9). |
| lq_pre16 | vdd vss en osc p0 p1 p2 p3 | Counts ring edges modulo 16, with p3 at f/16. `en` = 0 stops it cleanly so that p[3:0] can be read. |
| lq_qdet | vdd vss i q ib qb xp xn | xp is the RC-filtered XOR of i and q, and xn the RC-filtered XNOR. All four pins are loaded alike. |
| lq_cmp | vdd vss clk inp inn dec | StrongARM comparator that decides on clk's rising edge. dec = 1 when inp > inn, held until the next decision. |

## 4. Top-level pins

`lq_top` contains only instances of the blocks above. The following table lists its pins in port
order.

| pins | direction | function |
|---|---|---|
| vdd vss | supply | 1.8 V supply and ground |
| ref | input | 50 MHz reference |
| i ib q qb | output | quadrature clocks, each loaded by 250 fF outside the cell |
| en | input | starts the bias |
| ring_en | input | starts the ring once the bias has settled |
| park | input | parks the pump and the filter at vpark |
| rstb | input | holds the PFD, lq_div2 and lq_ndiv in reset |
| b0 to b5 | input | ring band code |
| n0 to n3 | input | feedback divider ratio N |
| t0 to t6 | input | duty trim code and step doubling |
| itrim0 to itrim3 | input | pump current trim |
| pk_lo pk_hi | input | park level select |
| pre_en | input | prescaler enable |
| cmp_clk | input | comparator clock |
| wide | output | PFD pulse longer than about 1 ns in this cycle |
| p0 to p3 | output | prescaler state |
| dec | output | comparator decision |
