* ----------------------------------------------------------------------
* lq_ring.spice  current-starved ring with pseudo-exponential bank
* ----------------------------------------------------------------------
.subckt lq_ring vdd vss en vctl ib b0 b1 b2 b3 b4 b5 osc

* ---- ib input: degenerated diode, gate filter, mirror
XMNIB    ib    ib    sib   vss  sky130_fd_pr__nfet_01v8_lvt w=40   l=2    nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ lvt keeps the ib pin near 1.0 V
XRIB     sib   vss   vss   sky130_fd_pr__res_high_po_0p69 l=19.8 $ 10 kohm: 0.47 V of degeneration
XRF      ib    gf    vss   sky130_fd_pr__res_xhigh_po_0p35 l=80 $ about 590 kohm
XCF      gf    vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=2 mult=2 $ 1.7 pF: with the mirror gates, pole about 100 kHz
* While en = 0 the gate follows the ib pin through the bypass, so the ring starts at its
* settled current instead of charging six large gates through RF.
XBFN     ib    enb   gf    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ RF bypass while en = 0
XBFP     ib    en    gf    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIEP     enb   en    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ en complement
XIEN     enb   en    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNM0    sx    gf    sm0   vss  sky130_fd_pr__nfet_01v8_lvt w=40   l=2    nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 5 copies of ib into the sum
XRM0     sm0   vss   vss   sky130_fd_pr__res_high_po_0p69 l=19.8
XMNM1    sx    gf    sm1   vss  sky130_fd_pr__nfet_01v8_lvt w=40   l=2    nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRM1     sm1   vss   vss   sky130_fd_pr__res_high_po_0p69 l=19.8
XMNM2    sx    gf    sm2   vss  sky130_fd_pr__nfet_01v8_lvt w=40   l=2    nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRM2     sm2   vss   vss   sky130_fd_pr__res_high_po_0p69 l=19.8
XMNM3    sx    gf    sm3   vss  sky130_fd_pr__nfet_01v8_lvt w=40   l=2    nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRM3     sm3   vss   vss   sky130_fd_pr__res_high_po_0p69 l=19.8
XMNM4    sx    gf    sm4   vss  sky130_fd_pr__nfet_01v8_lvt w=40   l=2    nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRM4     sm4   vss   vss   sky130_fd_pr__res_high_po_0p69 l=19.8

* ---- control leg, one resistor a segment
* The leg's resistor lengthens by segment towards the slow codes, where the ring follows its
* current more, so kappa stays near 20 %/V on every code. The pieces switch at the bank's
* boundaries, whose steps they lift slightly.
XMNV     sx    vctl  rn1   vss  sky130_fd_pr__nfet_01v8_lvt w=20   l=1    nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt: conducts from below 0.5 V
XRN1     rn1   rn2   vss   sky130_fd_pr__res_high_po_0p35 l=14.55 $ codes 40-63
XRN2     rn2   rn3   vss   sky130_fd_pr__res_high_po_0p35 l=0.25 $ added below code 40
XRN3     rn3   rn4   vss   sky130_fd_pr__res_high_po_0p35 l=0.85 $ added below code 22
XRN4     rn4   vss   vss   sky130_fd_pr__res_high_po_0p35 l=1 $ added below code 9
XSN2     rn2   h24   vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass switches, about 150 ohm
XSN3     rn3   h42   vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN4     rn4   h55   vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- supply leg
* vgy sits a fixed drop (ib x RY) below vdd; the follower puts vgy - Vgs across RB and the
* mirror takes that current out of the sum. At a fixed current the ring runs about +0.9 %/%
* of vdd; the leg takes most of it back. The drop is ib x R, so it holds over process.
XMNY     vgy   gf    sy    vss  sky130_fd_pr__nfet_01v8_lvt w=40   l=2    nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ one more copy of ib
XRSY     sy    vss   vss   sky130_fd_pr__res_high_po_0p69 l=19.8
XRY      vdd   vgy   vss   sky130_fd_pr__res_high_po_0p69 l=31 $ about 15.7 kohm: vgy about 1.05 V
XCY      vgy   vdd   sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.85 pF: filters RY and MNY
XMNF     fd    vgy   rb1   vss  sky130_fd_pr__nfet_01v8_lvt w=20   l=1    nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4 mult=4 $ wide: Vgs changes little with its current
XRB      rb1   vss   vss   sky130_fd_pr__res_high_po_0p35 l=1.2 $ about 1.3 kohm
XMPB     fd    fd    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1    nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror out of the sum
XMPB2    sx    fd    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=10   l=1    nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- summing diode and starver references
XMPS     sx    sx    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2 $ 2 starver units: stages run at 27x the sum
XMPM     vn    sx    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=2 mult=2 $ copy to the NMOS side
XMNS     vn    vn    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.3  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2

