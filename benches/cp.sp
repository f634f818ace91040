* cp bench: lq_cp up/down currents, trim range and park settling
* Circuit A (DC): lq_cp fed by an ideal 20 uA into ib, vpark at vdd/2, park=0, up/dn static;
*   vctl held by a source and swept 0.5/0.9/1.3 V. With up=1,dn=0 the source takes the UP
*   current; with up=0,dn=1 it gives the DN current (the other branch is steered to the buffer).
*   icp_up_ua, icp_dn_ua: at vctl 0.9 V, itrim=3. mismatch_pct: worst |up-dn|/mean over the 3 points.
*   icp_min_ua, icp_max_ua: UP current at 0.9 V over itrim 0..7 (alter of the trim sources).
* Circuit C: see below. Circuit B (transient): lq_bias + lq_cp + lq_lpf, up=dn=0, vctl and vc1 preset (.ic) to 0.5 V
*   (copy B1) and 1.3 V (copy B2), park rises at 20 ns. park_settle_us: last time any of the four
*   nodes is 5 mV or more from its vpark (read at the end, 400 ns), less the 20 ns; if a node
*   ends outside 5 mV the figure is the window (0.38 us) so that it reads as failing.

* ---- circuit A
XA vdd 0 up upb dn dnb iba t0 t1 t2 0 vpa vca vc1a lq_cp
Vdd vdd 0 {vdd}
Iba vdd iba 20u
Vpa vpa 0 {vdd/2}
Vca vca 0 0.9
Vc1a vc1a vca 0
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 0

* ---- circuit C: equal, simultaneous 200 ps up and dn pulses every 20 ns, vctl held at 0.9 V;
*   qnet_fc = net charge per cycle into vctl (averaged over 200-400 ns; 15 ps steps read ~5 %
*   high against 5 ps steps), qnet_offset_ps = that charge over 100 uA: the static phase offset
*   (dn leading for a negative figure) the loop takes to cancel it.
XCC vdd 0 upc upbc dnc dnbc ibc vdd vdd 0 0 vpc vcc vc1c lq_cp
Ibc vdd ibc 20u
Vpc vpc 0 {vdd/2}
Vcc vcc 0 0.9
Vc1c vc1c vcc 0
Vupc upc 0 pulse(0 {vdd} 10n 50p 50p 150p 20n)
Vupbc upbc 0 pulse({vdd} 0 10n 50p 50p 150p 20n)
Vdnc dnc 0 pulse(0 {vdd} 10n 50p 50p 150p 20n)
Vdnbc dnbc 0 pulse({vdd} 0 10n 50p 50p 150p 20n)

* ---- circuit B: bias + pump + filter, two presets
XB1 vdd 0 vdd ibcp1 ibr1 ibd1 ibm1 vpk1 0 0 lq_bias
XC1 vdd 0 0 vdd 0 vdd ibcp1 vdd vdd 0 pk vpk1 vctl1 vc11 lq_cp
XF1 vctl1 vc11 0 lq_lpf
Vr1 ibr1 0 0.7
Vd1 ibd1 0 0.7
XB2 vdd 0 vdd ibcp2 ibr2 ibd2 ibm2 vpk2 0 0 lq_bias
XC2 vdd 0 0 vdd 0 vdd ibcp2 vdd vdd 0 pk vpk2 vctl2 vc12 lq_cp
XF2 vctl2 vc12 0 lq_lpf
Vr2 ibr2 0 0.7
Vd2 ibd2 0 0.7
Vpk pk 0 pwl(0 0 20n 0 20.1n {vdd})
.ic v(vctl1)=0.5 v(vc11)=0.5 v(vctl2)=1.3 v(vc12)=1.3

.control
* -- up and down currents vs vctl (itrim=3)
dc Vca 0.5 1.3 0.4
let iup = i(Vca)
alter Vup dc=0
alter Vupb dc=$&vdd
alter Vdn dc=$&vdd
alter Vdnb dc=0
dc Vca 0.5 1.3 0.4
let idn = -i(Vca)
let iupv = dc1.iup
let mis = 200*abs(iupv-idn)/(iupv+idn)
let misw = vecmax(mis)
let up9 = iupv[1]*1e6
let dn9 = idn[1]*1e6
echo "icp_up_ua = $&up9"
echo "icp_dn_ua = $&dn9"
echo "mismatch_pct = $&misw"
* -- trim range: up current at 0.9 V for itrim 0..7
alter Vup dc=$&vdd
alter Vupb dc=0
alter Vdn dc=0
alter Vdnb dc=$&vdd
alter Vca dc=0.9
alter Vt0 dc=0
alter Vt1 dc=0
alter Vt2 dc=0
op
let ik = i(Vca)
set i0 = "$&ik"
alter Vt0 dc=$&vdd
alter Vt1 dc=0
alter Vt2 dc=0
op
let ik = i(Vca)
set i1 = "$&ik"
alter Vt0 dc=0
alter Vt1 dc=$&vdd
alter Vt2 dc=0
op
let ik = i(Vca)
set i2 = "$&ik"
alter Vt0 dc=$&vdd
alter Vt1 dc=$&vdd
alter Vt2 dc=0
op
let ik = i(Vca)
set i3 = "$&ik"
alter Vt0 dc=0
alter Vt1 dc=0
alter Vt2 dc=$&vdd
op
let ik = i(Vca)
set i4 = "$&ik"
alter Vt0 dc=$&vdd
alter Vt1 dc=0
alter Vt2 dc=$&vdd
op
let ik = i(Vca)
set i5 = "$&ik"
alter Vt0 dc=0
alter Vt1 dc=$&vdd
alter Vt2 dc=$&vdd
op
let ik = i(Vca)
set i6 = "$&ik"
alter Vt0 dc=$&vdd
alter Vt1 dc=$&vdd
alter Vt2 dc=$&vdd
op
let ik = i(Vca)
set i7 = "$&ik"
compose itr values $i0 $i1 $i2 $i3 $i4 $i5 $i6 $i7
let imin_u = 1e6*vecmin(itr)
let imax_u = 1e6*vecmax(itr)
echo "icp_min_ua = $&imin_u"
echo "icp_max_ua = $&imax_u"
* -- park settling
tran 0.2n 400n 0 15p
* vector math only (a meas line would print a figure of its own)
let np = length(time) - 1
let vp1 = v(vpk1)[np]
let vp2 = v(vpk2)[np]
let bad = (abs(v(vctl1)-vp1) ge 5m) + (abs(v(vc11)-vp1) ge 5m) + (abs(v(vctl2)-vp2) ge 5m) + (abs(v(vc12)-vp2) ge 5m)
let tbad = time*(bad gt 0)
let settle = (vecmax(tbad) - 20n)*1e6
if bad[np] gt 0
  let settle = 0.38
end
echo "park_settle_us = $&settle"
let qrun = integ(i(Vcc))
let i3 = vecmax((time le 200n)*vector(length(time)))
let qn = (qrun[np] - qrun[i3])/10*1e15
let qoff = qn*1e-15/100u*1e12
echo "qnet_fc = $&qn"
echo "qnet_offset_ps = $&qoff"
.endc
.end
