* ----------------------------------------------------------------------
* lq_bias.spice  bias currents and park levels
* ----------------------------------------------------------------------
.subckt lq_bias vdd vss en ib_cp ib_ring ib_duty vpark pk_lo pk_hi

* ---- enable
XIEP    enb     en      vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ minimum inverter
XIEN    enb     en      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ---- beta multiplier core, 10 uA a branch
XMN1    vbn     vbn     vss     vss  sky130_fd_pr__nfet_01v8     w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58  m=2 mult=2 $ W/L 20, near weak inversion at 10 uA
XMN2    vbp     vbn     nrs     vss  sky130_fd_pr__nfet_01v8     w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58  m=16 mult=16 $ K = 8: dVgs = 10 uA x Rs
XMP1    vbn     vbp     vdd     vdd  sky130_fd_pr__pfet_01v8     w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ PMOS unit, 10 uA
XMP2    vbp     vbp     vdd     vdd  sky130_fd_pr__pfet_01v8     w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ mirror diode
XRS     nrs     vss     vss     sky130_fd_pr__res_high_po_0p69 l=15.2   $ Rs about 7.7 kohm sets 10 uA

* ---- core start-up
* The injector only sinks from vbp, so with it on MN1 carries more than MN2, which the core
* allows only at or above its 10 uA; there MSD outweighs MSU about 5 to 1 and su falls.
XMSU    su      enb     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak pull-up, 0.4 to 0.8 uA
XMSD    su      vbn     vss     vss  sky130_fd_pr__nfet_01v8     w=8     l=1    ad=2.32   as=2.32   pd=16.58  ps=16.58  $ 0.4 of MN1: 4 uA once the core runs
XMSI    vbp     su      vss     vss  sky130_fd_pr__nfet_01v8     w=1     l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ injector into vss, never across the core
XMSO    su      enb     vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ en = 0 holds the injector off
XMEN    vbn     enb     vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ en = 0 shuts the core
XMEP    vbp     en      vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26

* ---- ib_duty
XMDU    ib_duty vbp     vdd     vdd  sky130_fd_pr__pfet_01v8     w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=2 mult=2 $ 2 units, 20 uA

* ---- ib_ring reference: Vgs/R cell
* Vgs of an lvt NMOS across RCA: about -0.09 %/K and almost no supply term. With a share of the
* core (MNRP) ib_ring runs at -0.03 %/K; the ring's supply leg cancels the rest of its drift.
XMCA    da      ga      vss     vss  sky130_fd_pr__nfet_01v8_lvt w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58  $ Vgs about 0.58 V at 13 uA; L = 4 against DIBL
XMCB    db      da      ga      vss  sky130_fd_pr__nfet_01v8_lvt w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58  $ closes the loop: ga = I x RCA
XMCP    db      db      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=60    l=6    ad=17.4   as=17.4   pd=120.6  ps=120.6  $ lvt, W/L 10: leaves MCB room below db; L = 6 against the supply
XMCQ    da      db      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=60    l=6    ad=17.4   as=17.4   pd=120.6  ps=120.6  $ copy into MCA
XMCS    da      enb     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=20   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ start-up leak, about 0.1 uA
XMCE    da      enb     vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ en = 0 shuts the cell
XRCA    ga      vss     vss     sky130_fd_pr__res_high_po_0p69 l=90     $ 45 kohm: 13 uA

