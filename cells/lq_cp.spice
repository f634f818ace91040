* lq_cp: charge pump of lepus-quad with its unity-gain buffer and park driver.
* Topology: ib (20 uA) -> NMOS low-voltage-cascode input -> binary trim leg (5+itrim units of
*   2.5 uA, switched in the sources under one cascode) -> PMOS low-voltage-cascode reference ->
*   cascoded UP source (x5) and, through a PMOS copy and an NMOS low-voltage-cascode reference,
*   the cascoded DN sink (x5). Current steering: each source switches between vctl and vbuf (the
*   buffer's output), so the off branch sits at vctl; the vctl switches are transmission gates
*   with half-size dummies. Series park switches (static gates) open the vctl paths when park=1.
* Buffer: two 5-transistor OTAs in parallel (NMOS pair for vctl >~0.7 V, PMOS pair for
*   <~0.85 V), unity gain, input vctl (park=0) or vpark (park=1); park=1 adds 125 uA to the
*   NMOS OTA's tail and connects the output to vctl and vc1 (R6).
* Budget: Icp = 100 uA x (5+itrim)/8; up/dn mismatch <= 2 % tt, <= 5 % corners, vctl 0.5-1.3 V;
*   park: vctl and vc1 to vpark within 0.2 us. Supply current at tt, itrim=3, park=0: 162 uA
*   (100 steered source/sink, 20+20+20 references, 5+5 cascode biases, 10 buffer); +125 uA in park.
* Cascode biases use the sources' Vds = 5 uA x 30 kohm (xhigh_po) on matched diodes.
* m=N devices also carry mult=N: the kit scales its mismatch draw by mult only.
* 61 devices, most of them static.
.subckt lq_cp vdd vss up upb dn dnb ib itrim0 itrim1 itrim2 park vpark vctl vc1

* ---- park inverter
XIPP parkb park vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 $ minimum logic inverter
XIPN parkb park vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 $ minimum logic inverter

* ---- input: ib into an NMOS low-voltage-cascode diode (unit w=2 l=1 = 2.5 uA at 1.25 uA/sq, Vdsat ~0.1 V)
XMNI nis ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=8 mult=8 $ 8 units = 20 uA; pin ~0.67 V (its Vgs)
XMNIC ib bnc nis vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=8 mult=8 $ LV cascode: Vds 0.17 V as in the trim leg (L=1 alone gave -9 %)
* ---- cascode biases (from ib only, so they cannot latch off)
XMNB2 bpc ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2 $ 5 uA into the PMOS bias diode
XRBP vdd bpr vss sky130_fd_pr__res_xhigh_po_0p35 l=4.6 mult=1 $ ~30 kohm: 0.15 V = the sources' Vds
XMPB bpc bpc bpr vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=2 mult=2 $ cascode's density (2.5 uA/unit): vbpc = vdd-0.15-Vsg
XRBP2 vdd bpr2 vss sky130_fd_pr__res_xhigh_po_0p35 l=4.6 mult=1 $ copy of the PMOS bias stack
XMPB2 bnc bpc bpr2 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=2 mult=2 $ 5 uA into the NMOS bias diode
XMNB bnc bnc bnr vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2 mult=2 $ cascode's density: vbnc = Vgs + 0.15
XRBN bnr vss vss sky130_fd_pr__res_xhigh_po_0p35 l=4.6 mult=1 $ ~30 kohm: 0.15 V = the sinks' Vds

* ---- trim leg: 5 fixed units + 1/2/4 switched units of 2.5 uA (20 uA at itrim=3)
XMNT0 tcs ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=5 mult=5 $ 5 fixed units
XMNT1 t1 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=1 $ itrim0: 1 unit
XMNT2 t2 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2 $ itrim1: 2 units
XMNT3 t3 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4 $ itrim2: 4 units
XMST1 tcs itrim0 t1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 $ source-side switch, ~5 mV drop
XMST2 tcs itrim1 t2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 $ source-side switch
XMST3 tcs itrim2 t3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 mult=4 $ source-side switch
XMNTC pd bnc tcs vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=12 mult=12 $ shared cascode
* ---- PMOS reference (low-voltage cascode input; PMOS unit w=5 l=1 = 2.5 uA)
XMPRS prs pd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=8 mult=8 $ 8 units = 20 uA at itrim=3
XMPRC pd bpc prs vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=8 mult=8 $ cascode holds the source's Vds at ~0.15 V
* ---- UP source: 40 units = 100 uA, cascoded
XMPUS pus pd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=40 mult=40 $ 5x the reference
XMPUC pud bpc pus vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=40 mult=40 $ cascode
XMPPK pum park pud vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 m=1 $ park=1 opens the vctl path; static gate, so wide (~30 mV)
XMPS1 vctl upb pum vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=1 $ up=1: into vctl; L=0.15 (|Vth| ~0.6 V); ~0.1 V at 100 uA
XMPS1N vctl up pum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 $ NMOS half of a transmission gate: evens the on-window vs DN's
XMPS2 vbuf up pud vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 m=1 $ up=0: into the buffer
XMPD vctl up vctl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1 $ half-size dummy on complementary gate: takes back the channel charge MPS1 leaves in vctl
* ---- DN reference: PMOS copy (8 units, cascoded) into an NMOS low-voltage-cascode input
XMPDS pds pd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=8 mult=8 $ copy of the reference: 20 uA
XMPDC ndi bpc pds vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=8 mult=8 $ cascode
XMNDC ndi bnc nds vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=8 mult=8 $ LV cascode input
XMNDS nds ndi vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=8 mult=8 $ 8 units
* ---- DN sink: 40 units = 100 uA, cascoded
XMNUS nus ndi vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=40 mult=40 $ 5x
XMNUC nud bnc nus vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=40 mult=40 $ cascode
XMNPK num parkb nud vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=1 $ park=1 opens the vctl path; static gate, so wide
XMNS1 vctl dn num vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=1 $ dn=1: out of vctl
XMNS1P vctl dnb num vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1 $ PMOS half of a transmission gate: evens the on-window vs UP's
XMNS2 vbuf dnb nud vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=1 $ dn=0: from the buffer
XMND vctl dnb vctl vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 m=1 $ half-size dummy for MNS1's channel charge

* ---- buffer input: vctl (park=0) or vpark (park=1)
XMIN1 inp parkb vctl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 $ transmission gate for 0.5-1.3 V
XMIP1 inp park vctl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XMIN2 inp park vpark vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 $ vpark ~0.9 V: NMOS alone passes it
* ---- OTA with NMOS pair (works for inputs above ~0.7 V)
XMNP1 an1 inp tn vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 m=4 mult=4 $ wide pair: gm ~0.7 mS at 65 uA a side (park); 32 um2 for offset
XMNP2 vbuf vbuf tn vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 m=4 mult=4 $ unity-gain feedback side
XMPL1 an1 an1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 m=4 mult=4 $ L=0.18 (|Vth| ~0.7 V): an1 ~0.9 V in park (no systematic offset); 4x area for mismatch
XMPL2 vbuf an1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 m=4 mult=4 $ mirror load
XMNTA tn ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2 $ 5 uA tail
XMNTB tnb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=50 mult=50 $ +125 uA tail in park (slews 14.5 pF by 0.4 V in ~50 ns)
XMNTS tn park tnb vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=1 $ park switch
* ---- OTA with PMOS pair (works for inputs below ~0.85 V)
XMPP1 bn1 inp tp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 m=2 mult=2 $ L=0.25 for |Vth| ~0.85 V
XMPP2 vbuf vbuf tp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 m=2 mult=2 $ unity-gain feedback side
XMNL1 bn1 bn1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=1 $ mirror load
XMNL2 vbuf bn1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=1 $ mirror load
XMPTA tp pd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=2 mult=2 $ 5 uA tail (at itrim=3)
XMPTB tpb pd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 m=18 mult=18 $ +45 uA tail in park
XMPTS tp parkb tpb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1 $ park switch
* ---- park outputs: buffer to vctl and vc1
XMON1 vctl park vbuf vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1 $ transmission gate to vctl
XMOP1 vctl parkb vbuf vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=1
XMON2 vc1 park vbuf vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 m=1 $ to vc1 (14 pF): ~300 ohm, 4 ns
XMOP2 vc1 parkb vbuf vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 m=1
XCBUF vbuf vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1 $ 0.2 pF holds vbuf through switching

* ---- wire estimates
Cwvctl vctl vss 10f $ wire estimate
Cwvbuf vbuf vss 10f $ wire estimate
Cwpd pd vss 20f $ wire estimate
.ends lq_cp
