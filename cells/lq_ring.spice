* lq_ring: three-stage current-starved ring with a 6-bit pseudo-exponential capacitor bank
* (lepus-quad).  Ports: vdd vss en vctl ib b0 b1 b2 b3 b4 b5 osc
*
* Topology
*  - ib (40 uA from lq_bias) ends in diode MNIB; MNM mirrors it 1:1 into the summing diode MPS,
*    which also takes the control legs (MNV sinks more as vctl rises, MPV sources less), so
*    I(MPS) = ib + In(vctl) - Ip(vctl).  MPS feeds the PMOS starvers (15x) and, through MPM/MNS,
*    the NMOS starvers (15x): about 600 uA a stage, > 90 % of it from ib.
*  - stages: n3 -> n1 inverter, NAND(en, n1) -> n2, n2 -> n3 inverter; en=0 holds n2=1, n3=0, n1=1
*    and osc = buffer(n3) = 0.  Both polarities starved alike, so rise = fall and duty ~ 50 %.
*  - bank on the stage nodes, bottom-plate NMOS switches to vss on MIM capacitors.  With m = 63 - code
*    (m_i = not b_i) the node capacitance is the convex piecewise-linear
*      C(m) = Cu*m + D3*relu(m-24) + D2*relu(m-44) + D1*relu(m-56)
*    i.e. four segments of 24, 20, 12 and 8 codes from code 63 down (codes 40-63, 20-39, 8-19, 0-7),
*    each binary on its own unit (Cu, Cu+D3, Cu+D3+D2, Cu+D3+D2+D1) and re-based at the boundaries,
*    so the step per code stays even (pseudo-exponential bank after Shin et al., sec. 3.1).
*    relu() terms are built from aligned blocks so every re-basing capacitor is positive:
*      relu(m-24) = [m>=24]*m[2:0] + [m>=32]*(8 m3 + 8) + [m>=48]*16
*      relu(m-44) = [m>=44]*m[1:0] + [m>=48]*(4 m2 + 4) + [m>=56]*8
*      relu(m-56) = [m>=56]*m[2:0]
*    so the levels are L24 (g24: bits 0-2), L32 (g32 = m5: bit 3 and a base), L44 (g44: bits 0-1),
*    L48 (g48: bit 2 and a base), L56 (g56: bits 0-2 and a base), besides level 0 (all six bits).
*    Element values were set by simulation (per-segment fits of the period at vctl 0.9 V, ideal 40 uA).
*  - MIM caps (cap_mim_m3_1): linear and symmetric in voltage (a MOS cap would load rise and fall
*    differently and move the duty), well matched, and drawn over the switches.
*  - Wire estimates Cw* (21 fF a node): the schematic runs at 0.63 of its bare speed at code 63, 0.75 at
*    code 32, 0.88 at code 0 (tt, vctl 0.9 V).
* Switches: NMOS, L=0.15, W ~ C/10 fF (one) or C/7 fF (two in series): R_on*C ~ 9 ps; min 0.42.
* Budget: f(code 0, 0.9 V) <= 470 MHz, f(code 63, 0.9 V) >= 1570 MHz at tt, kappa ~ +8 %/V,
* step ratio <= 2.0, ~1.5 mW at 1.2 GHz.  vctl sees two gates only (~15 fF).
* Bench: benches/ring.py (all 64 codes at vctl 0.5/0.9/1.3 V with lq_bias).
* Open: the bank is calibrated at tt; its bit-3 steps move at ss/ff (docs/failures/ring-corner-bit-weights.md),
* and kappa spreads with R and ib_ring over corners (docs/failures/ring-kappa-over-corners.md).
.subckt lq_ring vdd vss en vctl ib b0 b1 b2 b3 b4 b5 osc
* ---- bias: ib diode, summing diode, control legs
XMNIB ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 $ 40 uA at Vov ~0.15 V; L=0.3 for flicker
XMNM vs ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 $ 1:1 copy of ib into the summing diode
XMPS vs vs vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 $ summing diode, PMOS starver reference (unit)
XMPM vn vs vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 $ copies the sum to the NMOS side
XMNS vn vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 $ NMOS starver reference (unit)
* control legs, per-segment gain: the leg resistor is four pieces; the upper segments (faster, where
* the ring's frequency follows its current less closely) short the lower pieces, so their legs are
* stronger and kappa stays near 8 %/V on every code.  seg1 (codes 0-7): R1+R2+R3+R4; seg2 (8-19):
* R1+R2+R3; seg3 (20-39): R1+R2; seg4 (40-63): R1.
XMNV vs vctl rn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 $ NMOS leg: conducts above ~0.65 V; weak inversion, so I ~ (vctl-Vgs)/R
XRN1 rn1 rn2 vss sky130_fd_pr__res_high_po_0p35 l=127.25 $ R1: leg slope in seg4
XRN2 rn2 rn3 vss sky130_fd_pr__res_high_po_0p35 l=23.84 $ R2: added below seg4
XRN3 rn3 rn4 vss sky130_fd_pr__res_high_po_0p35 l=18.0 $ R3: added below seg3
XRN4 rn4 vss vss sky130_fd_pr__res_high_po_0p35 l=14.33 $ R4: seg1 only
XSN2 rn2 h24 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ seg4: bypass R2-R4
XSN3 rn3 h44 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ seg3-4: bypass R3-R4
XSN4 rn4 h56 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ seg2-4: bypass R4
XMPV vs vctl rp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 $ PMOS leg: conducts below ~0.85 V, subtracts from the sum
XRP1 rp1 rp2 vss sky130_fd_pr__res_high_po_0p35 l=127.25 $ mirror image of the NMOS leg
XRP2 rp2 rp3 vss sky130_fd_pr__res_high_po_0p35 l=23.84
XRP3 rp3 rp4 vss sky130_fd_pr__res_high_po_0p35 l=18.0
XRP4 rp4 vdd vss sky130_fd_pr__res_high_po_0p35 l=14.33
XSP2 rp2 g24 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ seg4: bypass (g24 low)
XSP3 rp3 g44 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ seg3-4
XSP4 rp4 g56 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 $ seg2-4
* ---- ring
XPA0 pA vs vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 m=15 $ PMOS starver, 15x ref, ~600 uA
XPA1 n1 n3 pA vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 $ switch, triode, drop << starver
XNA1 n1 n3 nA vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 $ switch
XNA0 nA vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=15 $ NMOS starver, 15x ref
XPB0 pB vs vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 m=15 $ PMOS starver, 15x ref, ~600 uA
XPB1 n2 n1 pB vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 $ switch, triode, drop << starver
XPB2 n2 en pB vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 $ en=0 pulls n2 high
XNB1 n2 n1 qB vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 $ series pair at 2x
XNB2 qB en nB vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 $ en gate of the NAND
XNB0 nB vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=15 $ NMOS starver, 15x ref
XPC0 pC vs vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 m=15 $ PMOS starver, 15x ref, ~600 uA
XPC1 n3 n2 pC vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 $ switch, triode, drop << starver
XNC1 n3 n2 nC vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 $ switch
XNC0 nC vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 m=15 $ NMOS starver, 15x ref
Cw1 n1 vss 21.0f $ wire estimate
Cw2 n2 vss 21.0f $ wire estimate
Cw3 n3 vss 21.0f $ wire estimate
* ---- output buffer (osc low when en=0); drives lq_duty and lq_pre16, ~15 fF
XPO1 o1 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 $ small (light load on n3); P/N 3.6 sets the trip high, centring osc duty
XNO1 o1 n3 vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XPO2 osc o1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 $ x3 taper, 15 fF in ~40 ps
XNO2 osc o1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15
* ---- decoder (static CMOS): m_i = not b_i ; level enables
XPI0 m0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ m0 = not b0
XNI0 m0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI1 m1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ m1 = not b1
XNI1 m1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI2 m2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ m2 = not b2
XNI2 m2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI3 m3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ m3 = not b3
XNI3 m3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI4 m4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ m4 = not b4
XNI4 m4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI5 m5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ m5 = not b5
XNI5 m5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* g24 = m>=24 = not(b5 and (b4 or b3))  (OAI21)
XPG1 g24 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPG2 g24 b4 x24 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPG3 x24 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNG1 g24 b5 y24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNG2 y24 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNG3 y24 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPG4 h24 g24 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ h24 = not g24
XNG4 h24 g24 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* g32 = m>=32 = m5 (the inverter above)
* g44 = m>=44 = not(b5 or (b4 and (b3 or b2)))
XPH1 x44 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPH2 g44 b4 x44 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPH3 z44 b3 x44 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPH4 g44 b2 z44 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNH1 g44 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNH2 g44 b4 y44 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNH3 y44 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNH4 y44 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPH5 h44 g44 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 $ h44 = not g44
XNH5 h44 g44 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* g48 = m>=48 = nor(b5, b4)
XPJ1 x48 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPJ2 g48 b4 x48 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNJ1 g48 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNJ2 g48 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* g56 = m>=56 = nor(b5, b4, b3); h56 = not g56
XPK4 h56 g56 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNK4 h56 g56 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPK1 x56 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPK2 w56 b4 x56 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPK3 g56 b3 w56 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNK1 g56 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNK2 g56 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNK3 g56 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* ---- bank.  Values in fF per node (node-equivalent); caps below SINGLE sit on one node at 3x.
* Each capacitor has its own switch chain to vss: level-0 caps one bit switch (gate m_i), re-basing
* caps one level switch (gate g), level caps a level switch (g, at the cap, so an idle level is cut
* off right at its caps) in series with a bit switch (m_i).  A level that turns on with its bits at 0
* adds the channel of its level switches; h24/h44 caps (on below the boundary) cancel that step.
* No switch node is shared, so each capacitor's on/off step stays proportional to itself.
XC1 n1 x0n1 sky130_fd_pr__cap_mim_m3_1 w=1.099 l=1.099 $ 3.12 fF L0 bit 0 on n1 only (3x)
XS1 x0n1 m0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ bit 0
XC2 n2 x1n2 sky130_fd_pr__cap_mim_m3_1 w=1.543 l=1.543 $ 5.73 fF L0 bit 1 on n2 only (3x)
XS2 x1n2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.57 l=0.15 $ bit 1
XC3 n1 x2n1 sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235 $ 3.84 fF L0 bit 2
XS3 x2n1 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ bit 2
XC4 n2 x2n2 sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235 $ 3.84 fF L0 bit 2
XS4 x2n2 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ bit 2
XC5 n3 x2n3 sky130_fd_pr__cap_mim_m3_1 w=1.235 l=1.235 $ 3.84 fF L0 bit 2
XS5 x2n3 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ bit 2
XC6 n1 x3n1 sky130_fd_pr__cap_mim_m3_1 w=1.814 l=1.814 $ 7.72 fF L0 bit 3
XS6 x3n1 m3 vss vss sky130_fd_pr__nfet_01v8 w=0.77 l=0.15 $ bit 3
XC7 n2 x3n2 sky130_fd_pr__cap_mim_m3_1 w=1.814 l=1.814 $ 7.72 fF L0 bit 3
XS7 x3n2 m3 vss vss sky130_fd_pr__nfet_01v8 w=0.77 l=0.15 $ bit 3
XC8 n3 x3n3 sky130_fd_pr__cap_mim_m3_1 w=1.814 l=1.814 $ 7.72 fF L0 bit 3
XS8 x3n3 m3 vss vss sky130_fd_pr__nfet_01v8 w=0.77 l=0.15 $ bit 3
XC9 n1 x4n1 sky130_fd_pr__cap_mim_m3_1 w=2.605 l=2.605 $ 15.18 fF L0 bit 4
XS9 x4n1 m4 vss vss sky130_fd_pr__nfet_01v8 w=1.52 l=0.15 $ bit 4
XC10 n2 x4n2 sky130_fd_pr__cap_mim_m3_1 w=2.605 l=2.605 $ 15.18 fF L0 bit 4
XS10 x4n2 m4 vss vss sky130_fd_pr__nfet_01v8 w=1.52 l=0.15 $ bit 4
XC11 n3 x4n3 sky130_fd_pr__cap_mim_m3_1 w=2.605 l=2.605 $ 15.18 fF L0 bit 4
XS11 x4n3 m4 vss vss sky130_fd_pr__nfet_01v8 w=1.52 l=0.15 $ bit 4
XC12 n1 x5n1 sky130_fd_pr__cap_mim_m3_1 w=3.624 l=3.624 $ 28.48 fF L0 bit 5
XS12 x5n1 m5 vss vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 $ bit 5
XC13 n2 x5n2 sky130_fd_pr__cap_mim_m3_1 w=3.624 l=3.624 $ 28.48 fF L0 bit 5
XS13 x5n2 m5 vss vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 $ bit 5
XC14 n3 x5n3 sky130_fd_pr__cap_mim_m3_1 w=3.624 l=3.624 $ 28.48 fF L0 bit 5
XS14 x5n3 m5 vss vss sky130_fd_pr__nfet_01v8 w=2.85 l=0.15 $ bit 5
XC15 n3 t240n3 sky130_fd_pr__cap_mim_m3_1 w=1.091 l=1.091 $ 3.08 fF L24 bit 0 on n3 only (3x)
XS15 t240n3 g24 u240n3 vss sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 $ L24 level switch (g24, at the cap)
XS16 u240n3 m0 vss vss sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 $ L24 bit 0 switch
XC16 n1 t241n1 sky130_fd_pr__cap_mim_m3_1 w=1.686 l=1.686 $ 6.74 fF L24 bit 1 on n1 only (3x)
XS17 t241n1 g24 u241n1 vss sky130_fd_pr__nfet_01v8 w=0.96 l=0.15 $ L24 level switch (g24, at the cap)
XS18 u241n1 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.96 l=0.15 $ L24 bit 1 switch
XC17 n1 t242n1 sky130_fd_pr__cap_mim_m3_1 w=1.333 l=1.333 $ 4.40 fF L24 bit 2
XS19 t242n1 g24 u242n1 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 $ L24 level switch (g24, at the cap)
XS20 u242n1 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 $ L24 bit 2 switch
XC18 n2 t242n2 sky130_fd_pr__cap_mim_m3_1 w=1.333 l=1.333 $ 4.40 fF L24 bit 2
XS21 t242n2 g24 u242n2 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 $ L24 level switch (g24, at the cap)
XS22 u242n2 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 $ L24 bit 2 switch
XC19 n3 t242n3 sky130_fd_pr__cap_mim_m3_1 w=1.333 l=1.333 $ 4.40 fF L24 bit 2
XS23 t242n3 g24 u242n3 vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 $ L24 level switch (g24, at the cap)
XS24 u242n3 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 $ L24 bit 2 switch
XC20 n1 t323n1 sky130_fd_pr__cap_mim_m3_1 w=1.905 l=1.905 $ 8.44 fF L32 bit 3
XS25 t323n1 m5 u323n1 vss sky130_fd_pr__nfet_01v8 w=1.21 l=0.15 $ L32 level switch (m5, at the cap)
XS26 u323n1 m3 vss vss sky130_fd_pr__nfet_01v8 w=1.21 l=0.15 $ L32 bit 3 switch
XC21 n2 t323n2 sky130_fd_pr__cap_mim_m3_1 w=1.905 l=1.905 $ 8.44 fF L32 bit 3
XS27 t323n2 m5 u323n2 vss sky130_fd_pr__nfet_01v8 w=1.21 l=0.15 $ L32 level switch (m5, at the cap)
XS28 u323n2 m3 vss vss sky130_fd_pr__nfet_01v8 w=1.21 l=0.15 $ L32 bit 3 switch
XC22 n3 t323n3 sky130_fd_pr__cap_mim_m3_1 w=1.905 l=1.905 $ 8.44 fF L32 bit 3
XS29 t323n3 m5 u323n3 vss sky130_fd_pr__nfet_01v8 w=1.21 l=0.15 $ L32 level switch (m5, at the cap)
XS30 u323n3 m3 vss vss sky130_fd_pr__nfet_01v8 w=1.21 l=0.15 $ L32 bit 3 switch
XC23 n1 t32bn1 sky130_fd_pr__cap_mim_m3_1 w=1.672 l=1.672 $ 6.64 fF L32 re-basing
XS31 t32bn1 m5 vss vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 $ L32 re-basing switch (m5)
XC24 n2 t32bn2 sky130_fd_pr__cap_mim_m3_1 w=1.672 l=1.672 $ 6.64 fF L32 re-basing
XS32 t32bn2 m5 vss vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 $ L32 re-basing switch (m5)
XC25 n3 t32bn3 sky130_fd_pr__cap_mim_m3_1 w=1.672 l=1.672 $ 6.64 fF L32 re-basing
XS33 t32bn3 m5 vss vss sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 $ L32 re-basing switch (m5)
XC26 n2 t440n2 sky130_fd_pr__cap_mim_m3_1 w=1.726 l=1.726 $ 7.04 fF L44 bit 0 on n2 only (3x)
XS34 t440n2 g44 u440n2 vss sky130_fd_pr__nfet_01v8 w=1.01 l=0.15 $ L44 level switch (g44, at the cap)
XS35 u440n2 m0 vss vss sky130_fd_pr__nfet_01v8 w=1.01 l=0.15 $ L44 bit 0 switch
XC27 n1 t441n1 sky130_fd_pr__cap_mim_m3_1 w=1.393 l=1.393 $ 4.76 fF L44 bit 1
XS36 t441n1 g44 u441n1 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 $ L44 level switch (g44, at the cap)
XS37 u441n1 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 $ L44 bit 1 switch
XC28 n2 t441n2 sky130_fd_pr__cap_mim_m3_1 w=1.393 l=1.393 $ 4.76 fF L44 bit 1
XS38 t441n2 g44 u441n2 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 $ L44 level switch (g44, at the cap)
XS39 u441n2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 $ L44 bit 1 switch
XC29 n3 t441n3 sky130_fd_pr__cap_mim_m3_1 w=1.393 l=1.393 $ 4.76 fF L44 bit 1
XS40 t441n3 g44 u441n3 vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 $ L44 level switch (g44, at the cap)
XS41 u441n3 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=0.15 $ L44 bit 1 switch
XC30 n1 t482n1 sky130_fd_pr__cap_mim_m3_1 w=2.023 l=2.023 $ 9.44 fF L48 bit 2
XS42 t482n1 g48 u482n1 vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 $ L48 level switch (g48, at the cap)
XS43 u482n1 m2 vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 $ L48 bit 2 switch
XC31 n2 t482n2 sky130_fd_pr__cap_mim_m3_1 w=2.023 l=2.023 $ 9.44 fF L48 bit 2
XS44 t482n2 g48 u482n2 vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 $ L48 level switch (g48, at the cap)
XS45 u482n2 m2 vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 $ L48 bit 2 switch
XC32 n3 t482n3 sky130_fd_pr__cap_mim_m3_1 w=2.023 l=2.023 $ 9.44 fF L48 bit 2
XS46 t482n3 g48 u482n3 vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 $ L48 level switch (g48, at the cap)
XS47 u482n3 m2 vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 $ L48 bit 2 switch
XC33 n1 t48bn1 sky130_fd_pr__cap_mim_m3_1 w=2.881 l=2.881 $ 18.37 fF L48 re-basing
XS48 t48bn1 g48 vss vss sky130_fd_pr__nfet_01v8 w=1.84 l=0.15 $ L48 re-basing switch (g48)
XC34 n2 t48bn2 sky130_fd_pr__cap_mim_m3_1 w=2.881 l=2.881 $ 18.37 fF L48 re-basing
XS49 t48bn2 g48 vss vss sky130_fd_pr__nfet_01v8 w=1.84 l=0.15 $ L48 re-basing switch (g48)
XC35 n3 t48bn3 sky130_fd_pr__cap_mim_m3_1 w=2.881 l=2.881 $ 18.37 fF L48 re-basing
XS50 t48bn3 g48 vss vss sky130_fd_pr__nfet_01v8 w=1.84 l=0.15 $ L48 re-basing switch (g48)
XC36 n3 t560n3 sky130_fd_pr__cap_mim_m3_1 w=1.671 l=1.671 $ 6.64 fF L56 bit 0 on n3 only (3x)
XS51 t560n3 g56 u560n3 vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 $ L56 level switch (g56, at the cap)
XS52 u560n3 m0 vss vss sky130_fd_pr__nfet_01v8 w=0.95 l=0.15 $ L56 bit 0 switch
XC37 n1 t561n1 sky130_fd_pr__cap_mim_m3_1 w=1.347 l=1.347 $ 4.48 fF L56 bit 1
XS53 t561n1 g56 u561n1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 $ L56 level switch (g56, at the cap)
XS54 u561n1 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 $ L56 bit 1 switch
XC38 n2 t561n2 sky130_fd_pr__cap_mim_m3_1 w=1.347 l=1.347 $ 4.48 fF L56 bit 1
XS55 t561n2 g56 u561n2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 $ L56 level switch (g56, at the cap)
XS56 u561n2 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 $ L56 bit 1 switch
XC39 n3 t561n3 sky130_fd_pr__cap_mim_m3_1 w=1.347 l=1.347 $ 4.48 fF L56 bit 1
XS57 t561n3 g56 u561n3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 $ L56 level switch (g56, at the cap)
XS58 u561n3 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 $ L56 bit 1 switch
XC40 n1 t562n1 sky130_fd_pr__cap_mim_m3_1 w=1.968 l=1.968 $ 8.97 fF L56 bit 2
XS59 t562n1 g56 u562n1 vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 $ L56 level switch (g56, at the cap)
XS60 u562n1 m2 vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 $ L56 bit 2 switch
XC41 n2 t562n2 sky130_fd_pr__cap_mim_m3_1 w=1.968 l=1.968 $ 8.97 fF L56 bit 2
XS61 t562n2 g56 u562n2 vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 $ L56 level switch (g56, at the cap)
XS62 u562n2 m2 vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 $ L56 bit 2 switch
XC42 n3 t562n3 sky130_fd_pr__cap_mim_m3_1 w=1.968 l=1.968 $ 8.97 fF L56 bit 2
XS63 t562n3 g56 u562n3 vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 $ L56 level switch (g56, at the cap)
XS64 u562n3 m2 vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 $ L56 bit 2 switch
XC43 n1 t56bn1 sky130_fd_pr__cap_mim_m3_1 w=2.205 l=2.205 $ 11.09 fF L56 re-basing
XS65 t56bn1 g56 vss vss sky130_fd_pr__nfet_01v8 w=1.11 l=0.15 $ L56 re-basing switch (g56)
XC44 n2 t56bn2 sky130_fd_pr__cap_mim_m3_1 w=2.205 l=2.205 $ 11.09 fF L56 re-basing
XS66 t56bn2 g56 vss vss sky130_fd_pr__nfet_01v8 w=1.11 l=0.15 $ L56 re-basing switch (g56)
XC45 n3 t56bn3 sky130_fd_pr__cap_mim_m3_1 w=2.205 l=2.205 $ 11.09 fF L56 re-basing
XS67 t56bn3 g56 vss vss sky130_fd_pr__nfet_01v8 w=1.11 l=0.15 $ L56 re-basing switch (g56)
XC46 n1 tc24bn1 sky130_fd_pr__cap_mim_m3_1 w=1.61 l=1.61 $ 6.19 fF boundary 24 trim on n1 only (3x)
XS68 tc24bn1 h24 vss vss sky130_fd_pr__nfet_01v8 w=0.62 l=0.15 $ cancels the level-24 turn-on step (h24)
XC47 n2 tc44bn2 sky130_fd_pr__cap_mim_m3_1 w=1.403 l=1.403 $ 4.82 fF boundary 44 trim on n2 only (3x)
XS69 tc44bn2 h44 vss vss sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 $ cancels the level-44 turn-on step (h44)
XC48 n1 vss sky130_fd_pr__cap_mim_m3_1 w=2.335 l=2.335 $ 12.35 fF fixed: sets f(63) with the starvers at their power budget
XC49 n2 vss sky130_fd_pr__cap_mim_m3_1 w=2.335 l=2.335 $ 12.35 fF fixed: sets f(63) with the starvers at their power budget
XC50 n3 vss sky130_fd_pr__cap_mim_m3_1 w=2.335 l=2.335 $ 12.35 fF fixed: sets f(63) with the starvers at their power budget
.ends lq_ring
