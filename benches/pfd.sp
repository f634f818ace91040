lepus-quad pfd bench
* ----------------------------------------------------------------------
* pfd.sp  PFD transfer, delays, reset, wide and current
* ----------------------------------------------------------------------

Vdd   vdd   0 {vdd}
Vdd0  vdd0  0 {vdd}                             $ the swept instance's own supply, for its current
Vrstb rstb  0 PWL(0 0 0.5n 0 0.6n {vdd})

* ---- reference: 50 ohm, 300 ps 10-90 % edges
* A 375 ps linear ramp; its 50 % point is at 3.1875 ns.
Vref refsrc 0 PULSE(0 {vdd} 3n 375p 375p 9.625n 20n)
Rr   refsrc ref  50
Rrr  refsrc refr 50

* ---- swept instance
* fb has lq_ndiv's 60 ps ramps; the loop moves its delay, 3.1575 ns at zero offset.
Vfb fb 0 PULSE(0 {vdd} 3.1575n 60p 60p 9.94n 20n)
X   vdd0 0 rstb ref fb up upb dn dnb wide lq_pfd
Cu  up   0 10f                                  $ the pump's switch gates
Cub upb  0 10f
Cd  dn   0 10f
Cdb dnb  0 10f
Cw  wide 0 2f                                   $ the logic's input

* ---- held in reset, ref leading by 1 ns
Vfbr fbr 0 PULSE(0 {vdd} 4.1575n 60p 60p 9.94n 20n)
Xr   vdd 0 0 refr fbr upr upbr dnr dnbr wider lq_pfd
Cur  upr   0 10f
Cubr upbr  0 10f
Cdr  dnr   0 10f
Cdbr dnbr  0 10f
Cwr  wider 0 2f

.control
op
let vs = v(vdd)
set vs = "$&vs"
set werr = 0
set cerr = 0
set dz = 0
set wthr = 1
set wshort = 0
set wmin = 1
set rok = 1

