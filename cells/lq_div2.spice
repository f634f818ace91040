* ----------------------------------------------------------------------
* lq_div2.spice  static master-slave divide-by-2 for I and Q
* ----------------------------------------------------------------------
.subckt lq_div2 vdd vss ck ckb rstb i ib q qb itap
* ---- reset, released just after a falling ck edge
* The master fights its reset whenever ck is high, and a reset device that lets go alone leaves
* both nodes of a latch at one level, a state the pair then keeps. So rstb is sampled by a flop
* on ck's falling edge, and rst = NAND(rstb, sampled rstb) asserts at once but ends only just
* after ck falls, while the master holds; all four reset devices then let go within that phase.
XfP1 fpa  rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ first latch, open while ck is high
XfP2 f1   ckb  fpa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XfN2 f1   ck   fna vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XfN1 fna  rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XgP1 gpa  f1   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second latch, open while ck is low
XgP2 rl   ck   gpa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XgN2 rl   ckb  gna vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XgN1 gna  f1   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XrAP rst  rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ rst = NAND(rstb, rl): drives the 4 um nfet resets
XrBP rst  rl   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XrAN rst  rstb rna vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 m=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XrBN rna  rl   vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 m=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XrIP rstm rst  vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 m=1 ad=1.16   as=1.16   pd=8.58 ps=8.58 $ rstm = NOT rst: drives the 8 um pfet resets, one fast stage behind rst
XrIN rstm rst  vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 m=1 ad=0.58   as=0.58   pd=4.58 ps=4.58

