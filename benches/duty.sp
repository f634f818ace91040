lepus-quad duty bench
* ----------------------------------------------------------------------
* duty.sp  duty trim range, step, skew and power
* ----------------------------------------------------------------------
* ---- two copies on an ideal 20 uA ib
* Ring-shaped clocks, rail to rail with 60 ps edges and 50 % duty: copy H at a 1200 MHz ring
* (t6 = 0), copy L at a 600 MHz ring (t6 = 1), as the logic sets t6. Both take the same code.
vddh vddh 0 {vdd}
vddl vddl 0 {vdd}
ibh vddh ibh 20u
ibl vddl ibl 20u
voh osch 0 pulse(0 {vdd} 0.1n 60p 60p {416.667p-60p} 833.333p)
vol oscl 0 pulse(0 {vdd} 0.1n 60p 60p {833.333p-60p} 1666.667p)
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}
vt6l t6l 0 {vdd}
xh vddh 0 osch ibh t0 t1 t2 t3 t4 t5 0 ckh ckbh lq_duty
xl vddl 0 oscl ibl t0 t1 t2 t3 t4 t5 t6l ckl ckbl lq_duty
* lq_div2's clock loads
c1 ckh 0 20f
c2 ckbh 0 20f
c3 ckl 0 20f
c4 ckbl 0 20f
.tran 2p 9.5n
.control
set num_threads=1
* trim levels at this corner's supply
let vs = @vddh[dc]

* ---- ck duty a code
* the binary carries and both ends; ck's duty from 0.5 vdd crossings, the cycle after 6 ns
let codes = vector(11)
compose codes values 0 1 15 16 31 32 33 47 48 62 63
let dh = vector(11)
let dl = vector(11)
let vd = 0
let skew_ps = vector(1)
let power_uw = vector(1)
let k = 0
while k < 11
  let c = codes[k]
  let b = c
  let bit = 0
  while bit < 6
    let v = (b - 2*floor(b/2))
    let b = floor(b/2)
    if bit = 0
      alter vt0 dc = v*vs
    end
    if bit = 1
      alter vt1 dc = v*vs
    end
    if bit = 2
      alter vt2 dc = v*vs
    end
    if bit = 3
      alter vt3 dc = v*vs
    end
    if bit = 4
      alter vt4 dc = v*vs
    end
    if bit = 5
      alter vt5 dc = v*vs
    end
    let bit = bit + 1
  end
  run
  let vd = v(vddh)[0]
  let vh = 0.5*vd
  meas tran h_r when v(ckh)=$&vh rise=1 td=6n
  meas tran h_f when v(ckh)=$&vh fall=1 td=$&h_r
  meas tran h_r2 when v(ckh)=$&vh rise=1 td=$&h_f
  meas tran l_r when v(ckl)=$&vh rise=1 td=6n
  meas tran l_f when v(ckl)=$&vh fall=1 td=$&l_r
  meas tran l_r2 when v(ckl)=$&vh rise=1 td=$&l_f
  let dh[k] = (h_f - h_r)/(h_r2 - h_r)*100
  let dl[k] = (l_f - l_r)/(l_r2 - l_r)*100
* skew of ck against ckb, both edges, and copy H's power with ib's, at code 32
  if k = 5
    meas tran s_r when v(ckh)=$&vh rise=1 td=6n
    meas tran s_rb when v(ckbh)=$&vh fall=1 td=5.9n
    meas tran s_f when v(ckh)=$&vh fall=1 td=$&s_r
    meas tran s_fb when v(ckbh)=$&vh rise=1 td=$&s_rb
    let sk1 = abs(s_r - s_rb)
    let sk2 = abs(s_f - s_fb)
    let skew_ps[0] = (sk1 + sk2 + abs(sk1 - sk2))/2*1e12
    meas tran p_i avg i(vddh) from=6n to=9.333n
    let power_uw[0] = -p_i*vd*1e6
  end
  let k = k + 1
end

* ---- reach: duty(0) - duty(32) and duty(63) - duty(32), the least of the four
let range_lo_pct_1200 = dh[0] - dh[5]
let range_hi_pct_1200 = dh[10] - dh[5]
let range_lo_pct_600 = dl[0] - dl[5]
let range_hi_pct_600 = dl[10] - dl[5]
let rr = vector(4)
let rr[0] = abs(range_lo_pct_1200)
let rr[1] = abs(range_hi_pct_1200)
let rr[2] = abs(range_lo_pct_600)
let rr[3] = abs(range_hi_pct_600)
let range_pct = vecmin(rr)

* ---- step: the largest single-code step at either frequency
let sh = vector(6)
let sl = vector(6)
compose pairs values 0 2 4 5 7 9
let j = 0
while j < 6
  let a = pairs[j]
  let sh[j] = abs(dh[a+1] - dh[a])
  let sl[j] = abs(dl[a+1] - dl[a])
  let j = j + 1
end
let step_pct_1200 = vecmax(sh)
let step_pct_600 = vecmax(sl)
let step_pct = (step_pct_1200 + step_pct_600 + abs(step_pct_1200 - step_pct_600))/2
let duty32_pct_1200 = dh[5]
let duty32_pct_600 = dl[5]

* ---- figures
echo "range_lo_pct_1200 = $&range_lo_pct_1200"
echo "range_hi_pct_1200 = $&range_hi_pct_1200"
echo "range_lo_pct_600 = $&range_lo_pct_600"
echo "range_hi_pct_600 = $&range_hi_pct_600"
echo "range_pct = $&range_pct"
echo "step_pct_1200 = $&step_pct_1200"
echo "step_pct_600 = $&step_pct_600"
echo "step_pct = $&step_pct"
echo "duty32_pct_1200 = $&duty32_pct_1200"
echo "duty32_pct_600 = $&duty32_pct_600"
echo "skew_ps = $&skew_ps"
echo "power_uw = $&power_uw"
print dh dl
.endc
.end
