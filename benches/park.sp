lepus-quad park bench
* ----------------------------------------------------------------------
* park.sp  park settling and the first pulses after release
* ----------------------------------------------------------------------

* ---- stimulus
* ref: 50 MHz through 50 ohm with 300 ps edges, rising at 10 ns + k 20 ns. park is high and rstb
* low from the start; both change 0.5 ns after the ref edge at 0.61 us (release on a ref edge), so
* the edge at 0.63 us is the first the PFD counts. fb stands for lq_ndiv, held in reset while
* parked: low until 0.631 us, then 50 MHz 1 ns behind ref.
Vdd  vdd    0 {vdd}
Vref refsrc 0 pulse(0 {vdd} 9.85n 0.3n 0.3n 9.7n 20n)
Rref refsrc ref 50
Vfb  fb     0 pulse(0 {vdd} 630.85n 0.3n 0.3n 9.7n 20n)
Vpk  pk     0 pwl(0 {vdd} 0.6105u {vdd} 0.6106u 0)
Vrs  rs     0 pwl(0 0 0.6105u 0 0.6106u {vdd})

* ---- copy 1: vctl and vc1 from 1.3 V, itrim = 8
XB1 vdd 0 vdd ibcp1 ibr1 ibd1 vpk1 0 0 lq_bias
XP1 vdd 0 rs ref fb up1 upb1 dn1 dnb1 wd1 lq_pfd
XC1 vdd 0 up1 upb1 dn1 dnb1 ibcp1 0 0 0 vdd pk vpk1 vctl1 vc11 lq_cp
XF1 vctl1 vc11 0 lq_lpf
Vr1 ibr1 0 0.7
Vd1 ibd1 0 0.7
* ---- copy 2: from 0.5 V
XB2 vdd 0 vdd ibcp2 ibr2 ibd2 vpk2 0 0 lq_bias
XP2 vdd 0 rs ref fb up2 upb2 dn2 dnb2 wd2 lq_pfd
XC2 vdd 0 up2 upb2 dn2 dnb2 ibcp2 0 0 0 vdd pk vpk2 vctl2 vc12 lq_cp
XF2 vctl2 vc12 0 lq_lpf
Vr2 ibr2 0 0.7
Vd2 ibd2 0 0.7
.ic v(vctl1)=1.3 v(vc11)=1.3 v(vctl2)=0.5 v(vc12)=0.5

.control
tran 0.05n 0.7u

* ---- settling
* park_settle_vctl_us and park_settle_vc1_us: the last time the node is 5 mV or more from vpark
* (read at 0.6 us) over both copies, from park's start at 0; a node still outside at 0.6 us reads
* as the window, 0.6. park_settle_us is the worse of the two. Vector math only: a meas line would
* print a figure of its own.
let th = 0.5*v(vdd)[0]
let n1 = length(time) - 1
let ip = vecmax((time le 0.6u)*vector(length(time)))
let vp1 = v(vpk1)[ip]
let vp2 = v(vpk2)[ip]
let inpark = time le 0.6u
let b1 = ((abs(v(vctl1)-vp1) ge 5m) + (abs(v(vctl2)-vp2) ge 5m))*inpark
let b2 = ((abs(v(vc11)-vp1) ge 5m) + (abs(v(vc12)-vp2) ge 5m))*inpark
let s1 = vecmax(time*(b1 gt 0))*1e6
let s2 = vecmax(time*(b2 gt 0))*1e6
if b1[ip] gt 0
  let s1 = 0.6
end
if b2[ip] gt 0
  let s2 = 0.6
end
let sw = s1
if s2 gt s1
  let sw = s2
end
echo "park_settle_vctl_us = $&s1"
echo "park_settle_vc1_us = $&s2"
echo "park_settle_us = $&sw"

* ---- first pulses after release (copy 1)
* Widths at vdd/2, interpolated: about 1 ns plus the reset delay for up, the reset delay for dn.
let idx = vector(length(time))
let aft = time gt 0.6106u
let uh = (v(up1) gt th)*aft
let ir = vecmin(idx + (1 - uh)*1e9)
let tr = time[ir-1] + (th - v(up1)[ir-1])*(time[ir]-time[ir-1])/(v(up1)[ir]-v(up1)[ir-1])
let ul = (v(up1) le th)*(idx gt ir)
let jf = vecmin(idx + (1 - ul)*1e9)
let tf = time[jf-1] + (th - v(up1)[jf-1])*(time[jf]-time[jf-1])/(v(up1)[jf]-v(up1)[jf-1])
let wup = (tf - tr)*1e9
let dh = (v(dn1) gt th)*aft
let kr = vecmin(idx + (1 - dh)*1e9)
let tr2 = time[kr-1] + (th - v(dn1)[kr-1])*(time[kr]-time[kr-1])/(v(dn1)[kr]-v(dn1)[kr-1])
let dl = (v(dn1) le th)*(idx gt kr)
let kf = vecmin(idx + (1 - dl)*1e9)
let tf2 = time[kf-1] + (th - v(dn1)[kf-1])*(time[kf]-time[kf-1])/(v(dn1)[kf]-v(dn1)[kf-1])
let wdn = (tf2 - tr2)*1e9
if ir ge n1
  echo "no up pulse after release"
  quit 1
end
if kr ge n1
  echo "no dn pulse after release"
  quit 1
end
echo "first_up_ns = $&wup"
echo "first_dn_ns = $&wdn"
.endc
.end
