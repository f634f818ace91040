* bias bench: lq_bias feeding lq_cp (itrim=3, up on, vctl held at 0.9 V) beside lq_lpf
* Circuit A (vdd steady): ib_cp into the pump's ib (through a 0 V ammeter), ib_ring, ib_duty,
*   ib_cmp into 0.7 V sources. op gives ib_*_ua, vpark_v, and the pump's UP current into the
*   0.9 V source; a second lq_lpf with 1.0 V / 0.9 V forced across R gives r_kohm = 0.1 V / I;
*   icp_r_v = Icp(itrim=3, up, 0.9 V) * R.
* ring_pole_khz: AC run with a 1 A AC current injected into the ring leg's diode node
*   (xa.vbpr, before the gate filter); the pole is where |i(ib_ring)| falls 3 dB below its
*   1 kHz value.
* in_ring_pa_rthz: .noise of the current into the ib_ring 0.7 V source (sensed by a 1 ohm CCVS)
*   at 1 MHz.
* vpark_lo_v, vpark_hi_v: two more lq_bias copies with pk_lo = 1 and pk_hi = 1, vpark read at the
*   operating point (the two other park levels, second review S3).
* Circuit B (start-up): a second lq_bias + lq_cp from a supply ramped 0 -> vdd in 1 us, outputs
*   into diode-connected NMOS loads; startup_us is the later of the times at which ib_cp and
*   ib_ring last cross 95 % of their values at 8 us.

* ---- circuit A
XA vdd 0 vdd ibcpa ibra ibda ibma vpka 0 0 lq_bias
Vmcp ibcpa ibcpp 0
XCA vdd 0 vdd 0 0 vdd ibcpp vdd vdd 0 0 vpka vca vc1a lq_cp
Vca vca 0 0.9
Vc1a vc1a vca 0
Vra ibra 0 0.7
Vda ibda 0 0.7
Vma ibma 0 0.7
Vdd vdd 0 {vdd}
Hsen nsen 0 Vra 1
Iinj 0 xa.vbpr dc 0 ac 1
* the two other park levels (S3), outputs into 0.7 V sources
XAL vdd 0 vdd ibcpl ibrl ibdl ibml vpkl vdd 0 lq_bias
XAH vdd 0 vdd ibcph ibrh ibdh ibmh vpkh 0 vdd lq_bias
Vcl ibcpl 0 0.7
Vrl ibrl 0 0.7
Vdl ibdl 0 0.7
Vml ibml 0 0.7
Vch ibcph 0 0.7
Vrh ibrh 0 0.7
Vdh ibdh 0 0.7
Vmh ibmh 0 0.7
* filter R measured on its own copy
XFR fr1 fr2 0 lq_lpf
Vfr1 fr1 0 1.0
Vfr2 fr2 0 0.9

* ---- circuit B: supply ramp
Vddr vddr 0 pwl(0 0 1u {vdd})
XB vddr 0 vddr ibcpb ibrb ibdb ibmb vpkb 0 0 lq_bias
Vmcpb ibcpb ibcpq 0
XCB vddr 0 vddr 0 0 vddr ibcpq vddr vddr 0 0 vpkb vcb vc1b lq_cp
XFB vcb vc1b 0 lq_lpf
Vmrb ibrb ibrq 0
XLR ibrq ibrq 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 m=1
XLD ibdb ibdb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=1
XLM ibmb ibmb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=1

.control
op
let icp = i(Vmcp)*1e6
let irg = i(Vra)*1e6
let idu = i(Vda)*1e6
let icm = i(Vma)*1e6
let vpk = v(vpka)
let vpkl = v(vpkl)
let vpkh = v(vpkh)
let rk = 0.1/(-i(Vfr1))/1000
let iup = i(Vca)
let icpr = iup*rk*1000
echo "ib_cp_ua = $&icp"
echo "ib_ring_ua = $&irg"
echo "ib_duty_ua = $&idu"
echo "ib_cmp_ua = $&icm"
echo "vpark_v = $&vpk"
echo "vpark_lo_v = $&vpkl"
echo "vpark_hi_v = $&vpkh"
echo "r_kohm = $&rk"
echo "icp_r_v = $&icpr"
ac dec 50 1k 100meg
let mag = abs(i(Vra))
let m0 = mag[0]
let flt = (mag gt m0/sqrt(2))
let fp = vecmax(frequency*flt)/1000
let fpr = real(fp)
echo "ring_pole_khz = $&fpr"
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
