# lepus-quad: ports and electrical conventions of the analog blocks

Every analog block is one hand-written SPICE subcircuit in `cells/NAME.spice`, ports in the order
below (the architecture's order; `lq_bias` and `lq_div2` append ports, see there). Devices are the kit's
`sky130_fd_pr__nfet_01v8` and `__pfet_01v8` (bodies at vss and vdd), `__res_high_po_0p35` (or a
wider kin) and `__cap_mim_m3_1`. Wire loads that the drawing will add are marked capacitors named
`Cw...` with the comment `* wire estimate`.

## Supplies and digital pins
- `vdd`, `vss`: 1.8 V +-5 %, ground.
- Control pins (`en`, `park`, `rstb`, `b0..b5`, `n0..n3`, `t0..t6`, `itrim0..2`, the prescaler's
  `en`, the comparator's `clk`) are CMOS levels, 0 or vdd, from the logic. Bit 0 is the LSB.
  `rstb` is active low.

## Bias currents (from `lq_bias`)
`lq_bias` *sources* each `ib_*` current from vdd into the receiving block's pin; the receiver ends it
in a diode-connected NMOS to vss, so the pin sits near one gate-source voltage (0.5 to 0.85 V).
Nominal values at tt:

| pin | current | receiver | note |
|---|---|---|---|
| ib_cp | 20 uA | lq_cp `ib` | V/R on res_high_po matched to the filter's R (R2): Icp*R moves <= +-6 % |
| ib_ring | 40 uA | lq_ring `ib` | degenerated output, gate RC-filtered, pole <= 300 kHz (R5) |
| ib_duty | 20 uA | lq_duty `ib` | |
| ib_cmp | 20 uA | none yet: the StrongARM first cut needs no bias and `lq_cmp` has no bias port | left open, its output device then carries no current |

`vpark` is a voltage output, 0.9 V at tt (a share of vdd on matched resistors; 0.7 or 1.1 V with
`pk_lo` or `pk_hi`); the pump's buffer drives the filter to it, so `vpark` may be high-impedance.

## Blocks
| block | ports | conventions |
|---|---|---|
| lq_bias | vdd vss en ib_cp ib_ring ib_duty ib_cmp vpark pk_lo pk_hi | en=1 runs; starts from 0 V; pk_lo=1 parks at 7/18 vdd (0.7 V), pk_hi=1 at 11/18 vdd (1.1 V), neither at vdd/2: two known levels for a kappa count (second review S3; the two pins are appended to the architecture's list) |
| lq_pfd | vdd vss rstb ref fb up upb dn dnb wide | rising edges; rstb=0 holds up=dn=0; the flops' clock nets after the matched input stages are named `refs` and `fbs` (the loop bench probes them); `wide` is high in a cycle where up or dn lasts longer than about 1 ns |
| lq_cp | vdd vss up upb dn dnb ib itrim0 itrim1 itrim2 park vpark vctl vc1 | Icp = 100 uA x (5+itrim)/8 (itrim=3: 100 uA); up pushes current into vctl; park=1 opens the switches and the buffer drives vctl and vc1 to vpark; park=0 leaves vc1 to the filter |
| lq_lpf | vctl vc1 vss | R (res_high_po) from vctl to vc1, C1 (mim) from vc1 to vss, C2 from vctl to vss |
| lq_ring | vdd vss en vctl ib b0 b1 b2 b3 b4 b5 osc | frequency rises with code b[5:0] and with vctl (kappa about +8 %/V); osc rail to rail; en=0 stops it with osc low |
| lq_duty | vdd vss osc ib t0 t1 t2 t3 t4 t5 t6 ck ckb | t[5:0] binary, 32 = mid-scale (no correction), higher code lengthens ck's high time; t6=1 doubles the step (set below a 900 MHz ring) |
| lq_div2 | vdd vss ck ckb rstb i ib q qb itap | static master-slave; Q lags I by 90 deg; each output drives its buffer and one identical tap inside the cell; `itap` is the I tap's output, which clocks lq_ndiv; the three other taps are dummies (R12) |
| lq_obuf | vdd vss a y | non-inverting, drives 250 fF |
| lq_ndiv | vdd vss ck n0 n1 n2 n3 rstb fb | divides ck (the I tap, 300-600 MHz) by N = n[3:0] clamped to 6..12; fb's rising edge is retimed by ck (R9) |
| lq_pre16 | vdd vss en osc p0 p1 p2 p3 | counts ring edges modulo 16 (p3 = f/16); en=0 stops it cleanly so p[3:0] can be read |
| lq_qdet | vdd vss i q ib qb xp xn | xp = RC-filtered XOR(i, q), xn = RC-filtered XNOR; all four pins loaded alike |
| lq_cmp | vdd vss clk inp inn dec | StrongARM, decides on clk's rising edge; dec = 1 when inp > inn, held until the next decision |
| lq_top | vdd vss ref i ib q qb, then the control pins and the pins the logic reads | instances only; `en` starts the bias, `ring_en` the ring; see `cells/lq_top.spice` |
