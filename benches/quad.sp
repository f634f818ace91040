lepus-quad quad bench
* ----------------------------------------------------------------------
* quad.sp  quadrature and duty at the loaded outputs, binary trim
* ----------------------------------------------------------------------
vdd vdd 0 {vdd}

* ---- ring stage node at 2 f_i_mhz
* Edges of a third of a period (10-90 %), as the ring's last stage node gives.
.param tring={1/(2*f_i_mhz*1e6)}
.param tedge={0.4*tring}
.param thigh={tring*duty_in_pct/100}
vn3 n3 0 pulse(0 {vdd} 0.3n {tedge} {tedge} {thigh-tedge} {tring})
* parameters for the .control script
vpduty pduty 0 {duty_in_pct}
vpring pring 0 {tring}
vpedge pedge 0 {tedge}
vppw   ppw   0 {thigh-tedge}
* steps of up to 1/83 of a ring period: 10 ps with I at 600 MHz, 20 ps at 300
.csparam tstep={6e-9/f_i_mhz}

* ---- the ring's output stage, copied from cells/lq_ring.spice with the same sizes
xpo1 o1  n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xno1 o1  n3 0   0   sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xpo2 osc o1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xno2 osc o1 0   0   sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
* prescaler input and wiring: the ring bench's 15 fF at osc less lq_duty's input
cosc osc 0 10f

* ---- bias
xbias vdd 0 vdd ib_cp ib_ring ib vpark 0 0 lq_bias
vcp ib_cp 0 0.7
vring ib_ring 0 0.7

* ---- trim pins: t[5:0] from the search, t6 below a 900 MHz ring
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}
vt6 t6 0 {f_i_mhz < 450 ? vdd : 0}
vrst rstb 0 pwl(0 0 2n 0 2.05n {vdd})

* ---- quadrature path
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
* the detector's filters start at mid-supply, where quadrature leaves them
.ic v(xqd.mp1)={vdd/2} v(xqd.mp2)={vdd/2} v(xp)={vdd/2} v(xqd.mn1)={vdd/2} v(xqd.mn2)={vdd/2} v(xn)={vdd/2}

* ---- comparator, clocked at 50, 99, ... 295 ns (decisions for bits 5..0)
vclk clk 0 pulse(0 {vdd} 50n 50p 50p 5n 49n)
xcmp vdd 0 clk xp xn dec lq_cmp
cdec dec 0 10f

* KLU: 11 % less time than Sparse 1.3 here, the same figures (no .noise in this deck: KLU has none)
.options klu

.control
set num_threads=1
save v(vdd) v(ppw) v(pduty) v(pring) v(pedge) v(osc) v(yi) v(yq) v(yib) v(yqb) v(dec)
let ts = tstep
let vsup = 0
let th = 0
let pw = 0

* ---- osc duty set to duty_in_pct: two short runs correct vn3's high time
* Each run is a plot of its own, so what carries over lives in the const plot.
let pass = 0
while pass < 2
  tran $&const.ts 12n
  let const.vsup = v(vdd)[0]
  let const.th = 0.5*v(vdd)[0]
  if pass = 0
    let const.pw = v(ppw)[0]
  end
  let din = v(pduty)[0]
  let tring = v(pring)[0]
  let tedge = v(pedge)[0]
  let vh = const.th
  meas tran o_r1 when v(osc)=$&vh rise=3
  meas tran o_f1 when v(osc)=$&vh fall=1 td=$&o_r1
  meas tran o_r2 when v(osc)=$&vh rise=1 td=$&o_f1
  let tper = o_r2 - o_r1
  let const.pw = const.pw + (din/100 - (o_f1 - o_r1)/tper)*tper
  let pwx = const.pw
  let vsx = const.vsup
  alter @vn3[pulse] = [ 0 $&vsx 0.3n $&tedge $&tedge $&pwx $&tring ]
  let const.pass = const.pass + 1
end
setplot const

* ---- binary search of t[5:0] from the comparator, mid-scale first
* A high dec (Q lags I by more than 90 degrees) clears the trial bit, as lq_qtrim does.
let code = 32
let bit = 5
* Each decision is read 4 ns after its clock edge (at ss the comparator takes over 1 ns), and
* the detector has 45 ns to settle at the new code before the next one.
stop when time = 54n
stop when time = 103n
stop when time = 152n
stop when time = 201n
stop when time = 250n
stop when time = 299n
tran $&ts 343n
while bit >= 0
  let n = length(v(dec))
  let dv = v(dec)[n-1]
  if dv > th
    let code = code - 2^bit
  end
  let bit = bit - 1
  if bit >= 0
    let code = code + 2^bit
  end
  let b = code
  let k = 0
  while k < 6
    let lv = (b - 2*floor(b/2))*vsup
    let b = floor(b/2)
    if k = 0
      alter vt0 dc = lv
    end
    if k = 1
      alter vt1 dc = lv
    end
    if k = 2
      alter vt2 dc = lv
    end
    if k = 3
      alter vt3 dc = lv
    end
    if k = 4
      alter vt4 dc = lv
    end
    if k = 5
      alter vt5 dc = lv
    end
    let k = k + 1
  end
  resume
end

* ---- osc duty over one ring period after 45 ns
meas tran d_r when v(osc)=$&th rise=1 td=45n
meas tran d_f when v(osc)=$&th fall=1 td=$&d_r
meas tran d_r2 when v(osc)=$&th rise=1 td=$&d_f
let duty_osc_pct = (d_f - d_r)/(d_r2 - d_r)*100

* ---- untrimmed (code 32): one I period from the first I rise after 45 ns
meas tran r_i when v(yi)=$&th rise=1 td=45n
meas tran r_q when v(yq)=$&th rise=1 td=$&r_i
meas tran r_ib when v(yib)=$&th rise=1 td=$&r_q
meas tran r_qb when v(yqb)=$&th rise=1 td=$&r_ib
meas tran r_i2 when v(yi)=$&th rise=1 td=$&r_qb
meas tran f_i when v(yi)=$&th fall=1 td=$&r_i
meas tran f_q when v(yq)=$&th fall=1 td=$&r_q
meas tran f_ib when v(yib)=$&th fall=1 td=$&r_ib
meas tran f_qb when v(yqb)=$&th fall=1 td=$&r_qb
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

* ---- trimmed: one I period from the first I rise after 331 ns
meas tran t_i when v(yi)=$&th rise=1 td=331n
meas tran t_q when v(yq)=$&th rise=1 td=$&t_i
meas tran t_ib when v(yib)=$&th rise=1 td=$&t_q
meas tran t_qb when v(yqb)=$&th rise=1 td=$&t_ib
meas tran t_i2 when v(yi)=$&th rise=1 td=$&t_qb
let tp2 = t_i2 - t_i
let g = vector(4)
let g[0] = abs((t_q - t_i)/tp2*360 - 90)
let g[1] = abs((t_ib - t_q)/tp2*360 - 90)
let g[2] = abs((t_qb - t_ib)/tp2*360 - 90)
let g[3] = abs((t_i2 - t_qb)/tp2*360 - 90)
let quad_err_deg = vecmax(g)
let trim_code = code
echo "duty_osc_pct = $&duty_osc_pct"
echo "quad_raw_deg = $&quad_raw_deg"
echo "duty_err_pct = $&duty_err_pct"
echo "quad_err_deg = $&quad_err_deg"
echo "trim_code = $&trim_code"
.endc
.end
