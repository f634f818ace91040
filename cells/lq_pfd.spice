* ----------------------------------------------------------------------
* lq_pfd.spice  phase-frequency detector of TSPC flops
* ----------------------------------------------------------------------
.subckt lq_pfd vdd vss rstb ref fb up upb dn dnb wide

* ---- matched input stages
* ref comes through 50 ohm with 300 ps edges, fb from lq_ndiv's sharp ones; the flops' clock nets
* are refs and fbs (the loop bench probes them).
Xir1n ri   ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W=0.42: small pin load (~1.5 fF)
Xir1p ri   ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84: twice the nfet, switching point near vdd/2 for the slow ref edge
Xir2n refs ri  vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ W=0.64: drives the flop's clock gates (~4 fF) with sharp edges
Xir2p refs ri  vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 m=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ W=1.26: matched rise and fall on refs
Xif1n fi   fb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as the ref stage
Xif1p fi   fb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the ref stage
Xif2n fbs  fi  vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ same as the ref stage
Xif2p fbs  fi  vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 m=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ same as the ref stage

* ---- up flop and drivers
* A TSPC flop with D tied high: X precharges while refs is low, Ub falls on refs' rising edge and
* holds a seen edge dynamically (at most 20 ns). up = INV(TG(Ub)), the always-on pass gate standing
* in for one inverter so that up and upb cross together.
Xu1p  ua  rst  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84: precharge of X within the reference's low phase; off during reset
Xu2p  ux  refs ua  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84: clocked precharge, in series with the reset pfet
Xu3n  ux  rst  vss vss sky130_fd_pr__nfet_01v8 w=1.4  l=0.15 nf=1 m=1 ad=0.406  as=0.406  pd=3.38 ps=3.38 $ W=1.4: reset pulls X low fast (part of the reset delay)
Xu4p  ub  ux   vdd vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 nf=1 m=1 ad=0.725  as=0.725  pd=5.58 ps=5.58 $ W=2.5: lifts Ub fast after reset (ends the pulse); 1.68 left 230 ps of reset at ss
Xu5n  ub  refs um  vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 m=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ W=1.26: clock on top, so Ub shares no charge with um while the clock is low
Xu6n  um  ux   vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 m=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ W=1.26: with the device above, Ub falls ~30 ps after refs
Xu7n  u1  ub   vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 nf=1 m=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ W=1.0: u1 drives upb's driver and the reset NAND; sized so upb crosses with up
Xu7p  u1  ub   vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 nf=1 m=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ W=2.0
Xu8n  upb u1   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84: drives 10 fF of pump switch
Xu8p  upb u1   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ W=1.68: matched rise and fall into 10 fF
Xu9n  ub  vdd  ut  vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 m=1 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ always-on pass gate: one inverter's delay, so up and upb cross within ~7 ps at every corner
Xu9p  ub  vss  ut  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 m=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ pass gate, pfet half: W=1.26 passes the rising Ub (the end of the pulse) as fast as the nfet passes the fall
Xu10n up  ut   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84: drives 10 fF of pump switch
Xu10p up  ut   vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ W=1.68: matched rise and fall into 10 fF

* ---- dn flop and drivers, the same devices
Xd1p  da  rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xu1p
Xd2p  dx  fbs da  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xu2p
Xd3n  dx  rst vss vss sky130_fd_pr__nfet_01v8 w=1.4  l=0.15 nf=1 m=1 ad=0.406  as=0.406  pd=3.38 ps=3.38 $ as Xu3n
Xd4p  db  dx  vdd vdd sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 nf=1 m=1 ad=0.725  as=0.725  pd=5.58 ps=5.58 $ as Xu4p
Xd5n  db  fbs dm  vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 m=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ as Xu5n
Xd6n  dm  dx  vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 m=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ as Xu6n
Xd7n  d1  db  vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 nf=1 m=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ as Xu7n
Xd7p  d1  db  vdd vdd sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 nf=1 m=1 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ as Xu7p
Xd8n  dnb d1  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xu8n
Xd8p  dnb d1  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as Xu8p
Xd9n  db  vdd dt  vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 m=1 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ as Xu9n
Xd9p  db  vss dt  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 m=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ as Xu9p
Xd10n dn  dt  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xu10n
Xd10p dn  dt  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as Xu10p

* ---- reset: rst = (up AND dn) OR NOT rstb
* Taken from u1 and d1, one stage after Ub and Db: the later flop's pulse gets well into its driver
* before the reset acts, so both pulses end nearly together (from Ub and Db the gain kinked 1.3x
* within +-50 ps of zero). rstb = 0 holds rst high, so up = dn = 0 and upb = dnb = 1.
Xr1n  rn1 u1   rq1 vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 nf=1 m=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ rn1 = NAND(u1, d1): stack 1, u1 at the output
Xr2n  rq1 d1   vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 nf=1 m=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ W=1.0: the series pair falls in ~25 ps
Xr3n  rn1 d1   rq2 vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 nf=1 m=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ stack 2, swapped: up and dn see the same reset delay
Xr4n  rq2 u1   vss vss sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 nf=1 m=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ W=1.0
Xr5p  rn1 u1   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84: ends the reset when either pulse is over
Xr6p  rn1 d1   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84
Xr7p  rst rn1  vdd vdd sky130_fd_pr__pfet_01v8 w=3.2  l=0.15 nf=1 m=1 ad=0.928  as=0.928  pd=6.98 ps=6.98 $ rst = NAND(rn1, rstb): W=3.2 raises rst (~7 fF) fast, a large share of the reset delay
Xr8p  rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W=0.42: rstb=0 holds rst high, static
Xr9n  rst rn1  rq3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84: ends the reset
Xr10n rq3 rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84

* ---- wide: up or dn longer than the delay line
* orr = up OR dn runs through four long-channel inverters (~0.9 ns at tt). Wn falls while orr and
* its delayed copy are both high, and rises only with the delayed copy, so wide follows an up or
* dn pulse longer than the line by one line delay, and a shorter pulse gives none.
Xw1n  nud  up  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR(up, dn), minimum: a light extra load on the drivers
Xw2n  nud  dn  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR pull-down
Xw3p  wp1  up  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR series pull-up
Xw4p  nud  dn  wp1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR series pull-up
Xw0n  orr  nud vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ orr = up OR dn
Xw0p  orr  nud vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ orr = up OR dn
Xw5n  o1   orr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7  nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.7: four such stages give ~0.9 ns at tt
Xw5p  o1   orr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7  nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.7: slow stage
Xw6n  o2   o1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7  nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.7: slow stage
Xw6p  o2   o1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7  nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.7: slow stage
Xw7n  o3   o2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7  nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.7: slow stage
Xw7p  o3   o2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7  nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.7: slow stage
Xw8n  ord  o3  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.7  nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.7: slow stage
Xw8p  ord  o3  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.7  nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L=0.7: slow stage
Xw9n  wn   orr wn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ up|dn AND delayed up|dn pulls Wn low
Xw10n wn2  ord vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series device
Xw11p wn   ord vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only the delayed signal's fall releases Wn (wide lasts one delay past the pulse)
Xw12n wide wn  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output to the logic (a few fF)
Xw12p wide wn  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output to the logic

* ---- wire estimates
Cwrefs refs vss 1f $ wire estimate
Cwfbs fbs vss 1f   $ wire estimate
Cwrst rst vss 2f   $ wire estimate
Cwup up vss 1f     $ wire estimate
Cwupb upb vss 1f   $ wire estimate
Cwdn dn vss 1f     $ wire estimate
Cwdnb dnb vss 1f   $ wire estimate
.ends lq_pfd
