lepus-quad cp bench
* ----------------------------------------------------------------------
* cp.sp  pump currents, trim, mismatch and charge
* ----------------------------------------------------------------------

Vdd vdd 0 {vdd}

* ---- static currents: one pump pushing, one pulling, vctl held
* Each pump gets lq_bias's nominal 20 uA from an ideal source; the other
* branch of each pair steers into the pump's own buffer.
XU   vdd 0 vdd 0   0 vdd ibu t0 t1 t2 t3 0 vpa vcu vcu lq_cp
XD   vdd 0 0   vdd vdd 0 ibd t0 t1 t2 t3 0 vpa vcd vcd lq_cp
Ibu  vdd ibu 20u
Ibd  vdd ibd 20u
Vpa  vpa 0   {vdd/2}
Vcc  vcc 0   0.9
Vmu  vcu vcc 0                                  $ ammeter: UP current
Vmd  vcd vcc 0                                  $ ammeter: DN current, negative
Vt0  t0  0   0
Vt1  t1  0   0
Vt2  t2  0   0
Vt3  t3  0   {vdd}                              $ itrim = 8

* ---- net charge of equal pulses
* Simultaneous 200 ps up and dn pulses every 20 ns into vctl held at 0.9 V.
XQ   vdd 0 upq upbq dnq dnbq ibq 0 0 0 vdd 0 vpq vcq vcq lq_cp
Ibq  vdd ibq 20u
Vpq  vpq 0   {vdd/2}
Vcq  vcq 0   0.9
Vupq  upq  0 pulse(0 {vdd} 10n 50p 50p 150p 20n)
Vupbq upbq 0 pulse({vdd} 0 10n 50p 50p 150p 20n)
Vdnq  dnq  0 pulse(0 {vdd} 10n 50p 50p 150p 20n)
Vdnbq dnbq 0 pulse({vdd} 0 10n 50p 50p 150p 20n)

.control
op
let vs = v(vdd)
set vs = "$&vs"

* ---- up and down currents over vctl, every itrim
* mismatch_pct is the worst |up - dn| / mean over vctl 0.5 to 1.3 V and all 16 codes.
set worst = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let k = $code
  let v0 = $vs*(k - 2*floor(k/2))
  let v1 = $vs*(floor(k/2) - 2*floor(k/4))
  let v2 = $vs*(floor(k/4) - 2*floor(k/8))
  let v3 = $vs*floor(k/8)
  alter Vt0 dc = $&v0
  alter Vt1 dc = $&v1
  alter Vt2 dc = $&v2
  alter Vt3 dc = $&v3
  dc Vcc 0.5 1.3 0.1
  let iup = i(Vmu)
  let idn = -i(Vmd)
  let mis = vecmax(200*abs(iup - idn)/(iup + idn))
  let up9 = iup[4]*1e6
  let dn9 = idn[4]*1e6
  set up$code = "$&up9"
  set dn$code = "$&dn9"
  let w = $worst
  if mis gt w
    set worst = "$&mis"
  end
end
echo "icp_up_ua = $up8"
echo "icp_dn_ua = $dn8"
echo "mismatch_pct = $worst"

* ---- trim: UP current at 0.9 V against (8 + itrim)/16
* trim_err_pct is the worst |I(k)/I(8) - (8 + k)/16| over (8 + k)/16, in %.
compose itr values $up0 $up1 $up2 $up3 $up4 $up5 $up6 $up7 $up8 $up9 $up10 $up11 $up12 $up13 $up14 $up15
let ideal = (8 + vector(16))/16
let terr = 100*vecmax(abs(itr/itr[8] - ideal)/ideal)
let imin = itr[0]
let imax = itr[15]
echo "icp_min_ua = $&imin"
echo "icp_max_ua = $&imax"
echo "trim_err_pct = $&terr"

* ---- net charge of equal pulses
* qnet_fc: net charge a cycle into vctl over cycles 6 to 15 (15 ps steps read ~5 % high against
* 5 ps); qnet_offset_ps is that charge over 100 uA, the static phase offset that cancels it.
tran 0.2n 310n 0 15p
let idx = vector(length(time))
let qrun = integ(i(Vcq))
let i100 = vecmax((time le 100n)*idx)
let i300 = vecmax((time le 300n)*idx)
let qn = (qrun[i300] - qrun[i100])/10*1e15
let qoff = qn*1e-15/100u*1e12
echo "qnet_fc = $&qn"
echo "qnet_offset_ps = $&qoff"
.endc
.end