* ---- ib_ring output: degenerated mirror, gate filter
XMNR    vbpr    ga      vss     vss  sky130_fd_pr__nfet_01v8_lvt w=20    l=4    ad=5.8    as=5.8    pd=40.58  ps=40.58  $ copy of MCA: 13 uA
XMNRP   vbpr    vbn     vss     vss  sky130_fd_pr__nfet_01v8     w=6     l=1    ad=1.74   as=1.74   pd=12.58  ps=12.58  $ 3 uA of the core: sets ib_ring's TC
XMPRD   vbpr    vbpr    pr1     pr1  sky130_fd_pr__pfet_01v8_lvt w=80    l=4    ad=23.2   as=23.2   pd=160.6  ps=160.6  $ reference of the output; own well, no body effect
XMPRO1  ib_ring vgr     pr2     pr2  sky130_fd_pr__pfet_01v8_lvt w=80    l=4    ad=23.2   as=23.2   pd=160.6  ps=160.6  $ three copies, 48 uA; L = 4 against the supply's pull on Vds
XMPRO2  ib_ring vgr     pr3     pr3  sky130_fd_pr__pfet_01v8_lvt w=80    l=4    ad=23.2   as=23.2   pd=160.6  ps=160.6
XMPRO3  ib_ring vgr     pr4     pr4  sky130_fd_pr__pfet_01v8_lvt w=80    l=4    ad=23.2   as=23.2   pd=160.6  ps=160.6
XRDR    vdd     pr1     vss     sky130_fd_pr__res_high_po_0p69 l=63.4   $ 32 kohm: 0.5 V at 16 uA
XRDO1   vdd     pr2     vss     sky130_fd_pr__res_high_po_0p69 l=63.4   $ each copy degenerated alike
XRDO2   vdd     pr3     vss     sky130_fd_pr__res_high_po_0p69 l=63.4
XRDO3   vdd     pr4     vss     sky130_fd_pr__res_high_po_0p69 l=63.4
XRF     vbpr    vgr     vss     sky130_fd_pr__res_xhigh_po_0p35 l=29    $ about 210 kohm
XCF     vgr     vdd     sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25 m=4 mult=4 $ 4 pF in 1 pF units: pole about 190 kHz, 270 kHz at ff
XMPRE   vgr     en      vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ en = 0: output off
* Until the timer trips (2 to 4.5 us after en) the bypass shorts RF, so vgr follows
* the diode instead of slewing through the filter's pole.
XMTC    tm      vbp     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=6    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ weak copy of the core, about 0.5 uA
XMTR    tm      enb     vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ en = 0 resets the timer
XITP    tmb     tm      vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ timer inverter
XITN    tmb     tm      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XMBY    vbpr    tmb     vgr     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ bypass, NMOS side
XMBYP   vbpr    tm      vgr     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ PMOS side: vgr starts at vdd
XCTM    tm      vss     sky130_fd_pr__cap_mim_m3_1 w=22 l=22      $ 1 pF: 2 to 4.5 us to the trip

* ---- divider: vref = 4/9 vdd, vp9 = vdd/2, d7 = 11/18 vdd, e1 = 7/18 vdd
XMDS    dbot    en      vss     vss  sky130_fd_pr__nfet_01v8     w=5     l=0.15 ad=1.45   as=1.45   pd=10.58  ps=10.58  m=2 mult=2 $ about 100 ohm against 72 kohm
XRD1    vdd     d1      vss     sky130_fd_pr__res_high_po_0p69 l=7.37   $ 4 kohm units, 25 uA
XRD2    d1      d2      vss     sky130_fd_pr__res_high_po_0p69 l=7.37
XRD3    d2      d3      vss     sky130_fd_pr__res_high_po_0p69 l=7.37
XRD4    d3      d4      vss     sky130_fd_pr__res_high_po_0p69 l=7.37
XRD5    d4      d5      vss     sky130_fd_pr__res_high_po_0p69 l=7.37
XRD6    d5      d6      vss     sky130_fd_pr__res_high_po_0p69 l=7.37
XRD7    d6      d7      vss     sky130_fd_pr__res_high_po_0p69 l=7.37
XRD8    d7      d8      vss     sky130_fd_pr__res_high_po_0p69 l=7.37
XRD9    d8      vp9     vss     sky130_fd_pr__res_high_po_0p69 l=7.37
XRD10   vp9     vref    vss     sky130_fd_pr__res_high_po_0p69 l=7.37
XRD11   vref    e1      vss     sky130_fd_pr__res_high_po_0p69 l=7.37
XRD12   e1      e2      vss     sky130_fd_pr__res_high_po_0p69 l=7.37
XRD13   e2      e3      vss     sky130_fd_pr__res_high_po_0p69 l=7.37
XRD14   e3      e4      vss     sky130_fd_pr__res_high_po_0p69 l=7.37
XRD15   e4      e5      vss     sky130_fd_pr__res_high_po_0p69 l=7.37
XRD16   e5      e6      vss     sky130_fd_pr__res_high_po_0p69 l=7.37
XRD17   e6      e7      vss     sky130_fd_pr__res_high_po_0p69 l=7.37
XRD18   e7      dbot    vss     sky130_fd_pr__res_high_po_0p69 l=7.37
XCREF   vref    vss     sky130_fd_pr__cap_mim_m3_1 w=22 l=22      $ 1 pF: filters the divider's noise
XCPK    vpark   vss     sky130_fd_pr__cap_mim_m3_1 w=22 l=22      $ 1 pF: recovers from the buffer's input kick in about 20 ns

