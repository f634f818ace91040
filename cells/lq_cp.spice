* ----------------------------------------------------------------------
* lq_cp.spice  cascoded charge pump with park buffer
* ----------------------------------------------------------------------
.subckt lq_cp vdd vss up upb dn dnb ib itrim0 itrim1 itrim2 itrim3 park vpark vctl vc1

* ---- park inverter
XIPP parkb park vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum logic inverter
XIPN parkb park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum logic inverter

* ---- input mirror
* ib (20 uA from lq_bias) ends in a low-voltage-cascode diode of w=1 l=1 units, 1.25 uA each
* (Vdsat ~0.1 V). m=N devices also carry mult=N: the kit draws mismatch by mult only.
XMNI  nis ib  vss vss sky130_fd_pr__nfet_01v8 w=1 l=1   nf=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 units = 20 uA; pin ~0.67 V (its Vgs)
XMNIC ib  bnc nis vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LV cascode: Vds 0.17 V as in the trim leg (L=1 alone gave -9 %)
* ---- cascode biases
* Both come from ib alone, so they cannot latch off; each sets its sources' Vds to 5 uA x 30 kohm.
XMNB2 bpc ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA into the PMOS bias diode
XRBP vdd bpr vss sky130_fd_pr__res_xhigh_po_0p35 l=4.6 mult=1 $ ~30 kohm: 0.15 V = the sources' Vds
XMPB bpc bpc bpr vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode's density (2.5 uA/unit): vbpc = vdd-0.15-Vsg
XRBP2 vdd bpr2 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.6 mult=1 $ copy of the PMOS bias stack
XMPB2 bnc bpc bpr2 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 uA into the NMOS bias diode
XMNB  bnc bnc bnr  vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ cascode's density: vbnc = Vgs + 0.15
XRBN bnr vss vss sky130_fd_pr__res_xhigh_po_0p35 l=4.6 mult=1 $ ~30 kohm: 0.15 V = the sinks' Vds

