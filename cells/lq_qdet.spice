* lq_qdet: lepus-quad quadrature detector on the four loaded output pins.
* Topology: a static complex-gate XOR(i, q) = not(i.q + ib.qb) and XNOR(i, q) =
* not(i.qb + ib.q), built from all four pins so no inverter skews a phase; each pin drives
* one nfet and one pfet gate in each gate (equal gate load on every pin, about 10 fF). In the
* nfet stacks i and ib sit on top in XNOR and at the bottom in XOR, q and qb the reverse.
* Each gate output is filtered to DC by three RC sections (res_high_po, mim), tuned for
* settling against ripple: xp = <XOR>, xn = <XNOR>. At quadrature xp = xn; xp - xn moves
* 2*vdd/180 per degree (20 mV/deg), rising when Q lags I by more than 90 deg.
* Budget: offset <= 0.5 deg, settles within 50 ns, ripple at the comparator <= 5 mV p-p,
* about 0.2 mW (gate switching only; the RC draws no DC).
.subckt lq_qdet vdd vss i q ib qb xp xn
* ---- XOR: pull-down i.q + qb.ib (q, qb on top), pull-up (i|q) in series with (ib|qb)
* nfet W=1.5 / pfet W=3: ~1 kohm on, a seventh of the 7.2 kohm filter input; pin load ~10 fF
XnXa1 xr q nxa vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1
XnXa2 nxa i vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1
XnXb1 xr qb nxb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1
XnXb2 nxb ib vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1
XpXa1 pxa i vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 m=1
XpXa2 pxa q vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 m=1
XpXb1 xr ib pxa vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 m=1
XpXb2 xr qb pxa vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 m=1
* ---- XNOR: pull-down i.qb + ib.q (i, ib on top), pull-up (i|qb) in series with (ib|q)
XnNa1 xnr i nna vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1
XnNa2 nna qb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1
XnNb1 xnr ib nnb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1
XnNb2 nnb q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1
XpNa1 pna i vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 m=1
XpNa2 pna qb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 m=1
XpNb1 xnr ib pna vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 m=1
XpNb2 xnr q pna vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 m=1
Cwxr xr vss 2f $ wire estimate
Cwxnr xnr vss 2f $ wire estimate
* ---- filters: three RC sections each, values from a pole search for the fastest 0.1 deg
* settling with >= 57 dB at 1.2 GHz (the XOR's rate at I = 300 MHz) and R1 >= 5 kohm
* (R1 sets the gate's dissipation, ~0.1 mW a side): 7.2 kohm/0.52 pF, 13 kohm/0.10 pF,
* 30 kohm/0.11 pF. res_high_po 0.35 um: R = 0.96 k + 0.995 k/um; mim ~2.06 fF/um2.
XRp1 xr mp1 vss sky130_fd_pr__res_high_po_0p35 l=6.27
XCp1 mp1 vss sky130_fd_pr__cap_mim_m3_1 w=15.9 l=15.9
XRp2 mp1 mp2 vss sky130_fd_pr__res_high_po_0p35 l=12.1
XCp2 mp2 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRp3 mp2 xp vss sky130_fd_pr__res_high_po_0p35 l=29.2
XCp3 xp vss sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3
XRn1 xnr mn1 vss sky130_fd_pr__res_high_po_0p35 l=6.27
XCn1 mn1 vss sky130_fd_pr__cap_mim_m3_1 w=15.9 l=15.9
XRn2 mn1 mn2 vss sky130_fd_pr__res_high_po_0p35 l=12.1
XCn2 mn2 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRn3 mn2 xn vss sky130_fd_pr__res_high_po_0p35 l=29.2
XCn3 xn vss sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3
.ends lq_qdet
