lepus-quad div2 bench
* ----------------------------------------------------------------------
* div2.sp  divide-by-2 toggling, quadrature, duty and reset hold
* ----------------------------------------------------------------------

Vdda vdda 0 {vdd}                               $ copy A's own supply, for its power
Vddb vddb 0 {vdd}                               $ copy B's
Vdd  vdd  0 {vdd}                               $ buffers and the reset copies
Vrst rstb 0 pwl(0 0 1n 0 1.05n {vdd})

* ---- copy A: 1.2 GHz clock (top band, I at 600 MHz)
* Ideal complementary clocks, 50 % duty, 40 ps edges.
Vcka  cka  0 pulse(0 {vdd} 0.2n 40p 40p {416.667p-40p} 833.333p)
Vckba ckba 0 pulse({vdd} 0 0.2n 40p 40p {416.667p-40p} 833.333p)
XA    vdda 0 cka ckba rstb ia iba qa qba itapa lq_div2
Cta   itapa 0 10f                               $ lq_ndiv's clock input
XAI   vdd 0 ia  yia  lq_obuf
XAIB  vdd 0 iba yiba lq_obuf
XAQ   vdd 0 qa  yqa  lq_obuf
XAQB  vdd 0 qba yqba lq_obuf
Cyia  yia  0 250f
Cyiba yiba 0 250f
Cyqa  yqa  0 250f
Cyqba yqba 0 250f

