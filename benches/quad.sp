lepus-quad quadrature bench: duty adjuster, divide-by-2 with taps, four buffers, detector, comparator
* Signoff gives f_i_mhz (300 or 600) and duty_in_pct (45 or 55). An ideal ring-shaped clock
* at 2*f_i_mhz (rail to rail, 60 ps edges, duty_in_pct high) drives lq_duty (ideal 20 uA ib,
* t6 = 1 below a 900 MHz ring, as the logic sets it), lq_div2 (itap into 10 fF, like
* lq_ndiv), four lq_obuf into 250 fF each (I, IB, Q, QB), lq_qdet on those loaded pins and
* lq_cmp on xp/xn. One transient; the .control script stops it before each step of a
* binary search of t[5:0] (SAR from bit 5, code 32 = mid-scale first), reads the
* comparator's decision (clocked 1 ns earlier; the first at 99 ns, after the detector's
* start-up, then every 45 ns after each code change), clears
* the bit when dec = 1 (Q lags by more than 90 deg: shorten ck's high time), and resumes.
* Figures, from 0.5 vdd crossings at the 250 fF loads:
*   quad_raw_deg  = largest |spacing - 90 deg| of I->Q->IB->QB->I rising edges at code 32
*                   (untrimmed), one I period at 45-55 ns
*   duty_err_pct  = worst |duty - 50| of the four outputs at code 32 (untrimmed)
*   quad_err_deg  = the same spacing figure after the trim, at the final code
*   trim_code     = the final code t[5:0]
vdd vdd 0 {vdd}
.param tring={1/(2*f_i_mhz*1e6)}
.param thigh={tring*duty_in_pct/100}
vosc osc 0 pulse(0 {vdd} 0.3n 60p 60p {thigh-60p} {tring})
iib vdd ib 20u
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}
vt6 t6 0 {f_i_mhz < 450 ? vdd : 0}
vrst rstb 0 pwl(0 0 2n 0 2.05n {vdd})
xduty vdd 0 osc ib t0 t1 t2 t3 t4 t5 t6 ck ckb lq_duty
xdiv vdd 0 ck ckb rstb i ib_ q qb itap lq_div2
citap itap 0 10f
xbi vdd 0 i yi lq_obuf
xbib vdd 0 ib_ yib lq_obuf
xbq vdd 0 q yq lq_obuf
xbqb vdd 0 qb yqb lq_obuf
cyi yi 0 250f
cyib yib 0 250f
cyq yq 0 250f
cyqb yqb 0 250f
xqd vdd 0 yi yq yib yqb xp xn lq_qdet
* comparator clock: rising at 99, 144, ... 324 ns (decisions for bits 5..0)
vclk clk 0 pulse(0 {vdd} 99n 50p 50p 5n 45n)
xcmp vdd 0 clk xp xn dec lq_cmp
cdec dec 0 10f
.tran 10p 355n
.control
set num_threads=1
let code = 32
let bit = 5
stop when time = 100n
stop when time = 145n
stop when time = 190n
stop when time = 235n
stop when time = 280n
stop when time = 325n
tran 10p 355n
while bit >= 0
  let n = length(v(dec))
  let dv = v(dec)[n-1]
  if dv > 0.9
    let code = code - 2^bit
  end
  let bit = bit - 1
  if bit >= 0
    let code = code + 2^bit
  end
  let b = code
  let k = 0
  while k < 6
    let v = (b - 2*floor(b/2))*1.8
    let b = floor(b/2)
    if k = 0
      alter vt0 dc = v
    end
    if k = 1
      alter vt1 dc = v
    end
    if k = 2
      alter vt2 dc = v
    end
    if k = 3
      alter vt3 dc = v
    end
    if k = 4
      alter vt4 dc = v
    end
    if k = 5
      alter vt5 dc = v
    end
    let k = k + 1
  end
  resume
end
let vh = 0.5*v(vdd)[0]
* ---- untrimmed (code 32): one I period from the first I rise after 45 ns
meas tran r_i when v(yi)=$&vh rise=1 td=45n
meas tran r_q when v(yq)=$&vh rise=1 td=$&r_i
meas tran r_ib when v(yib)=$&vh rise=1 td=$&r_q
meas tran r_qb when v(yqb)=$&vh rise=1 td=$&r_ib
meas tran r_i2 when v(yi)=$&vh rise=1 td=$&r_qb
meas tran f_i when v(yi)=$&vh fall=1 td=$&r_i
meas tran f_q when v(yq)=$&vh fall=1 td=$&r_q
meas tran f_ib when v(yib)=$&vh fall=1 td=$&r_ib
meas tran f_qb when v(yqb)=$&vh fall=1 td=$&r_qb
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
* ---- trimmed: one I period from the first I rise after 335 ns
meas tran t_i when v(yi)=$&vh rise=1 td=335n
meas tran t_q when v(yq)=$&vh rise=1 td=$&t_i
meas tran t_ib when v(yib)=$&vh rise=1 td=$&t_q
meas tran t_qb when v(yqb)=$&vh rise=1 td=$&t_ib
meas tran t_i2 when v(yi)=$&vh rise=1 td=$&t_qb
let tp2 = t_i2 - t_i
let g = vector(4)
let g[0] = abs((t_q - t_i)/tp2*360 - 90)
let g[1] = abs((t_ib - t_q)/tp2*360 - 90)
let g[2] = abs((t_qb - t_ib)/tp2*360 - 90)
let g[3] = abs((t_i2 - t_qb)/tp2*360 - 90)
let quad_err_deg = vecmax(g)
let trim_code = code
echo "quad_raw_deg = $&quad_raw_deg"
echo "duty_err_pct = $&duty_err_pct"
echo "quad_err_deg = $&quad_err_deg"
echo "trim_code = $&trim_code"
.endc
.end
