* ----------------------------------------------------------------------
* lq_obuf.spice  output buffer into 250 fF
* ----------------------------------------------------------------------
.subckt lq_obuf vdd vss a y

* ---- first stage
* Small, for ~8 fF on lq_div2's output stage. P/N 3.3/1.1 sets the trip point for 50 % duty at the
* pin from lq_div2's ~50 ps edges; the pin duty moves ~1.5 % per um of this pfet.
Xp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 nf=1 m=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
Xn1 n1 a vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 m=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
Cwn1 n1 vss 2f $ wire estimate

* ---- output stage
* The W=6 nfet sinks ~2.5 mA: edges on 250 fF near 120 ps (20-80 %) at tt, rise = fall by the P/N ratio.
* The pfet's share falls from hot to cold, so rise over fall runs from 0.95 (ss) to 1.30 (ss at
* -40 C). A wider pfet centres it but moves the pin duty through lq_div2 from 1.1 to 1.7 % at -40 C.
Xp2 y n1 vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.15 nf=4 m=1 ad=2.465 as=3.6975 pd=18.16 ps=27.24
Xn2 y n1 vss vss sky130_fd_pr__nfet_01v8 w=6  l=0.15 nf=4 m=1 ad=0.87  as=1.305  pd=7.16  ps=10.74
Cwy y vss 5f $ wire estimate
.ends lq_obuf