* ---- park level select
XPLP    plb     pk_lo   vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ pk_lo complement
XPLN    plb     pk_lo   vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPHP    phb     pk_hi   vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ pk_hi complement
XPHN    phb     pk_hi   vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPM1    pmx     pk_lo   vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ mid = nor(pk_lo, pk_hi)
XPM2    pm      pk_hi   pmx     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XPM3    pm      pk_lo   vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPM4    pm      pk_hi   vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPMIP   pmb     pm      vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ mid complement
XPMIN   pmb     pm      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XTMN    vp9     pm      vpark   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ about 3 kohm beside the tap's 18 kohm
XTMP    vp9     pmb     vpark   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XTLN    e1      pk_lo   vpark   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XTLP    e1      plb     vpark   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XTHN    d7      pk_hi   vpark   vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
XTHP    d7      phb     vpark   vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58

* ---- V/R loop: the OTA holds vx at vref across Rb
XMNT    tl      vbn     vss     vss  sky130_fd_pr__nfet_01v8     w=10    l=1    ad=2.9    as=2.9    pd=20.58  ps=20.58  m=2 mult=2 $ tail: copy of MN1, 10 uA
XMNA    na      vx      tl      vss  sky130_fd_pr__nfet_01v8     w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=2 mult=2 $ NMOS pair, common mode 0.8 V
XMNB    vg      vref    tl      vss  sky130_fd_pr__nfet_01v8     w=4     l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=2 mult=2
XMPA    na      na      vdd     vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ mirror load, L = 2 for gain
XMPB    vg      na      vdd     vdd  sky130_fd_pr__pfet_01v8     w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58
XMVR    vx      vg      vdd     vdd  sky130_fd_pr__pfet_01v8     w=8     l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58  m=2 mult=2 $ 20 uA into Rb
* ib_cp is 0.76 of V/R and 0.24 of the core: the core's share cancels V/R's supply term over
* the corners, so Icp x R holds within about 1 %.
XMCPO   ib_cp   vg      vdd     vdd  sky130_fd_pr__pfet_01v8     w=6.03  l=2    ad=1.749  as=1.749  pd=12.64  ps=12.64  m=2 mult=2 $ 0.75 of MVR: 15.1 uA of V/R
XMCPT   ib_cp   vbp     vdd     vdd  sky130_fd_pr__pfet_01v8     w=1.525 l=1    ad=0.4422 as=0.4422 pd=3.63   ps=3.63   $ 4.9 uA of the core
XMGE    vg      en      vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ en = 0: ib_cp off
XRB1    vx      rb1     vss     sky130_fd_pr__res_high_po_0p69 l=15.85  $ Rb = 5 units of the filter's 8 kohm
XRB2    rb1     rb2     vss     sky130_fd_pr__res_high_po_0p69 l=15.85
XRB3    rb2     rb3     vss     sky130_fd_pr__res_high_po_0p69 l=15.85
XRB4    rb3     rb4     vss     sky130_fd_pr__res_high_po_0p69 l=15.85
XRB5    rb4     vss     vss     sky130_fd_pr__res_high_po_0p69 l=15.85
* 4 pF at vg holds unity gain (12 to 23 MHz) well below the pole at vx; a Miller capacitor from
* vg to vx lowered the margin instead.
XCC     vg      vdd     sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=4 mult=4 $ 4 pF in 1 pF units: dominant pole

* ---- wire estimates
Cwibcp   ib_cp   vss 10f $ wire estimate
Cwibring ib_ring vss 20f $ wire estimate
Cwibduty ib_duty vss 20f $ wire estimate
Cwvpark  vpark   vss 10f $ wire estimate
.ends lq_bias