* ---- trim leg
* 8 fixed units and 1, 2, 4, 8 switched ones: (8 + itrim) x 1.25 uA, 20 uA at itrim = 8.
XMNT0 t0  ib     vss vss sky130_fd_pr__nfet_01v8 w=1 l=1    nf=1 m=8  mult=8  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 fixed units
XMNT1 t1  ib     vss vss sky130_fd_pr__nfet_01v8 w=1 l=1    nf=1 m=1          ad=0.29 as=0.29 pd=2.58 ps=2.58 $ itrim0: 1 unit
XMNT2 t2  ib     vss vss sky130_fd_pr__nfet_01v8 w=1 l=1    nf=1 m=2  mult=2  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ itrim1: 2 units
XMNT3 t3  ib     vss vss sky130_fd_pr__nfet_01v8 w=1 l=1    nf=1 m=4  mult=4  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ itrim2: 4 units
XMNT4 t4  ib     vss vss sky130_fd_pr__nfet_01v8 w=1 l=1    nf=1 m=8  mult=8  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ itrim3: 8 units
XMST0 tcs vdd    t0  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=8  mult=8  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on: the fixed units see the switches' drop too
XMST1 tcs itrim0 t1  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=1          ad=0.29 as=0.29 pd=2.58 ps=2.58 $ source-side switch, one a unit
XMST2 tcs itrim1 t2  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=2  mult=2  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ source-side switch
XMST3 tcs itrim2 t3  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=4  mult=4  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ source-side switch
XMST4 tcs itrim3 t4  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 m=8  mult=8  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ source-side switch
XMNTC pd  bnc    tcs vss sky130_fd_pr__nfet_01v8 w=1 l=0.5  nf=1 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shared cascode, the input cascode's density at itrim=8
* ---- PMOS reference
* Low-voltage cascode input; the PMOS unit w=5 l=1 carries 2.5 uA at itrim = 8.
XMPRS prs pd  vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1   nf=1 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 8 units, 20 uA at itrim = 8
XMPRC pd  bpc prs vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode holds the source's Vds at ~0.15 V
* ---- UP source
* 40 units, 100 uA at itrim = 8. Each source steers between vctl and vbuf (the buffer's copy of
* vctl), so its off branch stays near vctl.
XMPUS  pus  pd   vdd  vdd sky130_fd_pr__pfet_01v8 w=5  l=1    nf=1 m=40 mult=40 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5x the reference
XMPUC  pud  bpc  pus  vdd sky130_fd_pr__pfet_01v8 w=5  l=0.5  nf=1 m=40 mult=40 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode
XMPPK  pum  park pud  vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 m=1          ad=4.64 as=4.64 pd=32.58 ps=32.58 $ park=1 opens the vctl path; static gate, so wide (~30 mV)
XMPS1  vctl upb  pum  vdd sky130_fd_pr__pfet_01v8 w=8  l=0.15 nf=1 m=1          ad=2.32 as=2.32 pd=16.58 ps=16.58 $ up=1: into vctl; L=0.15 (|Vth| ~0.6 V); ~0.1 V at 100 uA
XMPS1N vctl up   pum  vss sky130_fd_pr__nfet_01v8 w=2  l=0.15 nf=1 m=1          ad=0.58 as=0.58 pd=4.58  ps=4.58  $ NMOS half of a transmission gate: evens the on-window with DN's
XMPPB  pbm  vss  pud  vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 m=1          ad=4.64 as=4.64 pd=32.58 ps=32.58 $ always on: matches the park switch, so both branches drop alike
XMPS2  vbuf up   pbm  vdd sky130_fd_pr__pfet_01v8 w=8  l=0.15 nf=1 m=1          ad=2.32 as=2.32 pd=16.58 ps=16.58 $ up=0: into the buffer
XMPS2N vbuf upb  pbm  vss sky130_fd_pr__nfet_01v8 w=2  l=0.15 nf=1 m=1          ad=0.58 as=0.58 pd=4.58  ps=4.58  $ NMOS half: pud sits where it sits when steered to vctl
XMPD   vctl up   vctl vdd sky130_fd_pr__pfet_01v8 w=4  l=0.15 nf=1 m=1          ad=1.16 as=1.16 pd=8.58  ps=8.58  $ half-size dummy on complementary gate: takes back the channel charge MPS1 leaves in vctl
* ---- DN reference
XMPDS pds pd  vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1   nf=1 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of the reference: 20 uA
XMPDC ndi bpc pds vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ cascode
XMNDC ndi bnc nds vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ LV cascode input
XMNDS nds ndi vss vss sky130_fd_pr__nfet_01v8 w=2 l=1   nf=1 m=8 mult=8 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 8 units
* ---- DN sink
XMNUS  nus  ndi   vss  vss sky130_fd_pr__nfet_01v8 w=2   l=1    nf=1 m=40 mult=40 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 5x
XMNUC  nud  bnc   nus  vss sky130_fd_pr__nfet_01v8 w=2   l=0.5  nf=1 m=40 mult=40 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ cascode
XMNPK  num  parkb nud  vss sky130_fd_pr__nfet_01v8 w=6   l=0.15 nf=1 m=1          ad=1.74  as=1.74  pd=12.58 ps=12.58 $ park=1 opens the vctl path; static gate, so wide
XMNS1  vctl dn    num  vss sky130_fd_pr__nfet_01v8 w=3   l=0.15 nf=1 m=1          ad=0.87  as=0.87  pd=6.58  ps=6.58  $ dn=1: out of vctl
XMNS1P vctl dnb   num  vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 nf=1 m=1          ad=1.16  as=1.16  pd=8.58  ps=8.58  $ PMOS half of a transmission gate: evens the on-window with UP's
XMNPB  nbm  vdd   nud  vss sky130_fd_pr__nfet_01v8 w=6   l=0.15 nf=1 m=1          ad=1.74  as=1.74  pd=12.58 ps=12.58 $ always on: matches the park switch
XMNS2  vbuf dnb   nbm  vss sky130_fd_pr__nfet_01v8 w=3   l=0.15 nf=1 m=1          ad=0.87  as=0.87  pd=6.58  ps=6.58  $ dn=0: from the buffer
XMNS2P vbuf dn    nbm  vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 nf=1 m=1          ad=1.16  as=1.16  pd=8.58  ps=8.58  $ PMOS half: nud sits where it sits when steered to vctl
XMND   vctl dnb   vctl vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 m=1          ad=0.435 as=0.435 pd=3.58  ps=3.58  $ half-size dummy for MNS1's channel charge

