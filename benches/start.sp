lepus-quad start bench
* ----------------------------------------------------------------------
* start.sp  power-up in the sequencer's order: ring start, clock path
* ----------------------------------------------------------------------
* The supply rises in 1 ns and nothing starts from an initial condition. en rises 1 us later and
* ring_en 3 us after en (T_BIAS); lq_top's lines at band 39 with the pump parked, t = 32. The
* dividers stay in reset until 2.5 us after ring_en, which spares the run their switching.
vsup vdd 0 pwl(0 0 1n {vdd})

* ---- lq_top's lines, ammeters in the bias lines
ven   en    0 pwl(0 0 1u 0 1.001u {vdd})
vren  ren   0 pwl(0 0 4u 0 4.001u {vdd})
vrst  rstb  0 pwl(0 0 6.5u 0 6.501u {vdd})
xbb   vdd 0 en cpb rgb dub vpb 0 0 lq_bias
vbcp  cpb cpb2 0
vbrg  rgb rgb2 0
vbdu  dub dub2 0
xcpb  vdd 0 0 vdd 0 vdd cpb2 0 0 0 vdd vdd vpb vcb vcb1 lq_cp
xlpb  vcb vcb1 0 lq_lpf
xrgb  vdd 0 ren vcb rgb2 vdd vdd vdd 0 0 vdd osc lq_ring
xdub  vdd 0 osc dub2 0 0 0 0 0 vdd 0 ck ckb lq_duty
xdiv  vdd 0 ck ckb rstb di dib dq dqb itap lq_div2
xobi  vdd 0 di  yi  lq_obuf
xobib vdd 0 dib yib lq_obuf
xobq  vdd 0 dq  yq  lq_obuf
xobqb vdd 0 dqb yqb lq_obuf
cyi   yi  0 250f
cyib  yib 0 250f
cyq   yq  0 250f
cyqb  yqb 0 250f
xndiv vdd 0 itap 0 0 vdd vdd rstb fb lq_ndiv
xpre  vdd 0 vdd osc p0 p1 p2 p3 lq_pre16
xqdet vdd 0 yi yq yib yqb xp xn lq_qdet
xcmp  vdd 0 0 xp xn dec lq_cmp

.options klu

.control
set num_threads=1
save v(vdd) v(xbb.su) i(vbcp) i(vbrg) i(vbdu) v(osc) v(ck) v(yi) v(yq) v(yib) v(yqb)
tran 0.1n 6.8u

* ---- bias: start-up node at the end, currents over the 0.3 us before release
let th = 0.5*v(vdd)[length(time)-1]
let su_v = v(xbb.su)[length(time)-1]
meas tran cp avg i(vbcp) from=6.2u to=6.5u
meas tran rg avg i(vbrg) from=6.2u to=6.5u
meas tran du avg i(vbdu) from=6.2u to=6.5u
* nominal at tt: ib_cp 20 uA, ib_ring 48 uA, ib_duty 20 uA
let pct = vector(3)
let pct[0] = cp/20u*100
let pct[1] = rg/48u*100
let pct[2] = du/20u*100
let ib_low_pct = vecmin(pct)
let ib_high_pct = vecmax(pct)
let ib_cp_ua = cp*1e6
let ib_ring_ua = rg*1e6
let ib_duty_ua = du*1e6
echo "su_v = $&su_v"
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_ring_ua = $&ib_ring_ua"
echo "ib_duty_ua = $&ib_duty_ua"
echo "ib_low_pct = $&ib_low_pct"
echo "ib_high_pct = $&ib_high_pct"

