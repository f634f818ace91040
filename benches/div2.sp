lepus-quad lq_div2 bench: toggling and quadrature at 1.2 GHz and 1.6 GHz
* Two copies of lq_div2, each from ideal complementary ck/ckb (50 % duty, 40 ps edges):
* copy A at 1.2 GHz (top band, I = 600 MHz), copy B at 1.6 GHz (ss margin for the top band).
* Each output i, ib, q, qb drives one lq_obuf into 250 fF, as in the product. rstb is low
* for the first 1 ns. Measured after 6 I cycles, at the obuf outputs (0.5 vdd crossings):
*   ok[_1600]           = 1 when I's period is 2 ck periods within 1 % (it toggles)
*   quad_err_deg[_1600] = largest deviation from 90 deg of the four successive rising-edge
*                         spacings I->Q->IB->QB->I, in degrees of the I period
*   duty_err_pct[_1600] = worst |duty - 50| of the four buffered outputs (%)
*   power_uw[_1600]     = lq_div2's own supply power (taps included, buffers excluded)
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vbuf vbuf 0 {vdd}
vrst rstb 0 pwl(0 0 1n 0 1.05n {vdd})
* 1.2 GHz: period 833.33 ps
vcka cka 0 pulse(0 {vdd} 0.2n 40p 40p {416.667p-40p} 833.333p)
vckba ckba 0 pulse({vdd} 0 0.2n 40p 40p {416.667p-40p} 833.333p)
xa vdda 0 cka ckba rstb ia iba qa qba itapa lq_div2
cta itapa 0 10f
xbai vbuf 0 ia yia lq_obuf
xbaib vbuf 0 iba yiba lq_obuf
xbaq vbuf 0 qa yqa lq_obuf
xbaqb vbuf 0 qba yqba lq_obuf
cyia yia 0 250f
cyiba yiba 0 250f
cyqa yqa 0 250f
cyqba yqba 0 250f
* 1.6 GHz: period 625 ps
vckb ckb1 0 pulse(0 {vdd} 0.2n 40p 40p {312.5p-40p} 625p)
vckbb ckbb1 0 pulse({vdd} 0 0.2n 40p 40p {312.5p-40p} 625p)
xb vddb 0 ckb1 ckbb1 rstb ib1 ibb1 qb1 qbb1 itapb lq_div2
ctb itapb 0 10f
xbbi vbuf 0 ib1 yib lq_obuf
xbbib vbuf 0 ibb1 yibb lq_obuf
xbbq vbuf 0 qb1 yqb lq_obuf
xbbqb vbuf 0 qbb1 yqbb lq_obuf
cyib yib 0 250f
cyibb yibb 0 250f
cyqb yqb 0 250f
cyqbb yqbb 0 250f
.tran 2p 14n
.control
set num_threads=1
run
let vd = v(vdda)[0]
let vh = 0.5*vd
* ---- copy A, 1.2 GHz: I period 1666.67 ps; measure from 8 ns
meas tran a_ti when v(yia)=$&vh rise=1 td=8n
meas tran a_ti2 when v(yia)=$&vh rise=2 td=8n
meas tran a_tq when v(yqa)=$&vh rise=1 td=$&a_ti
meas tran a_tib when v(yiba)=$&vh rise=1 td=$&a_tq
meas tran a_tqb when v(yqba)=$&vh rise=1 td=$&a_tib
meas tran a_fi when v(yia)=$&vh fall=1 td=$&a_ti
meas tran a_fq when v(yqa)=$&vh fall=1 td=$&a_tq
meas tran a_fib when v(yiba)=$&vh fall=1 td=$&a_tib
meas tran a_fqb when v(yqba)=$&vh fall=1 td=$&a_tqb
meas tran a_iavg avg i(vdda) from=8n to=13n
let a_per = a_ti2 - a_ti
let tpi = 1666.667e-12
let ok = abs(a_per/tpi - 1) lt 0.01
let e1 = abs((a_tq - a_ti)/a_per*360 - 90)
let e2 = abs((a_tib - a_tq)/a_per*360 - 90)
let e3 = abs((a_tqb - a_tib)/a_per*360 - 90)
let e4 = abs((a_ti2 - a_tqb)/a_per*360 - 90)
let quad_err_deg = max(max(e1,e2),max(e3,e4))
let power_uw = -a_iavg*vd*1e6
let da = vector(4)
let da[0] = abs((a_fi - a_ti)/a_per*100 - 50)
let da[1] = abs((a_fq - a_tq)/a_per*100 - 50)
let da[2] = abs((a_fib - a_tib)/a_per*100 - 50)
let da[3] = abs((a_fqb - a_tqb)/a_per*100 - 50)
let duty_err_pct = vecmax(da)
* ---- copy B, 1.6 GHz: I period 1250 ps
meas tran b_ti when v(yib)=$&vh rise=1 td=8n
meas tran b_ti2 when v(yib)=$&vh rise=2 td=8n
meas tran b_tq when v(yqb)=$&vh rise=1 td=$&b_ti
meas tran b_tib when v(yibb)=$&vh rise=1 td=$&b_tq
meas tran b_tqb when v(yqbb)=$&vh rise=1 td=$&b_tib
meas tran b_fi when v(yib)=$&vh fall=1 td=$&b_ti
meas tran b_fq when v(yqb)=$&vh fall=1 td=$&b_tq
meas tran b_fib when v(yibb)=$&vh fall=1 td=$&b_tib
meas tran b_fqb when v(yqbb)=$&vh fall=1 td=$&b_tqb
meas tran b_iavg avg i(vddb) from=8n to=13n
let b_per = b_ti2 - b_ti
let ok_1600 = abs(b_per/1250e-12 - 1) lt 0.01
let f1 = abs((b_tq - b_ti)/b_per*360 - 90)
let f2 = abs((b_tib - b_tq)/b_per*360 - 90)
let f3 = abs((b_tqb - b_tib)/b_per*360 - 90)
let f4 = abs((b_ti2 - b_tqb)/b_per*360 - 90)
let quad_err_deg_1600 = max(max(f1,f2),max(f3,f4))
let power_uw_1600 = -b_iavg*vd*1e6
let db = vector(4)
let db[0] = abs((b_fi - b_ti)/b_per*100 - 50)
let db[1] = abs((b_fq - b_tq)/b_per*100 - 50)
let db[2] = abs((b_fib - b_tib)/b_per*100 - 50)
let db[3] = abs((b_fqb - b_tqb)/b_per*100 - 50)
let duty_err_pct_1600 = vecmax(db)
echo "ok = $&ok"
echo "quad_err_deg = $&quad_err_deg"
echo "duty_err_pct = $&duty_err_pct"
echo "power_uw = $&power_uw"
echo "ok_1600 = $&ok_1600"
echo "quad_err_deg_1600 = $&quad_err_deg_1600"
echo "duty_err_pct_1600 = $&duty_err_pct_1600"
echo "power_uw_1600 = $&power_uw_1600"
.endc
.end