* ---- buffer input
* vctl while running, vpark while parked. The switches' nfets are lvt: at 1.71 V and -40 C a
* standard nfet and pfet both barely conduct at mid-rail.
XMIN1 inp parkb vctl  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate for 0.5-1.3 V
XMIP1 inp park  vctl  vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN2 inp park  vpark vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vpark ~0.9 V: an lvt NMOS alone passes it
* ---- buffer: NMOS-pair OTA, inputs above ~0.7 V
XMNP1 an1  inp  tn  vss sky130_fd_pr__nfet_01v8 w=16 l=0.5  nf=1 m=4  mult=4  ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide pair: gm ~0.7 mS at 65 uA a side (park); 32 um2 for offset
XMNP2 vbuf vbuf tn  vss sky130_fd_pr__nfet_01v8 w=16 l=0.5  nf=1 m=4  mult=4  ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unity-gain feedback side
XMPL1 an1  an1  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 m=4  mult=4  ad=2.9  as=2.9  pd=20.58 ps=20.58 $ L=0.18 (|Vth| ~0.7 V): an1 ~0.9 V in park (no systematic offset); 4x area for mismatch
XMPL2 vbuf an1  vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 m=4  mult=4  ad=2.9  as=2.9  pd=20.58 ps=20.58 $ mirror load
XMNTA tn   ib   vss vss sky130_fd_pr__nfet_01v8 w=2  l=1    nf=1 m=2  mult=2  ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 5 uA tail
XMNTB tnb  ib   vss vss sky130_fd_pr__nfet_01v8 w=2  l=1    nf=1 m=50 mult=50 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ +125 uA tail in park: slews C1 (35 pF) by 0.4 V in ~110 ns
XMNTS tn   park tnb vss sky130_fd_pr__nfet_01v8 w=8  l=0.15 nf=1 m=1          ad=2.32 as=2.32 pd=16.58 ps=16.58 $ park switch
* ---- buffer: PMOS-pair OTA, inputs below ~0.85 V
XMPP1 bn1  inp   tp  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=1 m=2  mult=2  ad=2.32 as=2.32 pd=16.58 ps=16.58 $ L=0.25 for |Vth| ~0.85 V
XMPP2 vbuf vbuf  tp  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=1 m=2  mult=2  ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unity-gain feedback side
XMNL1 bn1  bn1   vss vss sky130_fd_pr__nfet_01v8 w=2 l=1    nf=1 m=1          ad=0.58 as=0.58 pd=4.58  ps=4.58  $ mirror load
XMNL2 vbuf bn1   vss vss sky130_fd_pr__nfet_01v8 w=2 l=1    nf=1 m=1          ad=0.58 as=0.58 pd=4.58  ps=4.58  $ mirror load
XMPTA tp   pd    vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1    nf=1 m=2  mult=2  ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 5 uA tail at itrim = 8
XMPTB tpb  pd    vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1    nf=1 m=18 mult=18 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ +45 uA tail in park
XMPTS tp   parkb tpb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 m=1          ad=1.16 as=1.16 pd=8.58  ps=8.58  $ park switch
* ---- park outputs
* park = 1 opens the pump's vctl switches and drives vctl and vc1 from the buffer.
* The nfets are lvt for the same mid-rail reason: with standard ones the vc1 gate measured about
* 6 kohm at ss, 1.71 V and -40 C, and vc1 was still 80 mV off vpark after 0.3 us.
XMON1 vctl park  vbuf vss sky130_fd_pr__nfet_01v8_lvt w=4  l=0.15 nf=1 m=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ transmission gate to vctl
XMOP1 vctl parkb vbuf vdd sky130_fd_pr__pfet_01v8     w=4  l=0.15 nf=1 m=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
XMON2 vc1  park  vbuf vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=1 m=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ to vc1 (35 pF): ~300 ohm, 11 ns
XMOP2 vc1  parkb vbuf vdd sky130_fd_pr__pfet_01v8     w=24 l=0.15 nf=1 m=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XCBUF vbuf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1 $ 0.2 pF holds vbuf through switching

* ---- wire estimates
Cwvctl vctl vss 10f $ wire estimate
Cwvbuf vbuf vss 10f $ wire estimate
Cwpd   pd   vss 20f $ wire estimate
.ends lq_cp