* ---- stages
* All three stages have the NAND's series pull-down, so each node weighs the same per fF.
* Starvers and switches have two fingers: the shared drain halves the charge each
* internal node dumps when its switch turns on.
XPA0     pA    sx    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 m=54 mult=54 $ PMOS starver
XPA1     n1    n3    pA    vdd  sky130_fd_pr__pfet_01v8     w=5    l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=6 mult=6 $ switch
XNA1     n1    n3    qA    vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 m=6 mult=6 $ series pair
XNA2     qA    vdd   nA    vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 m=6 mult=6 $ tied on: the NAND's pull-down
XNA0     nA    vn    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.3  nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16 m=54 mult=54 $ NMOS starver
XPB0     pB    sx    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 m=54 mult=54
XPB1     n2    n1    pB    vdd  sky130_fd_pr__pfet_01v8     w=5    l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=6 mult=6
XPB2     n2    en    pB    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = 0 holds n2 high
XNB1     n2    n1    qB    vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 m=6 mult=6
XNB2     qB    en    nB    vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 m=6 mult=6 $ en
XNB0     nB    vn    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.3  nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16 m=54 mult=54
XPC0     pC    sx    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 m=54 mult=54
XPC1     n3    n2    pC    vdd  sky130_fd_pr__pfet_01v8     w=5    l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 m=6 mult=6
XNC1     n3    n2    qC    vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 m=6 mult=6
XNC2     qC    vdd   nC    vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 m=6 mult=6 $ tied on: the NAND's pull-down
XNC0     nC    vn    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.3  nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16 m=54 mult=54
Cw1      n1    vss   40f $ wire estimate
Cw2      n2    vss   40f $ wire estimate
Cw3      n3    vss   40f $ wire estimate

* ---- output buffer, osc low while en = 0
XPO1     o1    n3    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.2  l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ small load on n3; P/N sets the trip for 50 % duty
XNO1     o1    n3    vss   vss  sky130_fd_pr__nfet_01v8     w=0.55 l=0.15 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XPO2     osc   o1    vdd   vdd  sky130_fd_pr__pfet_01v8     w=4.5  l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ drives lq_duty and lq_pre16, about 15 fF
XNO2     osc   o1    vss   vss  sky130_fd_pr__nfet_01v8     w=1.8  l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18

