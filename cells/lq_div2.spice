* lq_div2: lepus-quad static master-slave divide-by-2 giving I, IB, Q, QB.
* Topology: two symmetric differential static latches (clocked-inverter sampling pair,
* clocked cross-coupled keeper pair), closed in a loop with one crossing (inversion).
* Master (transparent while ck=1) gives i/ib, slave (transparent while ck=0) gives q/qb,
* so Q lags I by a ck high time (90 deg at 50 % ck duty). Each latch output is made by an
* identical, mirrored structure, so i/ib and q/qb need no inverter (no complement skew).
* Reset rstb=0 forces i=0, q=0 (latch nodes mi=0, sq=0) through one device per node; every output node carries
* one nfet and one pfet reset-type drain (the unused ones held off) so all four nodes
* see the same capacitance. R12: every output drives one identical tap inverter; the
* I tap's output is `itap` (clocks lq_ndiv, ~10 fF), the others load a 10 fF mim dummy.
* Budget: toggles to 1.6 GHz at ss; about 0.9 mW with taps at 1.2 GHz (tt).
* Output loads: i, ib, q, qb each drive lq_obuf (~8 fF) outside, through the cell's own
* output stages (two inverters with a cross-coupled pair a pin pair).
.subckt lq_div2 vdd vss ck ckb rstb i ib q qb itap
* ---- reset inverter: rst = not rstb (only rstb toggles, slow)
Xrp rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1
Xrn rst rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
* ---- master latch (nodes mi, mib), transparent on ck=1: mi = sqb, mib = sq
* sampling clocked inverters: nfet W=1.5, pfet W=6 per series device: equal ~105 ps
* rise and fall (10-90 %) on the ~25 fF output node at tt (pfet W=3 gave 180 vs 90 ps)
XmPa1 mpa sqb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 m=1
XmPa2 mib ckb mpa vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 m=1
XmNa2 mib ck mna vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1
XmNa1 mna sqb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1
XmPb1 mpb sq vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 m=1
XmPb2 mi ckb mpb vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 m=1
XmNb2 mi ck mnb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1
XmNb1 mnb sq vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1
* keeper, enabled on ck=0: min-size, it only holds a node (no contention by construction)
XmKPa1 mkpa mi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1
XmKPa2 mib ck mkpa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1
XmKNa2 mib ckb mkna vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XmKNa1 mkna mi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XmKPb1 mkpb mib vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1
XmKPb2 mi ck mkpb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1
XmKNb2 mi ckb mknb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XmKNb1 mknb mib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
* ---- slave latch (nodes sq, sqb), transparent on ck=0: sq = mi, sqb = mib
XsPa1 spa mi vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 m=1
XsPa2 sqb ck spa vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 m=1
XsNa2 sqb ckb sna vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1
XsNa1 sna mi vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1
XsPb1 spb mib vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 m=1
XsPb2 sq ck spb vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 m=1
XsNb2 sq ckb snb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1
XsNb1 snb mib vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1
XsKPa1 skpa sq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1
XsKPa2 sqb ckb skpa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1
XsKNa2 sqb ck skna vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XsKNa1 skna sq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XsKPb1 skpb sqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1
XsKPb2 sq ckb skpb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1
XsKNb2 sq ck sknb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XsKNb1 sknb sqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
* ---- reset: W=1 nfet / W=2 pfet overpower the W 1.5/3 stacks (two in series) while rstb=0
XrNi mi rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=1
XrPi mi vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=1
XrNib mib vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=1
XrPib mib rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=1
XrNq sq rst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=1
XrPq sq vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=1
XrNqb sqb vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=1
XrPqb sqb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 m=1
* ---- output stages (latch node -> two inverters -> pin), one a pin, identical. A weak
* cross-coupled pair joins the first inverters of i and ib (and of q and qb), so each pair
* switches at the crossing of its two latch nodes: the two latch halves are mirror images,
* so the crossings lie exactly half a period apart and the pins keep 50 % duty whatever the
* next stages' trip points (single-ended outputs gave 1.0-1.4 % at ss, docs/failures).
* first inverters W 0.84/1.68: light load on the latch; second W 1.5/3: drive lq_obuf
* (~8 fF), the tap (~4 fF) and wire into ~40 ps edges
XoP1i oi mi vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=1
XoN1i oi mi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1
XoP1ib oib mib vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=1
XoN1ib oib mib vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1
XoP1q oq sq vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=1
XoN1q oq sq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1
XoP1qb oqb sqb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=1
XoN1qb oqb sqb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1
* cross-coupled pairs, half the first inverters' width
XkPi oi oib vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1
XkNi oi oib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XkPib oib oi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1
XkNib oib oi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XkPq oq oqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1
XkNq oq oqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XkPqb oqb oq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1
XkNqb oqb oq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XoP2i i oi vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 m=1
XoN2i i oi vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1
XoP2ib ib oib vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 m=1
XoN2ib ib oib vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1
XoP2q q oq vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 m=1
XoN2q q oq vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1
XoP2qb qb oqb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 m=1
XoN2qb qb oqb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1
* ---- taps (R12): four identical inverters, W 0.84/1.68 drive ~10 fF in ~40 ps
XtPi itap i vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=1
XtNi itap i vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1
XtPib tib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=1
XtNib tib ib vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1
XtPq tq q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=1
XtNq tq q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1
XtPqb tqb qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=1
XtNqb tqb qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1
* dummy tap loads: mim 2.2 x 2.2 um, about 10 fF, like lq_ndiv's clock input
XcDib tib vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XcDq tq vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XcDqb tqb vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
* wire estimates: pins run to the buffers; latch nodes stay local
Cwi i vss 4f $ wire estimate
Cwib ib vss 4f $ wire estimate
Cwq q vss 4f $ wire estimate
Cwqb qb vss 4f $ wire estimate
Cwitap itap vss 2f $ wire estimate
Cwmi mi vss 2f $ wire estimate
Cwmib mib vss 2f $ wire estimate
Cwsq sq vss 2f $ wire estimate
Cwsqb sqb vss 2f $ wire estimate
.ends lq_div2
