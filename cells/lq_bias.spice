* lq_bias: bias generator of lepus-quad.
* Topology: a beta multiplier (NMOS K=8, Rs ~7.7 kohm of the filter R's 0.69 um res_high_po, near
*   weak inversion, so its 10 uA is roughly PTAT/R) with a start-up leg; it feeds PMOS mirrors for
*   ib_duty and ib_cmp, a degenerated, gate-RC-filtered PMOS output for ib_ring (R5, with a
*   start-up bypass of the filter), and the tail of a small OTA that forces 4/9 of vdd across
*   Rb (5 units of 8 kohm, the filter R's unit). ib_cp = 0.76 x V/Rb + 0.24 x the core's current.
* Why (R2): no bandgap here. V/Rb alone gives Icp*R proportional to vdd (-4.6 % at ss, +4.8 % at
*   ff); the core's current x R runs +21 % (ss, hot) / -15 % (ff, cold); the 24 % share cancels
*   the supply term over the locked corners (Icp*R +0.4 % ss, +0.9 % ff). At a fixed temperature
*   Icp*R still follows vdd at 0.76 %/%. A beta-multiplier current alone would give
*   Icp*R ~ 1/(mu*R): +29 % / -23 % (R2).
* vpark = vdd/2 from a divider of 4 kohm units (18 kohm, 1 pF: recovers from the pump buffer's
*   input kick in ~20 ns); en=0 opens the divider (vpark then rises to vdd). pk_lo = 1 selects
*   7/18 vdd (0.7 V at tt), pk_hi = 1 selects 11/18 vdd (1.1 V): two known park levels, so the band
*   search can count the ring at two control voltages and measure kappa (second review, S3).
*   The logic never sets both; if it does, vpark sits between the two taps.
* Budget (tt): ib_cp 20 uA, ib_ring 40 uA, ib_duty 20 uA, ib_cmp 20 uA sourced into diode loads
*   at 0.5-0.85 V; vpark 0.9 V; ib_ring gate pole <= 300 kHz; starts from 0 V; en=0 shuts it down.
* Supply current (tt): 187 uA, of which 100 uA are the four outputs; 20 core, 10 ring reference,
*   10 OTA, 20 Rb, 25 divider, ~1 start-up.
.subckt lq_bias vdd vss en ib_cp ib_ring ib_duty ib_cmp vpark pk_lo pk_hi

* ---- enable inverter
XIEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 $ minimum logic inverter
XIEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 $ minimum logic inverter

* ---- beta multiplier core, 10 uA a branch
XMN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=2 mult=2 $ W/L 20: near weak inversion at 10 uA, L=1 for matching
XMN2 vbp vbn nrs vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=16 mult=16 $ K=8 times MN1: dVgs = 10 uA * Rs
XRS nrs vss vss sky130_fd_pr__res_high_po_0p69 l=15.2 mult=1 $ Rs ~7.7 kohm (0.69 wide, as the filter R) sets 10 uA
XMP1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=1 $ PMOS unit W/L 4 carries 10 uA, Vov ~0.28 V
XMP2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=1 $ diode of the PMOS mirror, same unit

* ---- start-up: s high while the core is dead injects current from vbp into vbn
XMSU su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=1 $ weak pull-up (~1 uA), only with en=1
XMSD su vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=1 $ W/L 8 (0.4 of MN1): ~4 uA pulls s low against the 0.5 uA pull-up
XMSI vbp su vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1 $ start-up injector, off once s is low
XMSO su enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 $ en=0: start-up held off
XMEN vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 $ en=0: NMOS gates to vss
XMEP vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 $ en=0: PMOS gates to vdd

* ---- ib_duty, ib_cmp: plain PMOS mirrors of the core, 2 units = 20 uA each
XMDU ib_duty vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 mult=2 $ 2 units: 20 uA
XMCM ib_cmp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 mult=2 $ 2 units: 20 uA

* ---- ib_ring: 10 uA reference into a degenerated PMOS diode, gate RC-filtered, 4x output (R5)
XMNR vbpr vbn vss vss sky130_fd_pr__nfet_01v8 w=10.4 l=1 m=2 mult=2 $ 1.04 x MN1: 10 uA here puts 40 uA out (Vds differs)
XMPRD vbpr vbpr pr1 vdd sky130_fd_pr__pfet_01v8 w=16 l=2 m=1 $ L=2 for flicker; W/L 8 per 10 uA keeps Vsg ~1.3 V
XRDR1 vdd rd1 vss sky130_fd_pr__res_high_po_0p69 l=7.37 mult=1 $ 2 units = 16 kohm: 0.16 V at 10 uA
XRDR2 rd1 pr1 vss sky130_fd_pr__res_high_po_0p69 l=7.37 mult=1 $ (matches the output's 4 kohm at 40 uA)
XRF vbpr vgr vss sky130_fd_pr__res_xhigh_po_0p35 l=29 mult=1 $ ~180 kohm gate filter R
XCF vgr vdd sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5 mult=1 $ 4 pF to vdd: pole ~220 kHz at tt, < 300 kHz at ff
XMPRO ib_ring vgr pr2 vdd sky130_fd_pr__pfet_01v8 w=16 l=2 m=4 mult=4 $ 4x the diode: 40 uA; gm*Rdeg ~1.8
XRDOA pr2 vdd vss sky130_fd_pr__res_high_po_0p69 l=7.37 mult=1 $ two 8 kohm units in parallel: 4 kohm, 0.16 V at 40 uA
XRDOB pr2 vdd vss sky130_fd_pr__res_high_po_0p69 l=7.37 mult=1 $ (the kit's mult= does not parallel a resistor)
XMPRE vgr en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 $ en=0: output off
* start-up bypass of the gate filter: a small copy of the core charges Ctm; until it trips the
* inverter (~1 us after the core runs) the switch shorts RF, so vgr starts at its final value
* instead of slewing ~1.4 V through a 150 kHz pole (5.6 us to 95 % without it)
XMTC tm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 m=1 $ long, weak copy of the core: ~0.5 uA
XCTM tm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1 $ 1 pF: ~1 us to the inverter's threshold
XMTR tm enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 $ en=0 resets the timer
XITP tmb tm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 $ timer inverter
XITN tmb tm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 $ timer inverter
XMBY vbpr tmb vgr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 $ bypass (vgr ~0.45 V: NMOS passes it)

* ---- divider: vdd - 9 units - vp9 - 1 unit - vref - 8 units - switch - vss (vref = 4/9 vdd = 0.8 V, vp9 = vdd/2);
*      d7 = 11/18 vdd and e1 = 7/18 vdd are the other two park levels
XMDS dbot en vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=2 mult=2 $ en=0 cuts the divider; ~100 ohm vs 72 kohm (0.1 % of the share)
XRD1 vdd d1 vss sky130_fd_pr__res_high_po_0p69 l=7.37 mult=1 $ 4 kohm units: 25 uA; 18 kohm at vpark, so the pump buffer's input kick dies in ~20 ns
XRD2 d1 d2 vss sky130_fd_pr__res_high_po_0p69 l=7.37 mult=1
XRD3 d2 d3 vss sky130_fd_pr__res_high_po_0p69 l=7.37 mult=1
XRD4 d3 d4 vss sky130_fd_pr__res_high_po_0p69 l=7.37 mult=1
XRD5 d4 d5 vss sky130_fd_pr__res_high_po_0p69 l=7.37 mult=1
XRD6 d5 d6 vss sky130_fd_pr__res_high_po_0p69 l=7.37 mult=1
XRD7 d6 d7 vss sky130_fd_pr__res_high_po_0p69 l=7.37 mult=1
XRD8 d7 d8 vss sky130_fd_pr__res_high_po_0p69 l=7.37 mult=1
XRD9 d8 vp9 vss sky130_fd_pr__res_high_po_0p69 l=7.37 mult=1
XRD10 vp9 vref vss sky130_fd_pr__res_high_po_0p69 l=7.37 mult=1
XRD11 vref e1 vss sky130_fd_pr__res_high_po_0p69 l=7.37 mult=1
XRD12 e1 e2 vss sky130_fd_pr__res_high_po_0p69 l=7.37 mult=1
XRD13 e2 e3 vss sky130_fd_pr__res_high_po_0p69 l=7.37 mult=1
XRD14 e3 e4 vss sky130_fd_pr__res_high_po_0p69 l=7.37 mult=1
XRD15 e4 e5 vss sky130_fd_pr__res_high_po_0p69 l=7.37 mult=1
XRD16 e5 e6 vss sky130_fd_pr__res_high_po_0p69 l=7.37 mult=1
XRD17 e6 e7 vss sky130_fd_pr__res_high_po_0p69 l=7.37 mult=1
XRD18 e7 dbot vss sky130_fd_pr__res_high_po_0p69 l=7.37 mult=1
XCREF vref vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1 $ 1 pF: filters the divider's noise (~4 MHz)
XCPK vpark vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1 $ 1 pF: with 18 kohm, vpark recovers from the pump buffer's input kick (~10 fC) in ~20 ns

* ---- park level select (S3): three transmission gates from the taps to vpark
XPLP plb pk_lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 $ minimum inverter: pk_lo complement
XPLN plb pk_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 $ minimum inverter
XPHP phb pk_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 $ minimum inverter: pk_hi complement
XPHN phb pk_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 $ minimum inverter
XPM1 pmx pk_lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 $ NOR(pk_lo, pk_hi) = mid selected: series pfets
XPM2 pm pk_hi pmx vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 $ NOR, second series pfet
XPM3 pm pk_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 $ NOR pull-down
XPM4 pm pk_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 $ NOR pull-down
XPMIP pmb pm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 $ minimum inverter: mid complement
XPMIN pmb pm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 $ minimum inverter
XTMN vp9 pm vpark vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 $ TG mid: ~3 kohm beside the tap's 18 kohm; DC carries no current
XTMP vp9 pmb vpark vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 $ TG mid, pfet half (0.9 V needs both halves)
XTLN e1 pk_lo vpark vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 $ TG 0.7 V level
XTLP e1 plb vpark vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 $ TG 0.7 V level, pfet half
XTHN d7 pk_hi vpark vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1 $ TG 1.1 V level
XTHP d7 phb vpark vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1 $ TG 1.1 V level, pfet half

* ---- V/R loop: OTA (NMOS pair, CM 0.8 V) forces vx = vref across Rb; MVR and the ib_cp output share vg
XMNT tl vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=2 mult=2 $ tail: copy of MN1, 10 uA
XMNA na vx tl vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 mult=2 $ NMOS pair: tail node ~0.2 V at 0.8 V input
XMNB vg vref tl vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 mult=2 $ vg rises with vx: negative feedback via MVR
XMPA na na vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=1 $ mirror load, L=2 for gain
XMPB vg na vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=1 $ mirror load
XMVR vx vg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 m=2 mult=2 $ 20 uA into Rb; L=2 for output match
XRB1 vx rb1 vss sky130_fd_pr__res_high_po_0p69 l=15.85 mult=1 $ Rb = 5 units = 40 kohm: the filter's R unit
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p69 l=15.85 mult=1
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p69 l=15.85 mult=1
XRB4 rb3 rb4 vss sky130_fd_pr__res_high_po_0p69 l=15.85 mult=1
XRB5 rb4 vss vss sky130_fd_pr__res_high_po_0p69 l=15.85 mult=1
XCC vg vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1 $ 1 pF: dominant pole of the V/R loop
XMCPO ib_cp vg vdd vdd sky130_fd_pr__pfet_01v8 w=6.03 l=2 m=2 mult=2 $ 0.75 of MVR: 15.1 uA of V/R (Vds ~1.1 V vs 1.0 V)
XMCPT ib_cp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.525 l=1 m=1 $ + 4.9 uA of ~PTAT/R from the core (narrow: ~0.5 unit)
* Why the mix: V/R alone gives Icp*R -4.6 % at ss / +4.8 % at ff (vdd share); the core's current
* times R runs +21 % / -15 % (hot / cold). 24 % of it cancels the supply term: Icp*R within ~1 %.
XMGE vg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 $ en=0: ib_cp off

* ---- wire estimates
Cwibcp ib_cp vss 10f $ wire estimate
Cwibring ib_ring vss 20f $ wire estimate
Cwibduty ib_duty vss 20f $ wire estimate
Cwibcmp ib_cmp vss 10f $ wire estimate
Cwvpark vpark vss 10f $ wire estimate
.ends lq_bias