* ---- decoder
* m = 63 - code counts capacitance. Level lines: g24 = m >= 24, m5 = m >= 32, g42, g44, g48,
* g55 and g56 alike; h<L> is the complement. Minimum devices: they only drive switch gates.
XPIm0    m0    b0    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ m = not b
XNIm0    m0    b0    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPIm1    m1    b1    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNIm1    m1    b1    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPIm2    m2    b2    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNIm2    m2    b2    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPIm3    m3    b3    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNIm3    m3    b3    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPIm4    m4    b4    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNIm4    m4    b4    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPIm5    m5    b5    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNIm5    m5    b5    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* g24 = not(b5 and (b4 or b3))
XPG24a   g24   b5    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPG24b   x24   b3    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPG24c   g24   b4    x24   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNG24a   g24   b5    y24   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG24b   y24   b4    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG24c   y24   b3    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPIh24   h24   g24   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNIh24   h24   g24   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* g42 = not(b5 or (b4 and (b3 or (b2 and b1))))
XNG42a   g42   b5    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG42b   g42   b4    y42   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG42c   y42   b3    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG42d   y42   b2    z42   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG42e   z42   b1    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPG42a   x42   b5    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPG42b   g42   b4    x42   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPG42c   w42   b3    x42   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPG42d   g42   b2    w42   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPG42e   g42   b1    w42   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPIh42   h42   g42   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNIh42   h42   g42   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* g55 = not(b5 or b4 or (b3 and (b2 or b1 or b0))), for the control leg only
XNG55a   g55   b5    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG55b   g55   b4    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG55c   g55   b3    y55   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG55d   y55   b2    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG55e   y55   b1    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG55f   y55   b0    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPG55a   x55   b5    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPG55b   w55   b4    x55   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPG55c   g55   b3    w55   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPG55d   v55   b2    w55   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPG55e   u55   b1    v55   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPG55f   g55   b0    u55   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPIh55   h55   g55   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNIh55   h55   g55   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* g44 = not(b5 or (b4 and (b3 or b2)))
XNG44a   g44   b5    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG44b   g44   b4    y44   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG44c   y44   b3    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG44d   y44   b2    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPG44a   x44   b5    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPG44b   g44   b4    x44   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPG44c   w44   b3    x44   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPG44d   g44   b2    w44   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPIh44   h44   g44   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNIh44   h44   g44   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* g48 = not(b5 or b4)
XPG48a   x48   b5    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPG48b   g48   b4    x48   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNG48a   g48   b5    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG48b   g48   b4    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPIh48   h48   g48   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNIh48   h48   g48   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* g56 = not(b5 or b4 or b3)
XPG56a   x56   b5    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPG56b   w56   b4    x56   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPG56c   g56   b3    w56   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNG56a   g56   b5    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG56b   g56   b4    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNG56c   g56   b3    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPIh56   h56   g56   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNIh56   h56   g56   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* level bits a<L>_i = g<L> and m_i: an inverter of b_i fed from the level line, and an NMOS
* that holds it low while the level is off, so every capacitor has one switch to vss
XPD24_0  a24_0 b0    g24   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND24_0  a24_0 b0    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNE24_0  a24_0 h24   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD24_1  a24_1 b1    g24   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND24_1  a24_1 b1    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNE24_1  a24_1 h24   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD24_2  a24_2 b2    g24   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND24_2  a24_2 b2    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNE24_2  a24_2 h24   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD32_3  a32_3 b3    m5    vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND32_3  a32_3 b3    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNE32_3  a32_3 b5    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD42_0  a42_0 b0    g42   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND42_0  a42_0 b0    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNE42_0  a42_0 h42   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD44_1  a44_1 b1    g44   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND44_1  a44_1 b1    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNE44_1  a44_1 h44   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD48_2  a48_2 b2    g48   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND48_2  a48_2 b2    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNE48_2  a48_2 h48   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD48_3  a48_3 b3    g48   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND48_3  a48_3 b3    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNE48_3  a48_3 h48   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD56_0  a56_0 b0    g56   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND56_0  a56_0 b0    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNE56_0  a56_0 h56   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD56_1  a56_1 b1    g56   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND56_1  a56_1 b1    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNE56_1  a56_1 h56   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD56_2  a56_2 b2    g56   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XND56_2  a56_2 b2    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNE56_2  a56_2 h56   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- bank
* Unit: one MIM of 2 x 2 um (9.25 fF at tt, the generator's smallest) with its own switch;
* m = mult = units. In units, with m = 63 - code, the bank is
*   C(m) = m + relu(m - 24) + 2 relu(m - 42) + 4 relu(m - 55)
* so the units a code step are 1, 2, 4 and 8 in the segments of codes 40-63, 22-39, 9-21
* and 0-8 (24, 18, 13 and 9 codes), each binary on its own unit and re-based at the
* boundaries, which holds the step per code within 2:1 (pseudo-exponential bank, after
* 'A Delta-Sigma Fractional-N Frequency Synthesizer for Quad-Band Multi-Standard Mobile
* Broadcasting Tuners', section 3.1). The relu terms are aligned blocks of the bits of m:
*   relu(m - 24) = [m>=24] m[2:0] + [m>=32] (8 m3 + 8) + [m>=48] 16
*   relu(m - 42) = [m>=42] m0 + [m>=44] (2 + 2 m1) + [m>=48] (4 + 4 m2 + 8 m3)
*   relu(m - 55) = [m>=56] (1 + m0 + 2 m1 + 4 m2)
* Elements and their units, 176 in all, besides the fixed gate capacitance of each node:
*   element             units   n1  n2  n3     element             units   n1  n2  n3
*   L0 bit 0                1    1   0   0     L42 bit 0               2    0   0   2
*   L0 bit 1                2    2   0   0     L44 bit 1               4    0   0   4
*   L0 bit 2                4    0   2   2     L44 base                4    2   2   0
*   L0 bit 3                8    3   3   2     L48 bit 2               8    3   3   2
*   L0 bit 4               16    5   6   5     L48 bit 3              16    5   5   6
*   L0 bit 5, L32 base     40   14  14  12     L48 base               24    8   8   8
*   L24 bit 0               1    0   1   0     L56 bit 0               4    2   1   1
*   L24 bit 1               2    0   2   0     L56 bit 1               8    3   2   3
*   L24 bit 2               4    2   0   2     L56 bit 2              16    5   6   5
*   L32 bit 3               8    3   2   3     L56 base                4    1   2   1
* A level's small bits share a node and its larger elements spread over all three, so a
* carry moves little weight between nodes.
XC1      n1    c1   sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XS1      c1    m0    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L0 bit 0
XC2      n1    c2   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
XS2      c2    m1    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ L0 bit 1
XC3      n2    c3   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
XS3      c3    m2    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ L0 bit 2
XC4      n3    c4   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
XS4      c4    m2    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ L0 bit 2
XC5      n1    c5   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=3 mult=3
XS5      c5    m3    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3 $ L0 bit 3
XC6      n2    c6   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=3 mult=3
XS6      c6    m3    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3 $ L0 bit 3
XC7      n3    c7   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
XS7      c7    m3    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ L0 bit 3
XC8      n1    c8   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=5 mult=5
XS8      c8    m4    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 mult=5 $ L0 bit 4
XC9      n2    c9   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=6 mult=6
XS9      c9    m4    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 mult=6 $ L0 bit 4
XC10     n3    c10  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=5 mult=5
XS10     c10   m4    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 mult=5 $ L0 bit 4
XC11     n1    c11  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=14 mult=14
XS11     c11   m5    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14 mult=14 $ L0 bit 5, L32 base
XC12     n2    c12  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=14 mult=14
XS12     c12   m5    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14 mult=14 $ L0 bit 5, L32 base
XC13     n3    c13  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=12 mult=12
XS13     c13   m5    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=12 mult=12 $ L0 bit 5, L32 base
XC14     n2    c14  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XS14     c14   a24_0 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L24 bit 0
XC15     n2    c15  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
XS15     c15   a24_1 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ L24 bit 1
XC16     n1    c16  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
XS16     c16   a24_2 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ L24 bit 2
XC17     n3    c17  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
XS17     c17   a24_2 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ L24 bit 2
XC18     n1    c18  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=3 mult=3
XS18     c18   a32_3 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3 $ L32 bit 3
XC19     n2    c19  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
XS19     c19   a32_3 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ L32 bit 3
XC20     n3    c20  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=3 mult=3
XS20     c20   a32_3 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3 $ L32 bit 3
XC21     n3    c21  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
XS21     c21   a42_0 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ L42 bit 0
XC22     n3    c22  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 mult=4
XS22     c22   a44_1 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4 $ L44 bit 1
XC23     n1    c23  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
XS23     c23   g44   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ L44 base
XC24     n2    c24  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
XS24     c24   g44   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ L44 base
XC25     n1    c25  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=3 mult=3
XS25     c25   a48_2 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3 $ L48 bit 2
XC26     n2    c26  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=3 mult=3
XS26     c26   a48_2 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3 $ L48 bit 2
XC27     n3    c27  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
XS27     c27   a48_2 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ L48 bit 2
XC28     n1    c28  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=5 mult=5
XS28     c28   a48_3 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 mult=5 $ L48 bit 3
XC29     n2    c29  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=5 mult=5
XS29     c29   a48_3 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 mult=5 $ L48 bit 3
XC30     n3    c30  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=6 mult=6
XS30     c30   a48_3 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 mult=6 $ L48 bit 3
XC31     n1    c31  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8
XS31     c31   g48   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ L48 base
XC32     n2    c32  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8
XS32     c32   g48   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ L48 base
XC33     n3    c33  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8
XS33     c33   g48   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8 $ L48 base
XC34     n1    c34  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
XS34     c34   a56_0 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ L56 bit 0
XC35     n2    c35  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XS35     c35   a56_0 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L56 bit 0
XC36     n3    c36  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XS36     c36   a56_0 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L56 bit 0
XC37     n1    c37  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=3 mult=3
XS37     c37   a56_1 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3 $ L56 bit 1
XC38     n2    c38  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
XS38     c38   a56_1 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ L56 bit 1
XC39     n3    c39  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=3 mult=3
XS39     c39   a56_1 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3 $ L56 bit 1
XC40     n1    c40  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=5 mult=5
XS40     c40   a56_2 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 mult=5 $ L56 bit 2
XC41     n2    c41  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=6 mult=6
XS41     c41   a56_2 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 mult=6 $ L56 bit 2
XC42     n3    c42  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=5 mult=5
XS42     c42   a56_2 vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 mult=5 $ L56 bit 2
XC43     n1    c43  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XS43     c43   g56   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L56 base
XC44     n2    c44  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
XS44     c44   g56   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2 $ L56 base
XC45     n3    c45  sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XS45     c45   g56   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L56 base
* The fixed part of each node is gate capacitance, which the MIM corner does not move: it
* holds f(63) up at ss and f(0) down at ff, where the bank's MIM is +22 % and -19 %.
XCN1     vss   n1    vss   vss  sky130_fd_pr__nfet_01v8     w=1.5  l=1    nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fixed: about 18 fF with the PMOS over the swing
XCP1     vdd   n1    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=1    nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCN2     vss   n2    vss   vss  sky130_fd_pr__nfet_01v8     w=1.5  l=1    nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCP2     vdd   n2    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=1    nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCN3     vss   n3    vss   vss  sky130_fd_pr__nfet_01v8     w=1.5  l=1    nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCP3     vdd   n3    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=1    nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends lq_ring
