* ----------------------------------------------------------------------
* lq_duty.spice  current-starved duty adjuster, 6-bit trim
* ----------------------------------------------------------------------
.subckt lq_duty vdd vss osc ib t0 t1 t2 t3 t4 t5 t6 ck ckb
* ---- bias
* ib (20 uA from lq_bias) ends in diode XD1; t6 = 1 adds XD2 in parallel, so the ramp current
* halves and the trim step doubles (the logic sets it below a 900 MHz ring).
XD1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2 d2 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* t6 switch: W=2 keeps its drop under 10 mV at 10 uA, so XD2 takes half of ib
XS6 ib t6 d2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bias decoupling: 0.4 pF mim holds ib against the starving devices' drain kicks
XCb ib vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* ---- trim bit inverses for A's bank, static
XpI0 tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XnI0 tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XpI1 tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XnI1 tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XpI2 tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XnI2 tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XpI3 tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XnI3 tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XpI4 tb4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XnI4 tb4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XpI5 tb5 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XnI5 tb5 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- input buffer
* Two current-starved inverters A and B carry osc's rising and falling edges on the linear ramps
* of their falling outputs. A and B must see identical input edges, so osc is buffered as B's input
* is (X0b = X2). X0a's weak nfet (0.76) centres ck's duty at code 32 (51.4 % at tt without it);
* osc sees ~5 fF.
XpX0a x0a osc vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 m=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XnX0a x0a osc vss vss sky130_fd_pr__nfet_01v8 w=0.76 l=0.15 nf=1 m=1 ad=0.2204 as=0.2204 pd=2.1   ps=2.1
XpX0b x0b x0a vdd vdd sky130_fd_pr__pfet_01v8 w=6    l=0.15 nf=1 m=1 ad=1.74   as=1.74   pd=12.58 ps=12.58
XnX0b x0b x0a vss vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=1 m=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
* ---- stage A: its starved fall carries osc's rising edge
* The starving current (m=22, ~440 uA at t6 = 0) and the bank unit set the step: 0.24 % ss,
* 0.28 % tt, 0.33 % ff of a 1200 MHz ring period. pfet W=8: A's precharge must finish within the
* half period at every code.
XpA na x0b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 m=1          ad=2.32 as=2.32 pd=16.58 ps=16.58
XnA na x0b sa  vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 m=1          ad=0.87 as=0.87 pd=6.58  ps=6.58
XsA sa ib  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3  nf=1 m=22 mult=22 ad=0.58 as=0.58 pd=4.58  ps=4.58
* trim bank on na, on while t[k] = 0: A holds 64 - code units on, B holds code units on, so a
* higher code speeds osc's rise and slows its fall and ck's high time grows a step a code. A unit
* is an nfet varactor w=0.56 l=0.25 (gate on the node, source and drain to vss through a switch of
* the same width); an off unit floats. w=0.42 gave a step of 0.195 % and a range of 6.0 % at tt
* once the junctions were counted.
XvA0 ua0 na  ua0 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.25 nf=1 m=1          ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XvA1 ua1 na  ua1 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.25 nf=1 m=2  mult=2  ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XvA2 ua2 na  ua2 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.25 nf=1 m=4  mult=4  ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XvA3 ua3 na  ua3 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.25 nf=1 m=8  mult=8  ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XvA4 ua4 na  ua4 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.25 nf=1 m=16 mult=16 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XvA5 ua5 na  ua5 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.25 nf=1 m=32 mult=32 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XvAx uax na  uax vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.25 nf=1 m=1          ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XwA0 ua0 tb0 vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 nf=1 m=1          ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XwA1 ua1 tb1 vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 nf=1 m=2  mult=2  ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XwA2 ua2 tb2 vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 nf=1 m=4  mult=4  ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XwA3 ua3 tb3 vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 nf=1 m=8  mult=8  ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XwA4 ua4 tb4 vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 nf=1 m=16 mult=16 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XwA5 ua5 tb5 vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 nf=1 m=32 mult=32 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
* extra unit, always on: A holds 64-code units on, B holds code units on (32 each at 32)
XwAx uax vdd vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 nf=1 m=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
Cwna na vss 3f $ wire estimate
* ---- X1 and X2: X1 senses A's ramp as X3 senses B's; X2 = X0b
XpX1 x1 na vdd vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 nf=1 m=1 ad=0.87  as=0.87  pd=6.58  ps=6.58
XnX1 x1 na vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1 ad=0.435 as=0.435 pd=3.58  ps=3.58
XpX2 x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=6   l=0.15 nf=1 m=1 ad=1.74  as=1.74  pd=12.58 ps=12.58
XnX2 x2 x1 vss vss sky130_fd_pr__nfet_01v8 w=3   l=0.15 nf=1 m=1 ad=0.87  as=0.87  pd=6.58  ps=6.58
* ---- stage B = stage A: its starved fall carries osc's falling edge
XpB nb x2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 m=1          ad=2.32 as=2.32 pd=16.58 ps=16.58
XnB nb x2 sb  vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 m=1          ad=0.87 as=0.87 pd=6.58  ps=6.58
XsB sb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3  nf=1 m=22 mult=22 ad=0.58 as=0.58 pd=4.58  ps=4.58
* trim bank on nb, the mirror of A's, on while t[k]=1 (code units on)
XvB0 ub0 nb ub0 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.25 nf=1 m=1          ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XvB1 ub1 nb ub1 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.25 nf=1 m=2  mult=2  ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XvB2 ub2 nb ub2 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.25 nf=1 m=4  mult=4  ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XvB3 ub3 nb ub3 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.25 nf=1 m=8  mult=8  ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XvB4 ub4 nb ub4 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.25 nf=1 m=16 mult=16 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XvB5 ub5 nb ub5 vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.25 nf=1 m=32 mult=32 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XvBx ubx nb ubx vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.25 nf=1 m=1          ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XwB0 ub0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 nf=1 m=1          ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XwB1 ub1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 nf=1 m=2  mult=2  ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XwB2 ub2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 nf=1 m=4  mult=4  ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XwB3 ub3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 nf=1 m=8  mult=8  ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XwB4 ub4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 nf=1 m=16 mult=16 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XwB5 ub5 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 nf=1 m=32 mult=32 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
* extra unit, always off (the match of A's always-on one)
XwBx ubx vss vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 nf=1 m=1 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
Cwnb nb vss 3f $ wire estimate
* ---- X3 = X1 and X4 = X2: x4 has osc's polarity
XpX3 x3 nb vdd vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 nf=1 m=1 ad=0.87  as=0.87  pd=6.58  ps=6.58
XnX3 x3 nb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1 ad=0.435 as=0.435 pd=3.58  ps=3.58
XpX4 x4 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=6   l=0.15 nf=1 m=1 ad=1.74  as=1.74  pd=12.58 ps=12.58
XnX4 x4 x3 vss vss sky130_fd_pr__nfet_01v8 w=3   l=0.15 nf=1 m=1 ad=0.87  as=0.87  pd=6.58  ps=6.58
Cwx4 x4 vss 2f $ wire estimate
* ---- output split
* ck = x4 through two inverters, ckb = x4 through a pass gate and one inverter.
XpE1 ne x4 vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 nf=1 m=1 ad=0.58  as=0.58  pd=4.58 ps=4.58
XnE1 ne x4 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 m=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* pass gate: always on, its delay stands in for inverter E1
XnT nf vdd x4 vss sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 nf=1 m=1 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
XpT nf vss x4 vdd sky130_fd_pr__pfet_01v8 w=1.7  l=0.15 nf=1 m=1 ad=0.493  as=0.493  pd=3.98 ps=3.98
* final drivers: W 2/4 drive lq_div2's clock load (~20 fF each) with ~40 ps edges
XpE2 ck  ne vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnE2 ck  ne vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XpF  ckb nf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XnF  ckb nf vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled pair: a quarter of the drivers, pulls ck and ckb crossings together
XpK1 ck  ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 m=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XnK1 ck  ckb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XpK2 ckb ck  vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 m=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XnK2 ckb ck  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cwck ck vss 5f $ wire estimate
Cwckb ckb vss 5f $ wire estimate
.ends lq_duty
