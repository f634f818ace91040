lepus-quad bias bench
* ----------------------------------------------------------------------
* bias.sp  bias currents, park levels, amplifier margin and start-up
* ----------------------------------------------------------------------

Vdd vdd 0 {vdd}

* ---- currents: ib_cp into a pump pushing up, ib_ring into the ring's input level
XA   vdd 0 vdd ibcpa ibra ibda vpka 0 0 lq_bias
Vmcp ibcpa ibcpp 0                                  $ ammeter: ib_cp
XCA  vdd 0 vdd 0 0 vdd ibcpp 0 0 0 vdd 0 vpka vca vca lq_cp
Vca  vca  0 0.9                                     $ holds vctl: the pump's UP current
Vra  ibra 0 1.0                                     $ the ring's ib pin sits near 1.0 V
Vda  ibda 0 0.7
Hsen nsen 0 Vra 1                                   $ ib_ring noise as a voltage
Iinj 0 xa.vbpr dc 0 ac 1                            $ ring filter: injected before the pole

* ---- filter resistance on its own copy
XFR  fr1 fr2 0 lq_lpf
Vfr1 fr1 0 1.0
Vfr2 fr2 0 0.9

* ---- park levels as the pump's buffer reproduces them on the filter
* One bias, pump and filter for each level: mid, pk_lo, pk_hi; itrim = 8, park = 1.
XBM  vdd 0 vdd cpm rgm dum vpm 0   0   lq_bias
XPM  vdd 0 0 vdd 0 vdd cpm 0 0 0 vdd vdd vpm vcm vcm1 lq_cp
XLM  vcm vcm1 0 lq_lpf
XBL  vdd 0 vdd cpl rgl dul vpl vdd 0   lq_bias
XPL  vdd 0 0 vdd 0 vdd cpl 0 0 0 vdd vdd vpl vcl vcl1 lq_cp
XLL  vcl vcl1 0 lq_lpf
XBH  vdd 0 vdd cph rgh duh vph 0   vdd lq_bias
XPH  vdd 0 0 vdd 0 vdd cph 0 0 0 vdd vdd vph vch vch1 lq_cp
XLH  vch vch1 0 lq_lpf
Vrgm rgm 0 1.0
Vrgl rgl 0 1.0
Vrgh rgh 0 1.0
Vdum dum 0 0.7
Vdul dul 0 0.7
Vduh duh 0 0.7

* ---- V/R amplifier's loop gain
* T = Zo/Zc - 1 at vx: Zc with the loop closed, Zo with vg held by 1 F (the loop open for AC).
XVC  vdd 0 vdd vcc1 vrc1 vdc1 vpc1 0 0 lq_bias
XVO  vdd 0 vdd vcc2 vrc2 vdc2 vpc2 0 0 lq_bias
Vvc1 vcc1 0 0.7
Vvr1 vrc1 0 1.0
Vvd1 vdc1 0 0.7
Vvc2 vcc2 0 0.7
Vvr2 vrc2 0 1.0
Vvd2 vdc2 0 0.7
Cbig xvo.vg vdd 1
Ixc  0 xvc.vx dc 0 ac 1
Ixo  0 xvo.vx dc 0 ac 1

* ---- start-up: supply ramped 0 to vdd in 1 us
Vddr vddr 0 pwl(0 0 1u {vdd})
XB   vddr 0 vddr ibcpb ibrb ibdb vpkb 0 0 lq_bias
Vmcpb ibcpb ibcpq 0
XCB  vddr 0 vddr 0 0 vddr ibcpq 0 0 0 vddr 0 vpkb vcb vc1b lq_cp
XFB  vcb vc1b 0 lq_lpf
Vmrb ibrb ibrq 0
XLR  ibrq ibrq 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XLD  ibdb ibdb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
op
let icp = i(Vmcp)*1e6
let irg = i(Vra)*1e6
let idu = i(Vda)*1e6
let rk  = 0.1/(-i(Vfr1))/1000
let iup = i(Vca)
let icpr = iup*rk*1000
let vpkm = v(vcm)
let vpkl = v(vcl)
let vpkh = v(vch)
let vpkb = v(vpka)
echo "ib_cp_ua = $&icp"
echo "ib_ring_ua = $&irg"
echo "ib_duty_ua = $&idu"
echo "r_kohm = $&rk"
echo "icp_r_v = $&icpr"
echo "vpark_bias_v = $&vpkb"
echo "vpark_v = $&vpkm"
echo "vpark_lo_v = $&vpkl"
echo "vpark_hi_v = $&vpkh"

* ---- ring filter pole and ib_ring noise
ac dec 50 1k 100meg
let mag = abs(i(Vra))
let m0 = mag[0]
let flt = (mag gt m0/sqrt(2))
let fp = vecmax(frequency*flt)/1000
let fpr = real(fp)
echo "ring_pole_khz = $&fpr"

* ---- amplifier margin: first frequency where |T| falls to 1
let zc = v(xvc.vx)
let zo = v(xvo.vx)
let tl = zo/zc - 1
let tm = abs(tl)
let above = (tm gt 1)
let n = length(tm)
let k = 0
let kx = 0
dowhile k < n
  if above[k] > 0
    let kx = k
  end
  let k = k + 1
end
let ph = 180 + 180/pi*cph(tl)[kx]
let fu = real(frequency[kx])/1e6
let t0 = tm[0]
echo "amp_dc_gain = $&t0"
echo "amp_unity_mhz = $&fu"
echo "amp_pm_deg = $&ph"

noise v(nsen) Iinj dec 20 100k 10meg
setplot noise1
let sel = abs(frequency - 1meg) lt 1k
let inr = vecmax(onoise_spectrum*sel)*1e12
echo "in_ring_pa_rthz = $&inr"

tran 5n 8u
let np = length(time) - 1
let icb = i(Vmcpb)
let irb = i(Vmrb)
let c95 = 0.95*icb[np]
let r95 = 0.95*irb[np]
let tsu = 1e6*vecmax(time*((icb lt c95) + (irb lt r95) gt 0))
echo "startup_us = $&tsu"
.endc
.end