* ---- one transient an offset at the pins (positive: ref leads)
* Everything is measured on the first ref edge, in the window 1 to 16 ns. Offsets are taken at
* the flops' clocks (refs, fbs), so the input stages' own offset stays apart.
foreach off -2.0 -1.2 -1.0 -0.5 -0.05 -0.02 0 0.02 0.05 0.5 0.7 0.8 0.9 1.0 1.1 1.2 1.4 2.0
  let delay = 3.1575e-9 + $off*1e-9
  alter @Vfb[pulse] = [ 0 $vs $&delay 60p 60p 9.94n 20n ]
  tran 1p 16n 0 10p
  let vh = $vs/2
  meas tran au   integ v(up)   from=1n to=16n > /dev/null
  meas tran ad   integ v(dn)   from=1n to=16n > /dev/null
  meas tran aw   integ v(wide) from=1n to=16n > /dev/null
  meas tran mw   max   v(wide) from=1n to=16n > /dev/null
  meas tran tr   when v(x.refs)=vh rise=1 td=1n > /dev/null
  meas tran tf   when v(x.fbs)=vh  rise=1 td=1n > /dev/null
  meas tran wu   trig v(up) val=vh rise=1 td=1n targ v(up) val=vh fall=1 td=1n > /dev/null
  meas tran wd   trig v(dn) val=vh rise=1 td=1n targ v(dn) val=vh fall=1 td=1n > /dev/null
  let cu = au/$vs
  let cd = ad/$vs
  let ww = aw/$vs
  let of = tf - tr
  let er = abs((wu - wd) - of)
  let ec = abs((cu - cd) - of)
  let pin = abs($off)

  * transfer errors within +-1 ns at the pins
  if pin le 1.0
    let w = $werr
    if er gt w
      set werr = "$&er"
    end
    let w = $cerr
    if ec gt w
      set cerr = "$&ec"
    end
  end

  * dead zone: a 20 or 50 ps offset giving less than half its width
  if (pin gt 0) and (pin lt 0.1)
    let w = $dz
    if (abs(wu - wd) lt 0.5*abs(of)) and (abs(of) gt w)
      let dzn = abs(of)
      set dz = "$&dzn"
    end
  end

  * wide: shortest width that fired it, longest that did not
  let wl = wu
  if wd gt wl
    let wl = wd
  end
  if mw gt vh
    let w = $wthr
    if wl lt w
      set wthr = "$&wl"
    end
    let w = $wmin
    if ww lt w
      set wmin = "$&ww"
    end
  else
    let w = $wshort
    if wl gt w
      set wshort = "$&wl"
    end
  end

  * zero offset: reset delay, peaks, input delays, current
  if pin eq 0
    let rd = cu
    if cd lt rd
      let rd = cd
    end
    meas tran pu  max v(up) from=1n to=16n > /dev/null
    meas tran pd  max v(dn) from=1n to=16n > /dev/null
    meas tran tpr when v(ref)=vh rise=1 td=1n > /dev/null
    meas tran tpf when v(fb)=vh  rise=1 td=1n > /dev/null
    meas tran iav avg i(Vdd0) from=1n to=16n > /dev/null
    let pk = pu
    if pd lt pk
      let pk = pd
    end
    let f_reset_delay_ps  = rd*1e12
    let f_peak_pct        = pk/$vs*100
    let f_ref_in_delay_ps = (tr - tpr)*1e12
    let f_fb_in_delay_ps  = (tf - tpf)*1e12
    let f_in_offset_ps    = f_ref_in_delay_ps - f_fb_in_delay_ps
    let f_current_ua      = -iav*1e6
    set reset_delay_ps  = "$&f_reset_delay_ps"
    set peak_pct        = "$&f_peak_pct"
    set ref_in_delay_ps = "$&f_ref_in_delay_ps"
    set fb_in_delay_ps  = "$&f_fb_in_delay_ps"
    set in_offset_ps    = "$&f_in_offset_ps"
    set current_ua      = "$&f_current_ua"

    * the reset instance: up, dn, wide low and upb, dnb high through edges on both inputs
    meas tran r1 max v(upr)   > /dev/null
    meas tran r2 max v(dnr)   > /dev/null
    meas tran r3 max v(wider) > /dev/null
    meas tran r4 min v(upbr)  > /dev/null
    meas tran r5 min v(dnbr)  > /dev/null
    if (r1 gt 0.1*$vs) or (r2 gt 0.1*$vs) or (r3 gt 0.1*$vs) or (r4 lt 0.9*$vs) or (r5 lt 0.9*$vs)
      set rok = 0
    end
  end

  * skew of up against upb (ref leading 1 ns) and of dn against dnb (fb leading 1 ns)
  if $off eq 1.0
    meas tran s1 when v(up)=vh  rise=1 td=1n > /dev/null
    meas tran s2 when v(upb)=vh fall=1 td=1n > /dev/null
    meas tran s3 when v(up)=vh  fall=1 td=1n > /dev/null
    meas tran s4 when v(upb)=vh rise=1 td=1n > /dev/null
    let sk = abs(s1 - s2)
    if abs(s3 - s4) gt sk
      let sk = abs(s3 - s4)
    end
    set skup = "$&sk"
  end
  if $off eq -1.0
    meas tran s5 when v(dn)=vh  rise=1 td=1n > /dev/null
    meas tran s6 when v(dnb)=vh fall=1 td=1n > /dev/null
    meas tran s7 when v(dn)=vh  fall=1 td=1n > /dev/null
    meas tran s8 when v(dnb)=vh rise=1 td=1n > /dev/null
    let sk = abs(s5 - s6)
    if abs(s7 - s8) gt sk
      let sk = abs(s7 - s8)
    end
    set skdn = "$&sk"
  end

  * the transfer, one line an offset (not a figure)
  let p1 = of*1e12
  let p2 = wu*1e12
  let p3 = wd*1e12
  let p4 = ww*1e12
  let p5 = cu*1e12
  let p6 = cd*1e12
  echo "offset_pin $off ns: at flops $&p1 ps, up $&p2 ps, dn $&p3 ps (areas $&p5, $&p6 ps), wide $&p4 ps, wide peak $&mw V"
end

* ---- figures
let f = $werr*1e12
echo "width_err_ps = $&f"
let f = $cerr*1e12
echo "charge_err_ps = $&f"
let f = $dz*1e12
echo "deadzone_ps = $&f"
echo "reset_delay_ps = $reset_delay_ps"
echo "peak_pct = $peak_pct"
echo "ref_in_delay_ps = $ref_in_delay_ps"
echo "fb_in_delay_ps = $fb_in_delay_ps"
echo "in_offset_ps = $in_offset_ps"
let f = $skup
if $skdn gt f
  let f = $skdn
end
let f = f*1e12
echo "skew_ps = $&f"
let f = $wthr*1e9
echo "wide_threshold_ns = $&f"
let f = $wshort*1e9
echo "wide_short_ns = $&f"
let f = $wmin*1e9
echo "wide_min_ns = $&f"
echo "rst_ok = $rok"
echo "current_ua = $current_ua"
.endc
.end
