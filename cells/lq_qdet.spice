* ----------------------------------------------------------------------
* lq_qdet.spice  XOR quadrature detector with RC filters
* ----------------------------------------------------------------------
.subckt lq_qdet vdd vss i q ib qb xp xn
* ---- XOR(i, q) = NOT(i.q + ib.qb)
* Complex gates from all four pins, so no inverter skews a phase; every pin drives one nfet and one
* pfet gate in each gate. i and ib sit on top in the XNOR's nfet stacks and at the bottom in the
* XOR's, q and qb the reverse. At quadrature xp = xn; xp - xn moves 2 vdd/180 a degree (20 mV/deg),
* rising when Q lags I by more than 90 deg.
* nfet W=1.5 / pfet W=3: ~1 kohm on, a seventh of the 7.2 kohm filter input; pin load ~10 fF
XnXa1 xr  q  nxa vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XnXa2 nxa i  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XnXb1 xr  qb nxb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XnXb2 nxb ib vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XpXa1 pxa i  vdd vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 nf=1 m=1 ad=0.87  as=0.87  pd=6.58 ps=6.58
XpXa2 pxa q  vdd vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 nf=1 m=1 ad=0.87  as=0.87  pd=6.58 ps=6.58
XpXb1 xr  ib pxa vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 nf=1 m=1 ad=0.87  as=0.87  pd=6.58 ps=6.58
XpXb2 xr  qb pxa vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 nf=1 m=1 ad=0.87  as=0.87  pd=6.58 ps=6.58
* ---- XNOR(i, q) = NOT(i.qb + ib.q)
XnNa1 xnr i  nna vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XnNa2 nna qb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XnNb1 xnr ib nnb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XnNb2 nnb q  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XpNa1 pna i  vdd vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 nf=1 m=1 ad=0.87  as=0.87  pd=6.58 ps=6.58
XpNa2 pna qb vdd vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 nf=1 m=1 ad=0.87  as=0.87  pd=6.58 ps=6.58
XpNb1 xnr ib pna vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 nf=1 m=1 ad=0.87  as=0.87  pd=6.58 ps=6.58
XpNb2 xnr q  pna vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 nf=1 m=1 ad=0.87  as=0.87  pd=6.58 ps=6.58
Cwxr xr vss 2f $ wire estimate
Cwxnr xnr vss 2f $ wire estimate
* ---- filters: three RC sections a side
* From a pole search for the fastest 0.1 deg settling with >= 57 dB at 1.2 GHz (the XOR's rate at
* I = 300 MHz) and R1 >= 5 kohm, which sets the gate's dissipation (~0.1 mW a side): 7.2 kohm and
* 0.52 pF, 13 kohm and 0.10 pF, 30 kohm and 0.11 pF, then every capacitor cut to 0.77 so that the
* high-RC corners settle within 50 ns. res_high_po 0.35 um: R = 0.96 k + 0.995 k/um.
XRp1 xr mp1 vss sky130_fd_pr__res_high_po_0p35 l=6.27
XCp1 mp1 vss sky130_fd_pr__cap_mim_m3_1 w=14   l=14
XRp2 mp1 mp2 vss sky130_fd_pr__res_high_po_0p35 l=12.1
XCp2 mp2 vss sky130_fd_pr__cap_mim_m3_1 w=6.15 l=6.15
XRp3 mp2 xp vss sky130_fd_pr__res_high_po_0p35 l=29.2
XCp3 xp vss sky130_fd_pr__cap_mim_m3_1 w=6.4  l=6.4
XRn1 xnr mn1 vss sky130_fd_pr__res_high_po_0p35 l=6.27
XCn1 mn1 vss sky130_fd_pr__cap_mim_m3_1 w=14   l=14
XRn2 mn1 mn2 vss sky130_fd_pr__res_high_po_0p35 l=12.1
XCn2 mn2 vss sky130_fd_pr__cap_mim_m3_1 w=6.15 l=6.15
XRn3 mn2 xn vss sky130_fd_pr__res_high_po_0p35 l=29.2
XCn3 xn vss sky130_fd_pr__cap_mim_m3_1 w=6.4  l=6.4
.ends lq_qdet
