lepus-quad power-up bench
* ----------------------------------------------------------------------
* powerup.sp  lq_bias's state after power-up, three starts
* ----------------------------------------------------------------------
* Nothing starts from an initial condition. Each start has lq_bias in its receivers as lq_top
* wires them: the pump parked into the filter (itrim 8), the ring held off, lq_duty, lq_pre16.
* A: the supply rises in 1 ns and en with it. B: the supply in 1 ns, en 1 us later.
* C: the supply rises in 1 us and en with it.
vsf vdf 0 pwl(0 0 1n {vdd})
vss vds 0 pwl(0 0 1u {vdd})
ven enb 0 pwl(0 0 1u 0 1.001u {vdd})

.subckt rx vdd en cpo rgo duo
xb   vdd 0 en cp rg du vp 0 0 lq_bias
vcp  cp cp2 0                                       $ ammeters
vrg  rg rg2 0
vdu  du du2 0
hcp  cpo 0 vcp 1e6                                  $ uA as volts
hrg  rgo 0 vrg 1e6
hdu  duo 0 vdu 1e6
xcp  vdd 0 0 vdd 0 vdd cp2 0 0 0 vdd vdd vp vc vc1 lq_cp
xlp  vc vc1 0 lq_lpf
xrg  vdd 0 0 vc rg2 vdd vdd vdd 0 0 vdd osc lq_ring
xdu  vdd 0 osc du2 0 0 0 0 0 vdd 0 ck ckb lq_duty
xpr  vdd 0 vdd osc p0 p1 p2 p3 lq_pre16
.ends rx

xa vdf vdf cpa rga dua rx
xb vdf enb cpb rgb dub rx
xc vds vds cpc rgc duc rx

.options klu

.control
set num_threads=1
save v(xa.xb.su) v(xb.xb.su) v(xc.xb.su) v(cpa) v(rga) v(dua) v(cpb) v(rgb) v(dub) v(cpc) v(rgc) v(duc)
tran 2n 8u

* ---- start-up node at the end, currents over the last 0.5 us against 20, 48 and 20 uA
let n = length(time) - 1
let su = vector(3)
let su[0] = v(xa.xb.su)[n]
let su[1] = v(xb.xb.su)[n]
let su[2] = v(xc.xb.su)[n]
let su_v = vecmax(su)
meas tran cp_a avg v(cpa) from=7.5u to=8u
meas tran cp_b avg v(cpb) from=7.5u to=8u
meas tran cp_c avg v(cpc) from=7.5u to=8u
meas tran rg_a avg v(rga) from=7.5u to=8u
meas tran rg_b avg v(rgb) from=7.5u to=8u
meas tran rg_c avg v(rgc) from=7.5u to=8u
meas tran du_a avg v(dua) from=7.5u to=8u
meas tran du_b avg v(dub) from=7.5u to=8u
meas tran du_c avg v(duc) from=7.5u to=8u
let pct = vector(9)
let pct[0] = cp_a/20*100
let pct[1] = cp_b/20*100
let pct[2] = cp_c/20*100
let pct[3] = rg_a/48*100
let pct[4] = rg_b/48*100
let pct[5] = rg_c/48*100
let pct[6] = du_a/20*100
let pct[7] = du_b/20*100
let pct[8] = du_c/20*100
let ib_low_pct = vecmin(pct)
let ib_high_pct = vecmax(pct)
let ib_cp_ua = min(min(cp_a, cp_b), cp_c)
let ib_ring_ua = min(min(rg_a, rg_b), rg_c)
let ib_duty_ua = min(min(du_a, du_b), du_c)
echo "su_v = $&su_v"
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_ring_ua = $&ib_ring_ua"
echo "ib_duty_ua = $&ib_duty_ua"
echo "ib_low_pct = $&ib_low_pct"
echo "ib_high_pct = $&ib_high_pct"
.endc
.end
