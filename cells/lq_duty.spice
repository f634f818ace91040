* lq_duty: lepus-quad duty adjuster between the ring (osc) and lq_div2 (ck/ckb).
* Topology: two identical current-starved inverters A and B (strong pfet; nfet input in
* series with an nfet starving source mirrored from ib), so each one's falling edge is a
* linear ramp: A's fall carries osc's rising edge, B's fall carries osc's falling edge.
* Chain: osc -> X0a, X0b -> A -> X1, X2 -> B -> X3, X4 -> split; X0b, X2, X4 are equal and
* X1 = X3, so A and B see the same input edges and are sensed by the same load.
* Trim: a binary bank of nfet varactors (gate on the node, source/drain to vss through a
* switch of the same width) on each ramp node: A's bank has 64-code units on, B's has code
* units on (inverse bits), so a higher code speeds A (osc's rise) and slows B (osc's fall):
* ck's high time grows one step a code, linearly; off units float. At code 32 the two
* banks are equal and ck keeps osc's duty. t6=1 switches a second diode in parallel with
* ib's diode: the ramp current halves and the step doubles (below a 900 MHz ring).
* Output: ck = x4 through two inverters, ckb = x4 through a pass gate and one inverter; a
* cross-coupled inverter pair aligns them.
* Budget: range >= +-7 % of the ring period, step <= 0.3 %, skew <= 2 ps, ~0.6 mW at 1.2 GHz
* (this cut: ~1.1 mW, see the report). osc input capacitance about 5 fF (X0a's gates).
.subckt lq_duty vdd vss osc ib t0 t1 t2 t3 t4 t5 t6 ck ckb
* ---- bias: ib (20 uA from lq_bias) ends in diode XD1; t6 adds XD2 in parallel
XD1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 m=1
XD2 d2 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 m=1
* t6 switch: W=2 keeps its drop under 10 mV at 10 uA, so XD2 takes half of ib
XS6 ib t6 d2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=1
* bias decoupling: 0.4 pF mim holds ib against the starving devices' drain kicks
XCb ib vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* ---- trim bit inverses for A's bank switches (static; minimum size)
XpI0 tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1
XnI0 tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XpI1 tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1
XnI1 tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XpI2 tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1
XnI2 tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XpI3 tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1
XnI3 tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XpI4 tb4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1
XnI4 tb4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XpI5 tb5 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1
XnI5 tb5 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
* ---- input buffer X0a/X0b: A and B must see identical input edges, so osc is buffered
* exactly as B's input is (X0b = X2). X0a's weak nfet (0.76) centres ck's duty at code 32
* (the X0a/X1 edge difference otherwise gave 51.4 % at tt); osc sees ~5 fF.
XpX0a x0a osc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=1
XnX0a x0a osc vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 nf=1 m=1
XpX0b x0b x0a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 m=1
XnX0b x0b x0a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 m=1
* ---- stage A: starved fall carries osc's rising edge; starving m=22 (~440 uA at t6=0)
* sets the step: 0.24 % ss, 0.27 % tt, 0.30 % ff of a 1200 MHz ring period
* pfet W=8: A's rise (precharge) must finish within the half period at every code
XpA na x0b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 m=1
XnA na x0b sa vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 m=1
XsA sa ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 m=22
* trim bank on na, on while t[k]=0: unit = nfet varactor w=0.42 l=0.25 (gate on the node,
* source/drain u to vss through a switch of the same width, binary m). An off unit floats.
* switch W scales with the unit count: each unit's ramp current sees the same resistance
XvA0 ua0 na ua0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 m=1
XvA1 ua1 na ua1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 m=2
XvA2 ua2 na ua2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 m=4
XvA3 ua3 na ua3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 m=8
XvA4 ua4 na ua4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 m=16
XvA5 ua5 na ua5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 m=32
XvAx uax na uax vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 m=1
XwA0 ua0 tb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XwA1 ua1 tb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=2
XwA2 ua2 tb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=4
XwA3 ua3 tb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8
XwA4 ua4 tb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=16
XwA5 ua5 tb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=32
* extra unit, always on: A holds 64-code units on, B holds code units on (32 each at 32)
XwAx uax vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
Cwna na vss 3f $ wire estimate
* ---- X1, X2: plain inverters; X1 senses A's ramp as X3 senses B's; X2 = X0b
XpX1 x1 na vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 m=1
XnX1 x1 na vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1
XpX2 x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 m=1
XnX2 x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 m=1
* ---- stage B = stage A: its starved fall carries osc's falling edge
XpB nb x2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 m=1
XnB nb x2 sb vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 m=1
XsB sb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 m=22
* trim bank on nb, the mirror of A's, on while t[k]=1 (code units on)
XvB0 ub0 nb ub0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 m=1
XvB1 ub1 nb ub1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 m=2
XvB2 ub2 nb ub2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 m=4
XvB3 ub3 nb ub3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 m=8
XvB4 ub4 nb ub4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 m=16
XvB5 ub5 nb ub5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 m=32
XvBx ubx nb ubx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 nf=1 m=1
XwB0 ub0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XwB1 ub1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=2
XwB2 ub2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=4
XwB3 ub3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=8
XwB4 ub4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=16
XwB5 ub5 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=32
* extra unit, always off (the match of A's always-on one)
XwBx ubx vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
Cwnb nb vss 3f $ wire estimate
* ---- X3 = X1 and X4 = X2: B's ramp is sensed with exactly A's load; x4 has osc's polarity
XpX3 x3 nb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 m=1
XnX3 x3 nb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1
XpX4 x4 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 m=1
XnX4 x4 x3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 m=1
Cwx4 x4 vss 2f $ wire estimate
* ---- output split: ck = x4 via two inverters, ckb = x4 via a pass gate and one inverter
XpE1 ne x4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=1
XnE1 ne x4 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 m=1
* pass gate: always on, its delay stands in for inverter E1
XnT nf vdd x4 vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 nf=1 m=1
XpT nf vss x4 vdd sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 nf=1 m=1
* final drivers: W 2/4 drive lq_div2's clock load (~20 fF each) with ~40 ps edges
XpE2 ck ne vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 m=1
XnE2 ck ne vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=1
XpF ckb nf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 m=1
XnF ckb nf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=1
* cross-coupled pair: a quarter of the drivers, pulls ck and ckb crossings together
XpK1 ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=1
XnK1 ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=1
XpK2 ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=1
XnK2 ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=1
Cwck ck vss 5f $ wire estimate
Cwckb ckb vss 5f $ wire estimate
.ends lq_duty