* ---- ring: mean frequency in the search's first two windows and 1.86 to 2.5 us after ring_en
* Rising edges of osc, each at the first point above mid-supply; windows from ring_en (4 us):
* the first SAR count at 0.7 to 1.34 us, the second at 1.54 to 2.18 us.
let np = length(time)
let hi = v(osc) gt th
let rise = hi[1,np-1] gt hi[0,np-2]
let te = time[1,np-1]
let win = vector(3)
let fw = vector(3)
let win[0] = 4.7u
let win[1] = 5.54u
let win[2] = 5.86u
let k = 0
while k < 3
  let sel = rise*(te ge win[k])*(te lt win[k] + 0.64u)
  let cnt = mean(sel)*length(sel)
  let t_last = vecmax(sel*te)
  let t_first = vecmin(sel*te + (1 - sel))
  let fw[k] = 0
  if cnt > 2
    let fw[k] = (cnt - 1)/(t_last - t_first)/1e6
  end
  let k = k + 1
end
let f_first_mhz = fw[0]
let f_second_mhz = fw[1]
let f_end_mhz = fw[2]
* a ring that gives fewer than three edges in a window reads 100 %
let ring_window_err_pct = 100
if vecmin(fw) > 0
  let ring_window_err_pct = max(abs(fw[0]/fw[2] - 1), abs(fw[1]/fw[2] - 1))*100
end
echo "f_first_mhz = $&f_first_mhz"
echo "f_second_mhz = $&f_second_mhz"
echo "f_end_mhz = $&f_end_mhz"
echo "ring_window_err_pct = $&ring_window_err_pct"

* ---- clock path, 0.1 us after release: ring over 8 cycles after an I edge, I over 4
meas tran r_i when v(yi)=$&th rise=1 td=6.6u
meas tran r_i5 when v(yi)=$&th rise=5 td=6.6u
meas tran o_r1 when v(osc)=$&th rise=1 td=$&r_i
meas tran o_r9 when v(osc)=$&th rise=9 td=$&r_i
meas tran r_q when v(yq)=$&th rise=1 td=$&r_i
meas tran r_ib when v(yib)=$&th rise=1 td=$&r_q
meas tran r_qb when v(yqb)=$&th rise=1 td=$&r_ib
meas tran r_i2 when v(yi)=$&th rise=1 td=$&r_qb
meas tran f_i when v(yi)=$&th fall=1 td=$&r_i
meas tran f_q when v(yq)=$&th fall=1 td=$&r_q
meas tran f_ib when v(yib)=$&th fall=1 td=$&r_ib
meas tran f_qb when v(yqb)=$&th fall=1 td=$&r_qb
meas tran c_r1 when v(ck)=$&th rise=1 td=6.6u
meas tran c_f1 when v(ck)=$&th fall=1 td=$&c_r1
meas tran c_r2 when v(ck)=$&th rise=1 td=$&c_f1
let f_i_mhz = 4/(r_i5 - r_i)/1e6
let div_err_pct = abs((r_i5 - r_i)/(o_r9 - o_r1) - 1)*100
let ck_duty_pct = (c_f1 - c_r1)/(c_r2 - c_r1)*100
let tp = r_i2 - r_i
let e = vector(4)
let e[0] = abs((r_q - r_i)/tp*360 - 90)
let e[1] = abs((r_ib - r_q)/tp*360 - 90)
let e[2] = abs((r_qb - r_ib)/tp*360 - 90)
let e[3] = abs((r_i2 - r_qb)/tp*360 - 90)
let quad_raw_deg = vecmax(e)
let dd = vector(4)
let dd[0] = abs((f_i - r_i)/tp*100 - 50)
let dd[1] = abs((f_q - r_q)/tp*100 - 50)
let dd[2] = abs((f_ib - r_ib)/tp*100 - 50)
let dd[3] = abs((f_qb - r_qb)/tp*100 - 50)
let duty_err_pct = vecmax(dd)
echo "f_i_mhz = $&f_i_mhz"
echo "div_err_pct = $&div_err_pct"
echo "ck_duty_pct = $&ck_duty_pct"
echo "quad_raw_deg = $&quad_raw_deg"
echo "duty_err_pct = $&duty_err_pct"
.endc
.end
