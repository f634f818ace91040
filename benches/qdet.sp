lepus-quad qdet bench
* ----------------------------------------------------------------------
* qdet.sp  quadrature detector gain, offset and settling
* ----------------------------------------------------------------------

* ---- stimulus
* Ideal 600 MHz I, IB, Q, QB (rail to rail, 100 ps edges like lq_obuf's into 250 fF), Q
* lagging I by 90+e deg (QB by 270+e), into five lq_qdet copies: e = 0, +1, -1, +3, -3 deg,
* and a sixth whose Q steps from e = -3 to e = +3 deg at 40 ns (after start-up). Each pin also carries
* 250 fF, as the product's loaded pins do.
.param tp=1.666667n
.param tr=100p
.param tw={tp/2-tr}
vdd vdd 0 {vdd}
vi i 0 pulse(0 {vdd} {tp} {tr} {tr} {tw} {tp})
vib ib 0 pulse(0 {vdd} {tp*1.5} {tr} {tr} {tw} {tp})
* Q and QB at e = 0, +1, -1, +3, -3 deg (delay tp*(90+e)/360 after I)
vq0 q0 0 pulse(0 {vdd} {tp*(1+90/360)} {tr} {tr} {tw} {tp})
vqb0 qb0 0 pulse(0 {vdd} {tp*(1+270/360)} {tr} {tr} {tw} {tp})
vq1 q1 0 pulse(0 {vdd} {tp*(1+91/360)} {tr} {tr} {tw} {tp})
vqb1 qb1 0 pulse(0 {vdd} {tp*(1+271/360)} {tr} {tr} {tw} {tp})
vq2 q2 0 pulse(0 {vdd} {tp*(1+89/360)} {tr} {tr} {tw} {tp})
vqb2 qb2 0 pulse(0 {vdd} {tp*(1+269/360)} {tr} {tr} {tw} {tp})
vq3 q3 0 pulse(0 {vdd} {tp*(1+93/360)} {tr} {tr} {tw} {tp})
vqb3 qb3 0 pulse(0 {vdd} {tp*(1+273/360)} {tr} {tr} {tw} {tp})
vq4 q4 0 pulse(0 {vdd} {tp*(1+87/360)} {tr} {tr} {tw} {tp})
vqb4 qb4 0 pulse(0 {vdd} {tp*(1+267/360)} {tr} {tr} {tw} {tp})
* step copy: -3 deg before 40 ns (24 I periods), +3 deg after
bq5 q5 0 v = time < 24*tp ? v(q4) : v(q3)
bqb5 qb5 0 v = time < 24*tp ? v(qb4) : v(qb3)
x0 vdd 0 i q0 ib qb0 xp0 xn0 lq_qdet
x1 vdd 0 i q1 ib qb1 xp1 xn1 lq_qdet
x2 vdd 0 i q2 ib qb2 xp2 xn2 lq_qdet
x3 vdd 0 i q3 ib qb3 xp3 xn3 lq_qdet
x4 vdd 0 i q4 ib qb4 xp4 xn4 lq_qdet
x5 vdd 0 i q5 ib qb5 xp5 xn5 lq_qdet
ci i 0 250f
cib ib 0 250f
.tran 5p 120n
.control
set num_threads=1
run
let d0 = v(xp0) - v(xn0)
let d1 = v(xp1) - v(xn1)
let d2 = v(xp2) - v(xn2)
let d3 = v(xp3) - v(xn3)
let d4 = v(xp4) - v(xn4)
let d5 = v(xp5) - v(xn5)
meas tran m0 avg d0 from=75n to=80n
meas tran m1 avg d1 from=75n to=80n
meas tran m2 avg d2 from=75n to=80n
meas tran m3 avg d3 from=75n to=80n
meas tran m4 avg d4 from=75n to=80n
meas tran pp0 pp d0 from=75n to=80n
meas tran m5f avg d5 from=115n to=120n
meas tran iq avg i(vdd) from=75n to=80n
let gain_mv_deg = (m3 - m4)/6*1000
let gain1_mv_deg = (m1 - m2)/2*1000
let offset_deg = m0*1000/gain_mv_deg
let ripple_mv = pp0*1000
let tol = gain_mv_deg/10/1000
let lo = m5f - tol
meas tran ts when d5=$&lo rise=last
let settle_ns = (ts - 40n)*1e9
* ---- figures
*   gain_mv_deg = (xp-xn at +3 deg - at -3 deg) / 6, from averages over 3 I periods at 80 ns
*   gain1_mv_deg = the same from +-1 deg
*   offset_deg  = (xp - xn at e=0) / gain_mv_deg
*   ripple_mv   = peak-to-peak of xp - xn at e=0 over the last 3 I periods
*   power_uw    = supply power a copy (the six copies' total over 6), 75-80 ns
*   settle_ns   = time after the -3 -> +3 deg step until xp - xn stays within 0.1 deg
*                 (gain_mv_deg/10) of its final value
echo "gain_mv_deg = $&gain_mv_deg"
echo "gain1_mv_deg = $&gain1_mv_deg"
echo "offset_deg = $&offset_deg"
echo "ripple_mv = $&ripple_mv"
echo "settle_ns = $&settle_ns"
let power_uw = -iq*v(vdd)[0]/6*1e6
echo "power_uw = $&power_uw"
.endc
.end
