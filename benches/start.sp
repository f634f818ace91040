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
* steps of up to 1 ns while the supply and bias settle; the ring's edges set finer ones
tran 0.1n 6.8u 0 1n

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

* ---- crossings of mid-supply, each interpolated between the two points around it
let np = length(time)
let t0 = time[0,np-2]
let t1 = time[1,np-1]

* ---- ring: mean frequency in the search's first two windows and 1.86 to 2.5 us after ring_en
* Windows from ring_en (4 us): the first SAR count at 0.7 to 1.34 us, the second at 1.54 to 2.18 us.
let a = v(osc)[0,np-2]
let b = v(osc)[1,np-1]
let rise = (a lt th)*(b ge th)
let te = t0 + (th - a)*(t1 - t0)/(b - a + (b eq a))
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

* ---- duty over whole periods, 6.6 to 6.8 us: high time from the first rise to the last
* One period's duty moves by tenths of a percent with the time step; the mean of about 90 does not.
let dpin = vector(5)
let k = 0
foreach pin yi yq yib yqb ck
  let a = v($pin)[0,np-2]
  let b = v($pin)[1,np-1]
  let tc = t0 + (th - a)*(t1 - t0)/(b - a + (b eq a))
  let up = (a lt th)*(b ge th)*(tc ge 6.6u)*(tc le 6.8u)
  let r_first = vecmin(up*tc + (1 - up))
  let r_last = vecmax(up*tc)
  let dn = (a ge th)*(b lt th)*(tc gt r_first)*(tc lt r_last)
  let n_up = mean(up)*length(up)
  let n_dn = mean(dn)*length(dn)
  * a pin with fewer than ten periods, or a fall missing between rises, reads 100 %
  let dpin[k] = 100
  if n_up > 10
    if abs(n_dn - (n_up - 1)) < 0.5
      let dpin[k] = (mean(dn*tc)*length(dn) - mean(up*tc)*length(up) + r_last)/(r_last - r_first)*100
    end
  end
  let k = k + 1
end
let duty_i_pct = dpin[0]
let duty_q_pct = dpin[1]
let duty_ib_pct = dpin[2]
let duty_qb_pct = dpin[3]
let ck_duty_pct = dpin[4]
let dd = abs(dpin[0,3] - 50)
let duty_err_pct = vecmax(dd)

* ---- clock path, 0.1 us after release: ring over 8 cycles after an I edge, I over 4
* quad_raw_deg, printed only, is of one I period.
meas tran r_i when v(yi)=$&th rise=1 td=6.6u
meas tran r_i5 when v(yi)=$&th rise=5 td=6.6u
meas tran o_r1 when v(osc)=$&th rise=1 td=$&r_i
meas tran o_r9 when v(osc)=$&th rise=9 td=$&r_i
meas tran r_q when v(yq)=$&th rise=1 td=$&r_i
meas tran r_ib when v(yib)=$&th rise=1 td=$&r_q
meas tran r_qb when v(yqb)=$&th rise=1 td=$&r_ib
meas tran r_i2 when v(yi)=$&th rise=1 td=$&r_qb
let f_i_mhz = 4/(r_i5 - r_i)/1e6
let div_err_pct = abs((r_i5 - r_i)/(o_r9 - o_r1) - 1)*100
let tp = r_i2 - r_i
let e = vector(4)
let e[0] = abs((r_q - r_i)/tp*360 - 90)
let e[1] = abs((r_ib - r_q)/tp*360 - 90)
let e[2] = abs((r_qb - r_ib)/tp*360 - 90)
let e[3] = abs((r_i2 - r_qb)/tp*360 - 90)
let quad_raw_deg = vecmax(e)
echo "f_i_mhz = $&f_i_mhz"
echo "div_err_pct = $&div_err_pct"
echo "ck_duty_pct = $&ck_duty_pct"
echo "duty_i_pct = $&duty_i_pct"
echo "duty_q_pct = $&duty_q_pct"
echo "duty_ib_pct = $&duty_ib_pct"
echo "duty_qb_pct = $&duty_qb_pct"
echo "quad_raw_deg = $&quad_raw_deg"
echo "duty_err_pct = $&duty_err_pct"
.endc
.end