* ---- master latch: mi = sqb, mib = sq while ck is high
* Two mirror-image differential static latches in a loop with one crossing: the master gives I,
* the slave gives Q a ck high time later (90 deg at 50 % ck duty), with no inverter between a pin
* and its complement.
* sampling stacks: W 1.5 n, 6 p a device give equal ~105 ps edges (10-90 %) on ~25 fF at tt
XmPa1 mpa sqb vdd vdd sky130_fd_pr__pfet_01v8 w=6   l=0.15 nf=1 m=1 ad=1.74  as=1.74  pd=12.58 ps=12.58
XmPa2 mib ckb mpa vdd sky130_fd_pr__pfet_01v8 w=6   l=0.15 nf=1 m=1 ad=1.74  as=1.74  pd=12.58 ps=12.58
XmNa2 mib ck  mna vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1 ad=0.435 as=0.435 pd=3.58  ps=3.58
XmNa1 mna sqb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1 ad=0.435 as=0.435 pd=3.58  ps=3.58
XmPb1 mpb sq  vdd vdd sky130_fd_pr__pfet_01v8 w=6   l=0.15 nf=1 m=1 ad=1.74  as=1.74  pd=12.58 ps=12.58
XmPb2 mi  ckb mpb vdd sky130_fd_pr__pfet_01v8 w=6   l=0.15 nf=1 m=1 ad=1.74  as=1.74  pd=12.58 ps=12.58
XmNb2 mi  ck  mnb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1 ad=0.435 as=0.435 pd=3.58  ps=3.58
XmNb1 mnb sq  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1 ad=0.435 as=0.435 pd=3.58  ps=3.58
* keeper, on while ck is low: minimum, it only holds
XmKPa1 mkpa mi  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XmKPa2 mib  ck  mkpa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XmKNa2 mib  ckb mkna vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XmKNa1 mkna mi  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XmKPb1 mkpb mib vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XmKPb2 mi   ck  mkpb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XmKNb2 mi   ckb mknb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XmKNb1 mknb mib vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- slave latch: sq = mi, sqb = mib while ck is low
XsPa1  spa  mi  vdd  vdd sky130_fd_pr__pfet_01v8 w=6    l=0.15 nf=1 m=1 ad=1.74   as=1.74   pd=12.58 ps=12.58
XsPa2  sqb  ck  spa  vdd sky130_fd_pr__pfet_01v8 w=6    l=0.15 nf=1 m=1 ad=1.74   as=1.74   pd=12.58 ps=12.58
XsNa2  sqb  ckb sna  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 m=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
XsNa1  sna  mi  vss  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 m=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
XsPb1  spb  mib vdd  vdd sky130_fd_pr__pfet_01v8 w=6    l=0.15 nf=1 m=1 ad=1.74   as=1.74   pd=12.58 ps=12.58
XsPb2  sq   ck  spb  vdd sky130_fd_pr__pfet_01v8 w=6    l=0.15 nf=1 m=1 ad=1.74   as=1.74   pd=12.58 ps=12.58
XsNb2  sq   ckb snb  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 m=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
XsNb1  snb  mib vss  vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 m=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
XsKPa1 skpa sq  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XsKPa2 sqb  ckb skpa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XsKNa2 sqb  ck  skna vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XsKNa1 skna sq  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XsKPb1 skpb sqb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XsKPb2 sq   ckb skpb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XsKNb2 sq   ck  sknb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XsKNb1 sknb sqb vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
* ---- reset devices
* W=4 nfet and W=8 pfet hold mi and mib against the master's sampling stacks while ck runs (at
* W 1/2 the master won and the outputs toggled through reset). Every latch node carries one of
* each, the unused ones held off, so all four nodes see the same load.
XrNi  mi  rst  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XrPi  mi  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XrNib mib vss  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XrPib mib rstm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XrNq  sq  rst  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XrPq  sq  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XrNqb sqb vss  vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XrPqb sqb rstm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ---- output stages
* Two inverters a pin. A weak cross-coupled pair joins the first inverters of i and ib (and of q
* and qb), so each pair switches where its two mirror-image latch nodes cross, half a period apart,
* and the pins keep 50 % duty whatever the next stages' trip points (single-ended outputs gave 1.0
* to 1.4 % at ss). First inverters W 0.84/1.68 load the latch lightly; second W 1.5/3 drive
* lq_obuf (~8 fF), the tap and wire into ~40 ps edges.
XoP1i  oi  mi  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XoN1i  oi  mi  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XoP1ib oib mib vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XoN1ib oib mib vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XoP1q  oq  sq  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XoN1q  oq  sq  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XoP1qb oqb sqb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XoN1qb oqb sqb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* cross-coupled pairs, half the first inverters
XkPi   oi  oib vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XkNi   oi  oib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XkPib  oib oi  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XkNib  oib oi  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XkPq   oq  oqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XkNq   oq  oqb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XkPqb  oqb oq  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XkNqb  oqb oq  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XoP2i  i   oi  vdd vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 m=1 ad=0.87   as=0.87   pd=6.58 ps=6.58
XoN2i  i   oi  vss vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 m=1 ad=0.435  as=0.435  pd=3.58 ps=3.58
XoP2ib ib  oib vdd vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 m=1 ad=0.87   as=0.87   pd=6.58 ps=6.58
XoN2ib ib  oib vss vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 m=1 ad=0.435  as=0.435  pd=3.58 ps=3.58
XoP2q  q   oq  vdd vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 m=1 ad=0.87   as=0.87   pd=6.58 ps=6.58
XoN2q  q   oq  vss vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 m=1 ad=0.435  as=0.435  pd=3.58 ps=3.58
XoP2qb qb  oqb vdd vdd sky130_fd_pr__pfet_01v8 w=3    l=0.15 nf=1 m=1 ad=0.87   as=0.87   pd=6.58 ps=6.58
XoN2qb qb  oqb vss vss sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 nf=1 m=1 ad=0.435  as=0.435  pd=3.58 ps=3.58
* ---- taps
* Every pin drives one identical inverter, W 0.84/1.68 into ~10 fF in ~40 ps; the I tap clocks
* lq_ndiv and the other three load dummies, so all four pins see the same load.
XtPi  itap i  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XtNi  itap i  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtPib tib  ib vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XtNib tib  ib vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtPq  tq   q  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XtNq  tq   q  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XtPqb tqb  qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XtNqb tqb  qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* dummy tap loads: 11 fF of MIM, like lq_ndiv's clock input
XcDib tib vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XcDq  tq  vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
XcDqb tqb vss sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
* ---- wire estimates
* Pins run to the buffers; latch nodes stay local.
Cwi    i    vss 4f $ wire estimate
Cwib   ib   vss 4f $ wire estimate
Cwq    q    vss 4f $ wire estimate
Cwqb   qb   vss 4f $ wire estimate
Cwitap itap vss 2f $ wire estimate
Cwmi   mi   vss 2f $ wire estimate
Cwmib  mib  vss 2f $ wire estimate
Cwsq   sq   vss 2f $ wire estimate
Cwsqb  sqb  vss 2f $ wire estimate
.ends lq_div2