* ---- copy B: 1.6 GHz clock (the top band's margin at ss)
Vckb  ckb1  0 pulse(0 {vdd} 0.2n 40p 40p {312.5p-40p} 625p)
Vckbb ckbb1 0 pulse({vdd} 0 0.2n 40p 40p {312.5p-40p} 625p)
XB    vddb 0 ckb1 ckbb1 rstb ib1 ibb1 qb1 qbb1 itapb lq_div2
Ctb   itapb 0 10f
XBI   vdd 0 ib1  yib  lq_obuf
XBIB  vdd 0 ibb1 yibb lq_obuf
XBQ   vdd 0 qb1  yqb  lq_obuf
XBQB  vdd 0 qbb1 yqbb lq_obuf
Cyib  yib  0 250f
Cyibb yibb 0 250f
Cyqb  yqb  0 250f
Cyqbb yqbb 0 250f

* ---- reset copies: rstb low throughout, clock running
* The ring runs through the band search while lq_div2 is in reset: a 600 MHz ring (the longest
* clock phases) and a 2 GHz ring (above the fastest band at ff).
Vckl  ckl  0 pulse(0 {vdd} 0.2n 40p 40p {833.333p-40p} 1666.667p)
Vckbl ckbl 0 pulse({vdd} 0 0.2n 40p 40p {833.333p-40p} 1666.667p)
XL    vdd 0 ckl ckbl 0 il ibl ql qbl itapl lq_div2
Ctl   itapl 0 10f
XLI   vdd 0 il  yil  lq_obuf
XLIB  vdd 0 ibl yibl lq_obuf
XLQ   vdd 0 ql  yql  lq_obuf
XLQB  vdd 0 qbl yqbl lq_obuf
Cyil  yil  0 250f
Cyibl yibl 0 250f
Cyql  yql  0 250f
Cyqbl yqbl 0 250f
Vckh  ckh  0 pulse(0 {vdd} 0.2n 40p 40p {250p-40p} 500p)
Vckbh ckbh 0 pulse({vdd} 0 0.2n 40p 40p {250p-40p} 500p)
XH    vdd 0 ckh ckbh 0 ih ibh qh qbh itaph lq_div2
Cth   itaph 0 10f
XHI   vdd 0 ih  yih  lq_obuf
XHIB  vdd 0 ibh yibh lq_obuf
XHQ   vdd 0 qh  yqh  lq_obuf
XHQB  vdd 0 qbh yqbh lq_obuf
Cyih  yih  0 250f
Cyibh yibh 0 250f
Cyqh  yqh  0 250f
Cyqbh yqbh 0 250f

* ---- release at eight phases of a 1.6 GHz clock
* rstb rises 78 ps later in each copy, so one release falls in every part of the clock cycle.
Vrs0  rs0 0 pwl(0 0 2.000000n 0 2.050000n {vdd})
XS0   vdd 0 ckb1 ckbb1 rs0 is0 ibs0 qs0 qbs0 itaps0 lq_div2
Cts0  itaps0 0 10f
Cis0  is0  0 8f
Cibs0 ibs0 0 8f
Cqs0  qs0  0 8f
Cqbs0 qbs0 0 8f
Vrs1  rs1 0 pwl(0 0 2.078125n 0 2.128125n {vdd})
XS1   vdd 0 ckb1 ckbb1 rs1 is1 ibs1 qs1 qbs1 itaps1 lq_div2
Cts1  itaps1 0 10f
Cis1  is1  0 8f
Cibs1 ibs1 0 8f
Cqs1  qs1  0 8f
Cqbs1 qbs1 0 8f
Vrs2  rs2 0 pwl(0 0 2.156250n 0 2.206250n {vdd})
XS2   vdd 0 ckb1 ckbb1 rs2 is2 ibs2 qs2 qbs2 itaps2 lq_div2
Cts2  itaps2 0 10f
Cis2  is2  0 8f
Cibs2 ibs2 0 8f
Cqs2  qs2  0 8f
Cqbs2 qbs2 0 8f
Vrs3  rs3 0 pwl(0 0 2.234375n 0 2.284375n {vdd})
XS3   vdd 0 ckb1 ckbb1 rs3 is3 ibs3 qs3 qbs3 itaps3 lq_div2
Cts3  itaps3 0 10f
Cis3  is3  0 8f
Cibs3 ibs3 0 8f
Cqs3  qs3  0 8f
Cqbs3 qbs3 0 8f
Vrs4  rs4 0 pwl(0 0 2.312500n 0 2.362500n {vdd})
XS4   vdd 0 ckb1 ckbb1 rs4 is4 ibs4 qs4 qbs4 itaps4 lq_div2
Cts4  itaps4 0 10f
Cis4  is4  0 8f
Cibs4 ibs4 0 8f
Cqs4  qs4  0 8f
Cqbs4 qbs4 0 8f
Vrs5  rs5 0 pwl(0 0 2.390625n 0 2.440625n {vdd})
XS5   vdd 0 ckb1 ckbb1 rs5 is5 ibs5 qs5 qbs5 itaps5 lq_div2
Cts5  itaps5 0 10f
Cis5  is5  0 8f
Cibs5 ibs5 0 8f
Cqs5  qs5  0 8f
Cqbs5 qbs5 0 8f
Vrs6  rs6 0 pwl(0 0 2.468750n 0 2.518750n {vdd})
XS6   vdd 0 ckb1 ckbb1 rs6 is6 ibs6 qs6 qbs6 itaps6 lq_div2
Cts6  itaps6 0 10f
Cis6  is6  0 8f
Cibs6 ibs6 0 8f
Cqs6  qs6  0 8f
Cqbs6 qbs6 0 8f
Vrs7  rs7 0 pwl(0 0 2.546875n 0 2.596875n {vdd})
XS7   vdd 0 ckb1 ckbb1 rs7 is7 ibs7 qs7 qbs7 itaps7 lq_div2
Cts7  itaps7 0 10f
Cis7  is7  0 8f
Cibs7 ibs7 0 8f
Cqs7  qs7  0 8f
Cqbs7 qbs7 0 8f

.tran 2p 14n
.control
run
let vd = v(vdda)[0]
let vh = 0.5*vd

* ---- copy A: I period 1666.67 ps, measured from 8 ns at the buffers' outputs
meas tran a_ti   when v(yia)=$&vh  rise=1 td=8n     > /dev/null
meas tran a_ti2  when v(yia)=$&vh  rise=2 td=8n     > /dev/null
meas tran a_tq   when v(yqa)=$&vh  rise=1 td=$&a_ti  > /dev/null
meas tran a_tib  when v(yiba)=$&vh rise=1 td=$&a_tq  > /dev/null
meas tran a_tqb  when v(yqba)=$&vh rise=1 td=$&a_tib > /dev/null
meas tran a_fi   when v(yia)=$&vh  fall=1 td=$&a_ti  > /dev/null
meas tran a_fq   when v(yqa)=$&vh  fall=1 td=$&a_tq  > /dev/null
meas tran a_fib  when v(yiba)=$&vh fall=1 td=$&a_tib > /dev/null
meas tran a_fqb  when v(yqba)=$&vh fall=1 td=$&a_tqb > /dev/null
meas tran a_iavg avg i(Vdda) from=8n to=13n         > /dev/null
let a_per = a_ti2 - a_ti
let ok = abs(a_per/1666.667e-12 - 1) lt 0.01

* quadrature: the four successive rising-edge spacings I, Q, IB, QB, I
let e = vector(4)
let e[0] = abs((a_tq  - a_ti )/a_per*360 - 90)
let e[1] = abs((a_tib - a_tq )/a_per*360 - 90)
let e[2] = abs((a_tqb - a_tib)/a_per*360 - 90)
let e[3] = abs((a_ti2 - a_tqb)/a_per*360 - 90)
let quad_err_deg = vecmax(e)
let da = vector(4)
let da[0] = abs((a_fi  - a_ti )/a_per*100 - 50)
let da[1] = abs((a_fq  - a_tq )/a_per*100 - 50)
let da[2] = abs((a_fib - a_tib)/a_per*100 - 50)
let da[3] = abs((a_fqb - a_tqb)/a_per*100 - 50)
let duty_err_pct = vecmax(da)
let power_uw = -a_iavg*vd*1e6

* ---- copy B: I period 1250 ps
meas tran b_ti   when v(yib)=$&vh  rise=1 td=8n     > /dev/null
meas tran b_ti2  when v(yib)=$&vh  rise=2 td=8n     > /dev/null
meas tran b_tq   when v(yqb)=$&vh  rise=1 td=$&b_ti  > /dev/null
meas tran b_tib  when v(yibb)=$&vh rise=1 td=$&b_tq  > /dev/null
meas tran b_tqb  when v(yqbb)=$&vh rise=1 td=$&b_tib > /dev/null
meas tran b_fi   when v(yib)=$&vh  fall=1 td=$&b_ti  > /dev/null
meas tran b_fq   when v(yqb)=$&vh  fall=1 td=$&b_tq  > /dev/null
meas tran b_fib  when v(yibb)=$&vh fall=1 td=$&b_tib > /dev/null
meas tran b_fqb  when v(yqbb)=$&vh fall=1 td=$&b_tqb > /dev/null
meas tran b_iavg avg i(Vddb) from=8n to=13n         > /dev/null
let b_per = b_ti2 - b_ti
let ok_1600 = abs(b_per/1250e-12 - 1) lt 0.01
let f = vector(4)
let f[0] = abs((b_tq  - b_ti )/b_per*360 - 90)
let f[1] = abs((b_tib - b_tq )/b_per*360 - 90)
let f[2] = abs((b_tqb - b_tib)/b_per*360 - 90)
let f[3] = abs((b_ti2 - b_tqb)/b_per*360 - 90)
let quad_err_deg_1600 = vecmax(f)
let db = vector(4)
let db[0] = abs((b_fi  - b_ti )/b_per*100 - 50)
let db[1] = abs((b_fq  - b_tq )/b_per*100 - 50)
let db[2] = abs((b_fib - b_tib)/b_per*100 - 50)
let db[3] = abs((b_fqb - b_tqb)/b_per*100 - 50)
let duty_err_pct_1600 = vecmax(db)
let power_uw_1600 = -b_iavg*vd*1e6

* ---- reset hold: each output's largest distance from its reset rail, 2 to 14 ns
* i, q and the IB and QB taps rest low; ib, qb, itap and the Q tap rest high.
let late = time ge 2n
let r = vector(16)
let r[0]  = vecmax(abs(v(il))*late)
let r[1]  = vecmax(abs(vd - v(ibl))*late)
let r[2]  = vecmax(abs(v(ql))*late)
let r[3]  = vecmax(abs(vd - v(qbl))*late)
let r[4]  = vecmax(abs(vd - v(itapl))*late)
let r[5]  = vecmax(abs(v(xl.tib))*late)
let r[6]  = vecmax(abs(vd - v(xl.tq))*late)
let r[7]  = vecmax(abs(v(xl.tqb))*late)
let r[8]  = vecmax(abs(v(ih))*late)
let r[9]  = vecmax(abs(vd - v(ibh))*late)
let r[10] = vecmax(abs(v(qh))*late)
let r[11] = vecmax(abs(vd - v(qbh))*late)
let r[12] = vecmax(abs(vd - v(itaph))*late)
let r[13] = vecmax(abs(v(xh.tib))*late)
let r[14] = vecmax(abs(vd - v(xh.tq))*late)
let r[15] = vecmax(abs(v(xh.tqb))*late)
let reset_rail_mv = 1000*vecmax(r)

* ---- release: each copy's I must swing rail to rail at about 50 % over the last 4 ns
let release_fail = 0
foreach k 0 1 2 3 4 5 6 7
  meas tran ra  avg v(is$k) from=10n to=14n > /dev/null
  meas tran rhi max v(is$k) from=10n to=14n > /dev/null
  meas tran rlo min v(is$k) from=10n to=14n > /dev/null
  if (rhi - rlo lt 0.9*vd) or (abs(ra/vd - 0.5) gt 0.1)
    let release_fail = release_fail + 1
  end
end

echo "ok = $&ok"
echo "quad_err_deg = $&quad_err_deg"
echo "duty_err_pct = $&duty_err_pct"
echo "power_uw = $&power_uw"
echo "ok_1600 = $&ok_1600"
echo "quad_err_deg_1600 = $&quad_err_deg_1600"
echo "duty_err_pct_1600 = $&duty_err_pct_1600"
echo "power_uw_1600 = $&power_uw_1600"
echo "reset_rail_mv = $&reset_rail_mv"
echo "release_fail = $&release_fail"
.endc
.end
