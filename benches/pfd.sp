lq_pfd bench: up/dn widths against the ref-fb offset, input-stage delays, reset delay, wide, rstb
* What is measured and how
*  - One lq_pfd instance per ref-fb offset, all in one transient (offsets at the pins, -2 to +2 ns;
*    positive: ref leads). ref comes from an ideal 0-vdd source with 300 ps 10-90 % edges (375 ps
*    linear ramp) through 50 ohm, 50 MHz; fb from an ideal source with 60 ps ramps, as lq_ndiv's
*    output. Each up, upb, dn, dnb carries 10 fF (the pump's switch gates), wide 2 fF.
*  - rstb rises at 0.5 ns; the first ref edge comes at 3 ns, and everything is measured on it, in
*    the window 1-16 ns (the next edge would come at 23 ns).
*  - up and dn widths are taken at their 50 % crossings; their areas over vdd in the window (the
*    charge the pump sees) are compared too. The offset that the widths are compared with is the one at
*    the flops' clocks (refs, fbs, 50 % crossings), so the input stages' offset is apart.
*  Figures: width_err_ps = worst |(wup - wdn) - offset at the flops| for pin offsets within +-1 ns;
*    charge_err_ps = the same with the areas;
*    deadzone_ps = largest tested offset (20, 50 ps) where |wup - wdn| < half the offset, else 0;
*    reset_delay_ps = the smaller of the up, dn areas at zero offset; peak_pct = lowest peak of up and dn
*    there, % of vdd; ref_in_delay_ps / fb_in_delay_ps = pin 50 % to refs / fbs 50 % (rising, zero
*    offset instance); in_offset_ps = their difference (pins' 50 % points aligned);
*    skew_ps = worst |up - upb| and |dn - dnb| crossing difference (ref leads 1 ns, both edges);
*    wide_threshold_ns = the shortest up/dn width (50 %) among the instances where wide fired;
*    wide_short_ns = the longest width where it did not (the threshold lies between);
*    wide_min_ns = the shortest wide pulse (area) that occurred; rst_ok = 1 when an instance held
*    in reset (rstb = 0) with edges on both inputs keeps up, dn, wide below 10 % and upb, dnb
*    above 90 % of vdd; current_ua = the zero-offset instance's mean supply current at 50 MHz
*    with its 10 fF loads.

Vdd vdd 0 {vdd}
Vdd0 vdd0 0 {vdd}
Vrstb rstb 0 PWL(0 0 0.5n 0 0.6n {vdd})
Vref refsrc 0 PULSE(0 {vdd} 3n 375p 375p 9.625n 20n)
* ref 50 % point: 3 ns + 187.5 ps; fb 50 % point: its delay + 30 ps
* offset -2.00 ns
Rr0 refsrc ref0 50
Vfb0 fb0 0 PULSE(0 {vdd} 1.1575n 60p 60p 9.94n 20n)
X0 vdd 0 rstb ref0 fb0 up0 upb0 dn0 dnb0 wide0 lq_pfd
Cu0 up0 0 10f
Cub0 upb0 0 10f
Cd0 dn0 0 10f
Cdb0 dnb0 0 10f
Cw0 wide0 0 2f
* offset -1.20 ns
Rr1 refsrc ref1 50
Vfb1 fb1 0 PULSE(0 {vdd} 1.9575n 60p 60p 9.94n 20n)
X1 vdd 0 rstb ref1 fb1 up1 upb1 dn1 dnb1 wide1 lq_pfd
Cu1 up1 0 10f
Cub1 upb1 0 10f
Cd1 dn1 0 10f
Cdb1 dnb1 0 10f
Cw1 wide1 0 2f
* offset -1.00 ns
Rr2 refsrc ref2 50
Vfb2 fb2 0 PULSE(0 {vdd} 2.1575n 60p 60p 9.94n 20n)
X2 vdd 0 rstb ref2 fb2 up2 upb2 dn2 dnb2 wide2 lq_pfd
Cu2 up2 0 10f
Cub2 upb2 0 10f
Cd2 dn2 0 10f
Cdb2 dnb2 0 10f
Cw2 wide2 0 2f
* offset -0.50 ns
Rr3 refsrc ref3 50
Vfb3 fb3 0 PULSE(0 {vdd} 2.6575n 60p 60p 9.94n 20n)
X3 vdd 0 rstb ref3 fb3 up3 upb3 dn3 dnb3 wide3 lq_pfd
Cu3 up3 0 10f
Cub3 upb3 0 10f
Cd3 dn3 0 10f
Cdb3 dnb3 0 10f
Cw3 wide3 0 2f
* offset -0.05 ns
Rr4 refsrc ref4 50
Vfb4 fb4 0 PULSE(0 {vdd} 3.1075n 60p 60p 9.94n 20n)
X4 vdd 0 rstb ref4 fb4 up4 upb4 dn4 dnb4 wide4 lq_pfd
Cu4 up4 0 10f
Cub4 upb4 0 10f
Cd4 dn4 0 10f
Cdb4 dnb4 0 10f
Cw4 wide4 0 2f
* offset -0.02 ns
Rr5 refsrc ref5 50
Vfb5 fb5 0 PULSE(0 {vdd} 3.1375n 60p 60p 9.94n 20n)
X5 vdd 0 rstb ref5 fb5 up5 upb5 dn5 dnb5 wide5 lq_pfd
Cu5 up5 0 10f
Cub5 upb5 0 10f
Cd5 dn5 0 10f
Cdb5 dnb5 0 10f
Cw5 wide5 0 2f
* offset +0.00 ns
Rr6 refsrc ref6 50
Vfb6 fb6 0 PULSE(0 {vdd} 3.1575n 60p 60p 9.94n 20n)
X6 vdd0 0 rstb ref6 fb6 up6 upb6 dn6 dnb6 wide6 lq_pfd
Cu6 up6 0 10f
Cub6 upb6 0 10f
Cd6 dn6 0 10f
Cdb6 dnb6 0 10f
Cw6 wide6 0 2f
* offset +0.02 ns
Rr7 refsrc ref7 50
Vfb7 fb7 0 PULSE(0 {vdd} 3.1775n 60p 60p 9.94n 20n)
X7 vdd 0 rstb ref7 fb7 up7 upb7 dn7 dnb7 wide7 lq_pfd
Cu7 up7 0 10f
Cub7 upb7 0 10f
Cd7 dn7 0 10f
Cdb7 dnb7 0 10f
Cw7 wide7 0 2f
* offset +0.05 ns
Rr8 refsrc ref8 50
Vfb8 fb8 0 PULSE(0 {vdd} 3.2075n 60p 60p 9.94n 20n)
X8 vdd 0 rstb ref8 fb8 up8 upb8 dn8 dnb8 wide8 lq_pfd
Cu8 up8 0 10f
Cub8 upb8 0 10f
Cd8 dn8 0 10f
Cdb8 dnb8 0 10f
Cw8 wide8 0 2f
* offset +0.50 ns
Rr9 refsrc ref9 50
Vfb9 fb9 0 PULSE(0 {vdd} 3.6575n 60p 60p 9.94n 20n)
X9 vdd 0 rstb ref9 fb9 up9 upb9 dn9 dnb9 wide9 lq_pfd
Cu9 up9 0 10f
Cub9 upb9 0 10f
Cd9 dn9 0 10f
Cdb9 dnb9 0 10f
Cw9 wide9 0 2f
* offset +0.70 ns
Rr10 refsrc ref10 50
Vfb10 fb10 0 PULSE(0 {vdd} 3.8575n 60p 60p 9.94n 20n)
X10 vdd 0 rstb ref10 fb10 up10 upb10 dn10 dnb10 wide10 lq_pfd
Cu10 up10 0 10f
Cub10 upb10 0 10f
Cd10 dn10 0 10f
Cdb10 dnb10 0 10f
Cw10 wide10 0 2f
* offset +0.80 ns
Rr11 refsrc ref11 50
Vfb11 fb11 0 PULSE(0 {vdd} 3.9575n 60p 60p 9.94n 20n)
X11 vdd 0 rstb ref11 fb11 up11 upb11 dn11 dnb11 wide11 lq_pfd
Cu11 up11 0 10f
Cub11 upb11 0 10f
Cd11 dn11 0 10f
Cdb11 dnb11 0 10f
Cw11 wide11 0 2f
* offset +0.90 ns
Rr12 refsrc ref12 50
Vfb12 fb12 0 PULSE(0 {vdd} 4.0575n 60p 60p 9.94n 20n)
X12 vdd 0 rstb ref12 fb12 up12 upb12 dn12 dnb12 wide12 lq_pfd
Cu12 up12 0 10f
Cub12 upb12 0 10f
Cd12 dn12 0 10f
Cdb12 dnb12 0 10f
Cw12 wide12 0 2f
* offset +1.00 ns
Rr13 refsrc ref13 50
Vfb13 fb13 0 PULSE(0 {vdd} 4.1575n 60p 60p 9.94n 20n)
X13 vdd 0 rstb ref13 fb13 up13 upb13 dn13 dnb13 wide13 lq_pfd
Cu13 up13 0 10f
Cub13 upb13 0 10f
Cd13 dn13 0 10f
Cdb13 dnb13 0 10f
Cw13 wide13 0 2f
* offset +1.10 ns
Rr14 refsrc ref14 50
Vfb14 fb14 0 PULSE(0 {vdd} 4.2575n 60p 60p 9.94n 20n)
X14 vdd 0 rstb ref14 fb14 up14 upb14 dn14 dnb14 wide14 lq_pfd
Cu14 up14 0 10f
Cub14 upb14 0 10f
Cd14 dn14 0 10f
Cdb14 dnb14 0 10f
Cw14 wide14 0 2f
* offset +1.20 ns
Rr15 refsrc ref15 50
Vfb15 fb15 0 PULSE(0 {vdd} 4.3575n 60p 60p 9.94n 20n)
X15 vdd 0 rstb ref15 fb15 up15 upb15 dn15 dnb15 wide15 lq_pfd
Cu15 up15 0 10f
Cub15 upb15 0 10f
Cd15 dn15 0 10f
Cdb15 dnb15 0 10f
Cw15 wide15 0 2f
* offset +1.40 ns
Rr16 refsrc ref16 50
Vfb16 fb16 0 PULSE(0 {vdd} 4.5575n 60p 60p 9.94n 20n)
X16 vdd 0 rstb ref16 fb16 up16 upb16 dn16 dnb16 wide16 lq_pfd
Cu16 up16 0 10f
Cub16 upb16 0 10f
Cd16 dn16 0 10f
Cdb16 dnb16 0 10f
Cw16 wide16 0 2f
* offset +2.00 ns
Rr17 refsrc ref17 50
Vfb17 fb17 0 PULSE(0 {vdd} 5.1575n 60p 60p 9.94n 20n)
X17 vdd 0 rstb ref17 fb17 up17 upb17 dn17 dnb17 wide17 lq_pfd
Cu17 up17 0 10f
Cub17 upb17 0 10f
Cd17 dn17 0 10f
Cdb17 dnb17 0 10f
Cw17 wide17 0 2f
* held in reset: rstb = 0, ref leads fb by 1 ns
Rrr refsrc refr 50
Vfbr fbr 0 PULSE(0 {vdd} 4.1575n 60p 60p 9.94n 20n)
Xr vdd 0 0 refr fbr upr upbr dnr dnbr wider lq_pfd
Cur upr 0 10f
Cubr upbr 0 10f
Cdr dnr 0 10f
Cdbr dnbr 0 10f
Cwr wider 0 2f

.tran 1p 16n 0 10p
.control
set num_threads=1
run
let vdd = mean(v(vdd))
let vh = vdd/2
* zero-offset instance index
meas tran au0 integ v(up0) from=1n to=16n > /dev/null
meas tran ad0 integ v(dn0) from=1n to=16n > /dev/null
meas tran aw0 integ v(wide0) from=1n to=16n > /dev/null
meas tran mw0 max v(wide0) from=1n to=16n > /dev/null
meas tran tr0 when v(x0.refs)=vh rise=1 td=1n > /dev/null
meas tran tf0 when v(x0.fbs)=vh rise=1 td=1n > /dev/null
meas tran wu0 trig v(up0) val=vh rise=1 td=1n targ v(up0) val=vh fall=1 td=1n > /dev/null
meas tran wd0 trig v(dn0) val=vh rise=1 td=1n targ v(dn0) val=vh fall=1 td=1n > /dev/null
let cu0 = au0/vdd
let cd0 = ad0/vdd
let ww0 = aw0/vdd
let of0 = tf0 - tr0
let er0 = abs((wu0 - wd0) - of0)
let ec0 = abs((cu0 - cd0) - of0)
meas tran au1 integ v(up1) from=1n to=16n > /dev/null
meas tran ad1 integ v(dn1) from=1n to=16n > /dev/null
meas tran aw1 integ v(wide1) from=1n to=16n > /dev/null
meas tran mw1 max v(wide1) from=1n to=16n > /dev/null
meas tran tr1 when v(x1.refs)=vh rise=1 td=1n > /dev/null
meas tran tf1 when v(x1.fbs)=vh rise=1 td=1n > /dev/null
meas tran wu1 trig v(up1) val=vh rise=1 td=1n targ v(up1) val=vh fall=1 td=1n > /dev/null
meas tran wd1 trig v(dn1) val=vh rise=1 td=1n targ v(dn1) val=vh fall=1 td=1n > /dev/null
let cu1 = au1/vdd
let cd1 = ad1/vdd
let ww1 = aw1/vdd
let of1 = tf1 - tr1
let er1 = abs((wu1 - wd1) - of1)
let ec1 = abs((cu1 - cd1) - of1)
meas tran au2 integ v(up2) from=1n to=16n > /dev/null
meas tran ad2 integ v(dn2) from=1n to=16n > /dev/null
meas tran aw2 integ v(wide2) from=1n to=16n > /dev/null
meas tran mw2 max v(wide2) from=1n to=16n > /dev/null
meas tran tr2 when v(x2.refs)=vh rise=1 td=1n > /dev/null
meas tran tf2 when v(x2.fbs)=vh rise=1 td=1n > /dev/null
meas tran wu2 trig v(up2) val=vh rise=1 td=1n targ v(up2) val=vh fall=1 td=1n > /dev/null
meas tran wd2 trig v(dn2) val=vh rise=1 td=1n targ v(dn2) val=vh fall=1 td=1n > /dev/null
let cu2 = au2/vdd
let cd2 = ad2/vdd
let ww2 = aw2/vdd
let of2 = tf2 - tr2
let er2 = abs((wu2 - wd2) - of2)
let ec2 = abs((cu2 - cd2) - of2)
meas tran au3 integ v(up3) from=1n to=16n > /dev/null
meas tran ad3 integ v(dn3) from=1n to=16n > /dev/null
meas tran aw3 integ v(wide3) from=1n to=16n > /dev/null
meas tran mw3 max v(wide3) from=1n to=16n > /dev/null
meas tran tr3 when v(x3.refs)=vh rise=1 td=1n > /dev/null
meas tran tf3 when v(x3.fbs)=vh rise=1 td=1n > /dev/null
meas tran wu3 trig v(up3) val=vh rise=1 td=1n targ v(up3) val=vh fall=1 td=1n > /dev/null
meas tran wd3 trig v(dn3) val=vh rise=1 td=1n targ v(dn3) val=vh fall=1 td=1n > /dev/null
let cu3 = au3/vdd
let cd3 = ad3/vdd
let ww3 = aw3/vdd
let of3 = tf3 - tr3
let er3 = abs((wu3 - wd3) - of3)
let ec3 = abs((cu3 - cd3) - of3)
meas tran au4 integ v(up4) from=1n to=16n > /dev/null
meas tran ad4 integ v(dn4) from=1n to=16n > /dev/null
meas tran aw4 integ v(wide4) from=1n to=16n > /dev/null
meas tran mw4 max v(wide4) from=1n to=16n > /dev/null
meas tran tr4 when v(x4.refs)=vh rise=1 td=1n > /dev/null
meas tran tf4 when v(x4.fbs)=vh rise=1 td=1n > /dev/null
meas tran wu4 trig v(up4) val=vh rise=1 td=1n targ v(up4) val=vh fall=1 td=1n > /dev/null
meas tran wd4 trig v(dn4) val=vh rise=1 td=1n targ v(dn4) val=vh fall=1 td=1n > /dev/null
let cu4 = au4/vdd
let cd4 = ad4/vdd
let ww4 = aw4/vdd
let of4 = tf4 - tr4
let er4 = abs((wu4 - wd4) - of4)
let ec4 = abs((cu4 - cd4) - of4)
meas tran au5 integ v(up5) from=1n to=16n > /dev/null
meas tran ad5 integ v(dn5) from=1n to=16n > /dev/null
meas tran aw5 integ v(wide5) from=1n to=16n > /dev/null
meas tran mw5 max v(wide5) from=1n to=16n > /dev/null
meas tran tr5 when v(x5.refs)=vh rise=1 td=1n > /dev/null
meas tran tf5 when v(x5.fbs)=vh rise=1 td=1n > /dev/null
meas tran wu5 trig v(up5) val=vh rise=1 td=1n targ v(up5) val=vh fall=1 td=1n > /dev/null
meas tran wd5 trig v(dn5) val=vh rise=1 td=1n targ v(dn5) val=vh fall=1 td=1n > /dev/null
let cu5 = au5/vdd
let cd5 = ad5/vdd
let ww5 = aw5/vdd
let of5 = tf5 - tr5
let er5 = abs((wu5 - wd5) - of5)
let ec5 = abs((cu5 - cd5) - of5)
meas tran au6 integ v(up6) from=1n to=16n > /dev/null
meas tran ad6 integ v(dn6) from=1n to=16n > /dev/null
meas tran aw6 integ v(wide6) from=1n to=16n > /dev/null
meas tran mw6 max v(wide6) from=1n to=16n > /dev/null
meas tran tr6 when v(x6.refs)=vh rise=1 td=1n > /dev/null
meas tran tf6 when v(x6.fbs)=vh rise=1 td=1n > /dev/null
meas tran wu6 trig v(up6) val=vh rise=1 td=1n targ v(up6) val=vh fall=1 td=1n > /dev/null
meas tran wd6 trig v(dn6) val=vh rise=1 td=1n targ v(dn6) val=vh fall=1 td=1n > /dev/null
let cu6 = au6/vdd
let cd6 = ad6/vdd
let ww6 = aw6/vdd
let of6 = tf6 - tr6
let er6 = abs((wu6 - wd6) - of6)
let ec6 = abs((cu6 - cd6) - of6)
meas tran au7 integ v(up7) from=1n to=16n > /dev/null
meas tran ad7 integ v(dn7) from=1n to=16n > /dev/null
meas tran aw7 integ v(wide7) from=1n to=16n > /dev/null
meas tran mw7 max v(wide7) from=1n to=16n > /dev/null
meas tran tr7 when v(x7.refs)=vh rise=1 td=1n > /dev/null
meas tran tf7 when v(x7.fbs)=vh rise=1 td=1n > /dev/null
meas tran wu7 trig v(up7) val=vh rise=1 td=1n targ v(up7) val=vh fall=1 td=1n > /dev/null
meas tran wd7 trig v(dn7) val=vh rise=1 td=1n targ v(dn7) val=vh fall=1 td=1n > /dev/null
let cu7 = au7/vdd
let cd7 = ad7/vdd
let ww7 = aw7/vdd
let of7 = tf7 - tr7
let er7 = abs((wu7 - wd7) - of7)
let ec7 = abs((cu7 - cd7) - of7)
meas tran au8 integ v(up8) from=1n to=16n > /dev/null
meas tran ad8 integ v(dn8) from=1n to=16n > /dev/null
meas tran aw8 integ v(wide8) from=1n to=16n > /dev/null
meas tran mw8 max v(wide8) from=1n to=16n > /dev/null
meas tran tr8 when v(x8.refs)=vh rise=1 td=1n > /dev/null
meas tran tf8 when v(x8.fbs)=vh rise=1 td=1n > /dev/null
meas tran wu8 trig v(up8) val=vh rise=1 td=1n targ v(up8) val=vh fall=1 td=1n > /dev/null
meas tran wd8 trig v(dn8) val=vh rise=1 td=1n targ v(dn8) val=vh fall=1 td=1n > /dev/null
let cu8 = au8/vdd
let cd8 = ad8/vdd
let ww8 = aw8/vdd
let of8 = tf8 - tr8
let er8 = abs((wu8 - wd8) - of8)
let ec8 = abs((cu8 - cd8) - of8)
meas tran au9 integ v(up9) from=1n to=16n > /dev/null
meas tran ad9 integ v(dn9) from=1n to=16n > /dev/null
meas tran aw9 integ v(wide9) from=1n to=16n > /dev/null
meas tran mw9 max v(wide9) from=1n to=16n > /dev/null
meas tran tr9 when v(x9.refs)=vh rise=1 td=1n > /dev/null
meas tran tf9 when v(x9.fbs)=vh rise=1 td=1n > /dev/null
meas tran wu9 trig v(up9) val=vh rise=1 td=1n targ v(up9) val=vh fall=1 td=1n > /dev/null
meas tran wd9 trig v(dn9) val=vh rise=1 td=1n targ v(dn9) val=vh fall=1 td=1n > /dev/null
let cu9 = au9/vdd
let cd9 = ad9/vdd
let ww9 = aw9/vdd
let of9 = tf9 - tr9
let er9 = abs((wu9 - wd9) - of9)
let ec9 = abs((cu9 - cd9) - of9)
meas tran au10 integ v(up10) from=1n to=16n > /dev/null
meas tran ad10 integ v(dn10) from=1n to=16n > /dev/null
meas tran aw10 integ v(wide10) from=1n to=16n > /dev/null
meas tran mw10 max v(wide10) from=1n to=16n > /dev/null
meas tran tr10 when v(x10.refs)=vh rise=1 td=1n > /dev/null
meas tran tf10 when v(x10.fbs)=vh rise=1 td=1n > /dev/null
meas tran wu10 trig v(up10) val=vh rise=1 td=1n targ v(up10) val=vh fall=1 td=1n > /dev/null
meas tran wd10 trig v(dn10) val=vh rise=1 td=1n targ v(dn10) val=vh fall=1 td=1n > /dev/null
let cu10 = au10/vdd
let cd10 = ad10/vdd
let ww10 = aw10/vdd
let of10 = tf10 - tr10
let er10 = abs((wu10 - wd10) - of10)
let ec10 = abs((cu10 - cd10) - of10)
meas tran au11 integ v(up11) from=1n to=16n > /dev/null
meas tran ad11 integ v(dn11) from=1n to=16n > /dev/null
meas tran aw11 integ v(wide11) from=1n to=16n > /dev/null
meas tran mw11 max v(wide11) from=1n to=16n > /dev/null
meas tran tr11 when v(x11.refs)=vh rise=1 td=1n > /dev/null
meas tran tf11 when v(x11.fbs)=vh rise=1 td=1n > /dev/null
meas tran wu11 trig v(up11) val=vh rise=1 td=1n targ v(up11) val=vh fall=1 td=1n > /dev/null
meas tran wd11 trig v(dn11) val=vh rise=1 td=1n targ v(dn11) val=vh fall=1 td=1n > /dev/null
let cu11 = au11/vdd
let cd11 = ad11/vdd
let ww11 = aw11/vdd
let of11 = tf11 - tr11
let er11 = abs((wu11 - wd11) - of11)
let ec11 = abs((cu11 - cd11) - of11)
meas tran au12 integ v(up12) from=1n to=16n > /dev/null
meas tran ad12 integ v(dn12) from=1n to=16n > /dev/null
meas tran aw12 integ v(wide12) from=1n to=16n > /dev/null
meas tran mw12 max v(wide12) from=1n to=16n > /dev/null
meas tran tr12 when v(x12.refs)=vh rise=1 td=1n > /dev/null
meas tran tf12 when v(x12.fbs)=vh rise=1 td=1n > /dev/null
meas tran wu12 trig v(up12) val=vh rise=1 td=1n targ v(up12) val=vh fall=1 td=1n > /dev/null
meas tran wd12 trig v(dn12) val=vh rise=1 td=1n targ v(dn12) val=vh fall=1 td=1n > /dev/null
let cu12 = au12/vdd
let cd12 = ad12/vdd
let ww12 = aw12/vdd
let of12 = tf12 - tr12
let er12 = abs((wu12 - wd12) - of12)
let ec12 = abs((cu12 - cd12) - of12)
meas tran au13 integ v(up13) from=1n to=16n > /dev/null
meas tran ad13 integ v(dn13) from=1n to=16n > /dev/null
meas tran aw13 integ v(wide13) from=1n to=16n > /dev/null
meas tran mw13 max v(wide13) from=1n to=16n > /dev/null
meas tran tr13 when v(x13.refs)=vh rise=1 td=1n > /dev/null
meas tran tf13 when v(x13.fbs)=vh rise=1 td=1n > /dev/null
meas tran wu13 trig v(up13) val=vh rise=1 td=1n targ v(up13) val=vh fall=1 td=1n > /dev/null
meas tran wd13 trig v(dn13) val=vh rise=1 td=1n targ v(dn13) val=vh fall=1 td=1n > /dev/null
let cu13 = au13/vdd
let cd13 = ad13/vdd
let ww13 = aw13/vdd
let of13 = tf13 - tr13
let er13 = abs((wu13 - wd13) - of13)
let ec13 = abs((cu13 - cd13) - of13)
meas tran au14 integ v(up14) from=1n to=16n > /dev/null
meas tran ad14 integ v(dn14) from=1n to=16n > /dev/null
meas tran aw14 integ v(wide14) from=1n to=16n > /dev/null
meas tran mw14 max v(wide14) from=1n to=16n > /dev/null
meas tran tr14 when v(x14.refs)=vh rise=1 td=1n > /dev/null
meas tran tf14 when v(x14.fbs)=vh rise=1 td=1n > /dev/null
meas tran wu14 trig v(up14) val=vh rise=1 td=1n targ v(up14) val=vh fall=1 td=1n > /dev/null
meas tran wd14 trig v(dn14) val=vh rise=1 td=1n targ v(dn14) val=vh fall=1 td=1n > /dev/null
let cu14 = au14/vdd
let cd14 = ad14/vdd
let ww14 = aw14/vdd
let of14 = tf14 - tr14
let er14 = abs((wu14 - wd14) - of14)
let ec14 = abs((cu14 - cd14) - of14)
meas tran au15 integ v(up15) from=1n to=16n > /dev/null
meas tran ad15 integ v(dn15) from=1n to=16n > /dev/null
meas tran aw15 integ v(wide15) from=1n to=16n > /dev/null
meas tran mw15 max v(wide15) from=1n to=16n > /dev/null
meas tran tr15 when v(x15.refs)=vh rise=1 td=1n > /dev/null
meas tran tf15 when v(x15.fbs)=vh rise=1 td=1n > /dev/null
meas tran wu15 trig v(up15) val=vh rise=1 td=1n targ v(up15) val=vh fall=1 td=1n > /dev/null
meas tran wd15 trig v(dn15) val=vh rise=1 td=1n targ v(dn15) val=vh fall=1 td=1n > /dev/null
let cu15 = au15/vdd
let cd15 = ad15/vdd
let ww15 = aw15/vdd
let of15 = tf15 - tr15
let er15 = abs((wu15 - wd15) - of15)
let ec15 = abs((cu15 - cd15) - of15)
meas tran au16 integ v(up16) from=1n to=16n > /dev/null
meas tran ad16 integ v(dn16) from=1n to=16n > /dev/null
meas tran aw16 integ v(wide16) from=1n to=16n > /dev/null
meas tran mw16 max v(wide16) from=1n to=16n > /dev/null
meas tran tr16 when v(x16.refs)=vh rise=1 td=1n > /dev/null
meas tran tf16 when v(x16.fbs)=vh rise=1 td=1n > /dev/null
meas tran wu16 trig v(up16) val=vh rise=1 td=1n targ v(up16) val=vh fall=1 td=1n > /dev/null
meas tran wd16 trig v(dn16) val=vh rise=1 td=1n targ v(dn16) val=vh fall=1 td=1n > /dev/null
let cu16 = au16/vdd
let cd16 = ad16/vdd
let ww16 = aw16/vdd
let of16 = tf16 - tr16
let er16 = abs((wu16 - wd16) - of16)
let ec16 = abs((cu16 - cd16) - of16)
meas tran au17 integ v(up17) from=1n to=16n > /dev/null
meas tran ad17 integ v(dn17) from=1n to=16n > /dev/null
meas tran aw17 integ v(wide17) from=1n to=16n > /dev/null
meas tran mw17 max v(wide17) from=1n to=16n > /dev/null
meas tran tr17 when v(x17.refs)=vh rise=1 td=1n > /dev/null
meas tran tf17 when v(x17.fbs)=vh rise=1 td=1n > /dev/null
meas tran wu17 trig v(up17) val=vh rise=1 td=1n targ v(up17) val=vh fall=1 td=1n > /dev/null
meas tran wd17 trig v(dn17) val=vh rise=1 td=1n targ v(dn17) val=vh fall=1 td=1n > /dev/null
let cu17 = au17/vdd
let cd17 = ad17/vdd
let ww17 = aw17/vdd
let of17 = tf17 - tr17
let er17 = abs((wu17 - wd17) - of17)
let ec17 = abs((cu17 - cd17) - of17)
let werr = 0
let cerr = 0
if er2 > werr
  let werr = er2
end
if ec2 > cerr
  let cerr = ec2
end
if er3 > werr
  let werr = er3
end
if ec3 > cerr
  let cerr = ec3
end
if er4 > werr
  let werr = er4
end
if ec4 > cerr
  let cerr = ec4
end
if er5 > werr
  let werr = er5
end
if ec5 > cerr
  let cerr = ec5
end
if er6 > werr
  let werr = er6
end
if ec6 > cerr
  let cerr = ec6
end
if er7 > werr
  let werr = er7
end
if ec7 > cerr
  let cerr = ec7
end
if er8 > werr
  let werr = er8
end
if ec8 > cerr
  let cerr = ec8
end
if er9 > werr
  let werr = er9
end
if ec9 > cerr
  let cerr = ec9
end
if er10 > werr
  let werr = er10
end
if ec10 > cerr
  let cerr = ec10
end
if er11 > werr
  let werr = er11
end
if ec11 > cerr
  let cerr = ec11
end
if er12 > werr
  let werr = er12
end
if ec12 > cerr
  let cerr = ec12
end
if er13 > werr
  let werr = er13
end
if ec13 > cerr
  let cerr = ec13
end
let dz = 0
if abs(wu4 - wd4) < 0.5*abs(of4)
  if abs(of4) > dz
    let dz = abs(of4)
  end
end
if abs(wu5 - wd5) < 0.5*abs(of5)
  if abs(of5) > dz
    let dz = abs(of5)
  end
end
if abs(wu7 - wd7) < 0.5*abs(of7)
  if abs(of7) > dz
    let dz = abs(of7)
  end
end
if abs(wu8 - wd8) < 0.5*abs(of8)
  if abs(of8) > dz
    let dz = abs(of8)
  end
end
let rd = cu6
if cd6 < rd
  let rd = cd6
end
meas tran pu max v(up6) from=1n to=16n > /dev/null
meas tran pd max v(dn6) from=1n to=16n > /dev/null
let pk = pu
if pd < pk
  let pk = pd
end
meas tran tpr when v(ref6)=vh rise=1 td=1n > /dev/null
meas tran tpf when v(fb6)=vh rise=1 td=1n > /dev/null
let rdl = tr6 - tpr
let fdl = tf6 - tpf
meas tran s1 when v(up13)=vh rise=1 td=1n > /dev/null
meas tran s2 when v(upb13)=vh fall=1 td=1n > /dev/null
meas tran s3 when v(up13)=vh fall=1 td=1n > /dev/null
meas tran s4 when v(upb13)=vh rise=1 td=1n > /dev/null
meas tran s5 when v(dn2)=vh rise=1 td=1n > /dev/null
meas tran s6 when v(dnb2)=vh fall=1 td=1n > /dev/null
meas tran s7 when v(dn2)=vh fall=1 td=1n > /dev/null
meas tran s8 when v(dnb2)=vh rise=1 td=1n > /dev/null
let sk = abs(s1 - s2)
if abs(s3 - s4) > sk
  let sk = abs(s3 - s4)
end
if abs(s5 - s6) > sk
  let sk = abs(s5 - s6)
end
if abs(s7 - s8) > sk
  let sk = abs(s7 - s8)
end
let wthr = 1
let wshort = 0
let wmin = 1
let wl0 = wu0
if wd0 > wl0
  let wl0 = wd0
end
if mw0 > vh
  if wl0 < wthr
    let wthr = wl0
  end
  if ww0 < wmin
    let wmin = ww0
  end
else
  if wl0 > wshort
    let wshort = wl0
  end
end
let wl1 = wu1
if wd1 > wl1
  let wl1 = wd1
end
if mw1 > vh
  if wl1 < wthr
    let wthr = wl1
  end
  if ww1 < wmin
    let wmin = ww1
  end
else
  if wl1 > wshort
    let wshort = wl1
  end
end
let wl2 = wu2
if wd2 > wl2
  let wl2 = wd2
end
if mw2 > vh
  if wl2 < wthr
    let wthr = wl2
  end
  if ww2 < wmin
    let wmin = ww2
  end
else
  if wl2 > wshort
    let wshort = wl2
  end
end
let wl3 = wu3
if wd3 > wl3
  let wl3 = wd3
end
if mw3 > vh
  if wl3 < wthr
    let wthr = wl3
  end
  if ww3 < wmin
    let wmin = ww3
  end
else
  if wl3 > wshort
    let wshort = wl3
  end
end
let wl4 = wu4
if wd4 > wl4
  let wl4 = wd4
end
if mw4 > vh
  if wl4 < wthr
    let wthr = wl4
  end
  if ww4 < wmin
    let wmin = ww4
  end
else
  if wl4 > wshort
    let wshort = wl4
  end
end
let wl5 = wu5
if wd5 > wl5
  let wl5 = wd5
end
if mw5 > vh
  if wl5 < wthr
    let wthr = wl5
  end
  if ww5 < wmin
    let wmin = ww5
  end
else
  if wl5 > wshort
    let wshort = wl5
  end
end
let wl6 = wu6
if wd6 > wl6
  let wl6 = wd6
end
if mw6 > vh
  if wl6 < wthr
    let wthr = wl6
  end
  if ww6 < wmin
    let wmin = ww6
  end
else
  if wl6 > wshort
    let wshort = wl6
  end
end
let wl7 = wu7
if wd7 > wl7
  let wl7 = wd7
end
if mw7 > vh
  if wl7 < wthr
    let wthr = wl7
  end
  if ww7 < wmin
    let wmin = ww7
  end
else
  if wl7 > wshort
    let wshort = wl7
  end
end
let wl8 = wu8
if wd8 > wl8
  let wl8 = wd8
end
if mw8 > vh
  if wl8 < wthr
    let wthr = wl8
  end
  if ww8 < wmin
    let wmin = ww8
  end
else
  if wl8 > wshort
    let wshort = wl8
  end
end
let wl9 = wu9
if wd9 > wl9
  let wl9 = wd9
end
if mw9 > vh
  if wl9 < wthr
    let wthr = wl9
  end
  if ww9 < wmin
    let wmin = ww9
  end
else
  if wl9 > wshort
    let wshort = wl9
  end
end
let wl10 = wu10
if wd10 > wl10
  let wl10 = wd10
end
if mw10 > vh
  if wl10 < wthr
    let wthr = wl10
  end
  if ww10 < wmin
    let wmin = ww10
  end
else
  if wl10 > wshort
    let wshort = wl10
  end
end
let wl11 = wu11
if wd11 > wl11
  let wl11 = wd11
end
if mw11 > vh
  if wl11 < wthr
    let wthr = wl11
  end
  if ww11 < wmin
    let wmin = ww11
  end
else
  if wl11 > wshort
    let wshort = wl11
  end
end
let wl12 = wu12
if wd12 > wl12
  let wl12 = wd12
end
if mw12 > vh
  if wl12 < wthr
    let wthr = wl12
  end
  if ww12 < wmin
    let wmin = ww12
  end
else
  if wl12 > wshort
    let wshort = wl12
  end
end
let wl13 = wu13
if wd13 > wl13
  let wl13 = wd13
end
if mw13 > vh
  if wl13 < wthr
    let wthr = wl13
  end
  if ww13 < wmin
    let wmin = ww13
  end
else
  if wl13 > wshort
    let wshort = wl13
  end
end
let wl14 = wu14
if wd14 > wl14
  let wl14 = wd14
end
if mw14 > vh
  if wl14 < wthr
    let wthr = wl14
  end
  if ww14 < wmin
    let wmin = ww14
  end
else
  if wl14 > wshort
    let wshort = wl14
  end
end
let wl15 = wu15
if wd15 > wl15
  let wl15 = wd15
end
if mw15 > vh
  if wl15 < wthr
    let wthr = wl15
  end
  if ww15 < wmin
    let wmin = ww15
  end
else
  if wl15 > wshort
    let wshort = wl15
  end
end
let wl16 = wu16
if wd16 > wl16
  let wl16 = wd16
end
if mw16 > vh
  if wl16 < wthr
    let wthr = wl16
  end
  if ww16 < wmin
    let wmin = ww16
  end
else
  if wl16 > wshort
    let wshort = wl16
  end
end
let wl17 = wu17
if wd17 > wl17
  let wl17 = wd17
end
if mw17 > vh
  if wl17 < wthr
    let wthr = wl17
  end
  if ww17 < wmin
    let wmin = ww17
  end
else
  if wl17 > wshort
    let wshort = wl17
  end
end
meas tran r1 max v(upr) > /dev/null
meas tran r2 max v(dnr) > /dev/null
meas tran r3 max v(wider) > /dev/null
meas tran r4 min v(upbr) > /dev/null
meas tran r5 min v(dnbr) > /dev/null
let rok = 1
if r1 > 0.1*vdd
  let rok = 0
end
if r2 > 0.1*vdd
  let rok = 0
end
if r3 > 0.1*vdd
  let rok = 0
end
if r4 < 0.9*vdd
  let rok = 0
end
if r5 < 0.9*vdd
  let rok = 0
end
meas tran iav avg i(Vdd0) from=1n to=16n > /dev/null
let q1 = (s1-s2)*1e12
let q2 = (s3-s4)*1e12
let q3 = (s5-s6)*1e12
let q4 = (s7-s8)*1e12
echo "skews up-upb rise $&q1 fall $&q2 dn-dnb rise $&q3 fall $&q4 ps"
* figures
let f_width_err_ps = werr*1e12
echo "width_err_ps = $&f_width_err_ps"
let f_charge_err_ps = cerr*1e12
echo "charge_err_ps = $&f_charge_err_ps"
let f_deadzone_ps = dz*1e12
echo "deadzone_ps = $&f_deadzone_ps"
let f_reset_delay_ps = rd*1e12
echo "reset_delay_ps = $&f_reset_delay_ps"
let f_peak_pct = pk/vdd*100
echo "peak_pct = $&f_peak_pct"
let f_ref_in_delay_ps = rdl*1e12
echo "ref_in_delay_ps = $&f_ref_in_delay_ps"
let f_fb_in_delay_ps = fdl*1e12
echo "fb_in_delay_ps = $&f_fb_in_delay_ps"
let f_in_offset_ps = (rdl-fdl)*1e12
echo "in_offset_ps = $&f_in_offset_ps"
let f_skew_ps = sk*1e12
echo "skew_ps = $&f_skew_ps"
let f_wide_threshold_ns = wthr*1e9
echo "wide_threshold_ns = $&f_wide_threshold_ns"
let f_wide_short_ns = wshort*1e9
echo "wide_short_ns = $&f_wide_short_ns"
let f_wide_min_ns = wmin*1e9
echo "wide_min_ns = $&f_wide_min_ns"
echo "rst_ok = $&rok"
let f_current_ua = -iav*1e6
echo "current_ua = $&f_current_ua"
* the transfer, one line per instance, not in the 'name = number' form
let p1 = of0*1e12
let p2 = wu0*1e12
let p3 = wd0*1e12
let p4 = ww0*1e12
let p5 = cu0*1e12
let p6 = cd0*1e12
echo "offset_pin -2.00 ns: at flops $&p1 ps, up $&p2 ps, dn $&p3 ps (areas $&p5, $&p6 ps), wide $&p4 ps, wide peak $&mw0 V"
let p1 = of1*1e12
let p2 = wu1*1e12
let p3 = wd1*1e12
let p4 = ww1*1e12
let p5 = cu1*1e12
let p6 = cd1*1e12
echo "offset_pin -1.20 ns: at flops $&p1 ps, up $&p2 ps, dn $&p3 ps (areas $&p5, $&p6 ps), wide $&p4 ps, wide peak $&mw1 V"
let p1 = of2*1e12
let p2 = wu2*1e12
let p3 = wd2*1e12
let p4 = ww2*1e12
let p5 = cu2*1e12
let p6 = cd2*1e12
echo "offset_pin -1.00 ns: at flops $&p1 ps, up $&p2 ps, dn $&p3 ps (areas $&p5, $&p6 ps), wide $&p4 ps, wide peak $&mw2 V"
let p1 = of3*1e12
let p2 = wu3*1e12
let p3 = wd3*1e12
let p4 = ww3*1e12
let p5 = cu3*1e12
let p6 = cd3*1e12
echo "offset_pin -0.50 ns: at flops $&p1 ps, up $&p2 ps, dn $&p3 ps (areas $&p5, $&p6 ps), wide $&p4 ps, wide peak $&mw3 V"
let p1 = of4*1e12
let p2 = wu4*1e12
let p3 = wd4*1e12
let p4 = ww4*1e12
let p5 = cu4*1e12
let p6 = cd4*1e12
echo "offset_pin -0.05 ns: at flops $&p1 ps, up $&p2 ps, dn $&p3 ps (areas $&p5, $&p6 ps), wide $&p4 ps, wide peak $&mw4 V"
let p1 = of5*1e12
let p2 = wu5*1e12
let p3 = wd5*1e12
let p4 = ww5*1e12
let p5 = cu5*1e12
let p6 = cd5*1e12
echo "offset_pin -0.02 ns: at flops $&p1 ps, up $&p2 ps, dn $&p3 ps (areas $&p5, $&p6 ps), wide $&p4 ps, wide peak $&mw5 V"
let p1 = of6*1e12
let p2 = wu6*1e12
let p3 = wd6*1e12
let p4 = ww6*1e12
let p5 = cu6*1e12
let p6 = cd6*1e12
echo "offset_pin +0.00 ns: at flops $&p1 ps, up $&p2 ps, dn $&p3 ps (areas $&p5, $&p6 ps), wide $&p4 ps, wide peak $&mw6 V"
let p1 = of7*1e12
let p2 = wu7*1e12
let p3 = wd7*1e12
let p4 = ww7*1e12
let p5 = cu7*1e12
let p6 = cd7*1e12
echo "offset_pin +0.02 ns: at flops $&p1 ps, up $&p2 ps, dn $&p3 ps (areas $&p5, $&p6 ps), wide $&p4 ps, wide peak $&mw7 V"
let p1 = of8*1e12
let p2 = wu8*1e12
let p3 = wd8*1e12
let p4 = ww8*1e12
let p5 = cu8*1e12
let p6 = cd8*1e12
echo "offset_pin +0.05 ns: at flops $&p1 ps, up $&p2 ps, dn $&p3 ps (areas $&p5, $&p6 ps), wide $&p4 ps, wide peak $&mw8 V"
let p1 = of9*1e12
let p2 = wu9*1e12
let p3 = wd9*1e12
let p4 = ww9*1e12
let p5 = cu9*1e12
let p6 = cd9*1e12
echo "offset_pin +0.50 ns: at flops $&p1 ps, up $&p2 ps, dn $&p3 ps (areas $&p5, $&p6 ps), wide $&p4 ps, wide peak $&mw9 V"
let p1 = of10*1e12
let p2 = wu10*1e12
let p3 = wd10*1e12
let p4 = ww10*1e12
let p5 = cu10*1e12
let p6 = cd10*1e12
echo "offset_pin +0.70 ns: at flops $&p1 ps, up $&p2 ps, dn $&p3 ps (areas $&p5, $&p6 ps), wide $&p4 ps, wide peak $&mw10 V"
let p1 = of11*1e12
let p2 = wu11*1e12
let p3 = wd11*1e12
let p4 = ww11*1e12
let p5 = cu11*1e12
let p6 = cd11*1e12
echo "offset_pin +0.80 ns: at flops $&p1 ps, up $&p2 ps, dn $&p3 ps (areas $&p5, $&p6 ps), wide $&p4 ps, wide peak $&mw11 V"
let p1 = of12*1e12
let p2 = wu12*1e12
let p3 = wd12*1e12
let p4 = ww12*1e12
let p5 = cu12*1e12
let p6 = cd12*1e12
echo "offset_pin +0.90 ns: at flops $&p1 ps, up $&p2 ps, dn $&p3 ps (areas $&p5, $&p6 ps), wide $&p4 ps, wide peak $&mw12 V"
let p1 = of13*1e12
let p2 = wu13*1e12
let p3 = wd13*1e12
let p4 = ww13*1e12
let p5 = cu13*1e12
let p6 = cd13*1e12
echo "offset_pin +1.00 ns: at flops $&p1 ps, up $&p2 ps, dn $&p3 ps (areas $&p5, $&p6 ps), wide $&p4 ps, wide peak $&mw13 V"
let p1 = of14*1e12
let p2 = wu14*1e12
let p3 = wd14*1e12
let p4 = ww14*1e12
let p5 = cu14*1e12
let p6 = cd14*1e12
echo "offset_pin +1.10 ns: at flops $&p1 ps, up $&p2 ps, dn $&p3 ps (areas $&p5, $&p6 ps), wide $&p4 ps, wide peak $&mw14 V"
let p1 = of15*1e12
let p2 = wu15*1e12
let p3 = wd15*1e12
let p4 = ww15*1e12
let p5 = cu15*1e12
let p6 = cd15*1e12
echo "offset_pin +1.20 ns: at flops $&p1 ps, up $&p2 ps, dn $&p3 ps (areas $&p5, $&p6 ps), wide $&p4 ps, wide peak $&mw15 V"
let p1 = of16*1e12
let p2 = wu16*1e12
let p3 = wd16*1e12
let p4 = ww16*1e12
let p5 = cu16*1e12
let p6 = cd16*1e12
echo "offset_pin +1.40 ns: at flops $&p1 ps, up $&p2 ps, dn $&p3 ps (areas $&p5, $&p6 ps), wide $&p4 ps, wide peak $&mw16 V"
let p1 = of17*1e12
let p2 = wu17*1e12
let p3 = wd17*1e12
let p4 = ww17*1e12
let p5 = cu17*1e12
let p6 = cd17*1e12
echo "offset_pin +2.00 ns: at flops $&p1 ps, up $&p2 ps, dn $&p3 ps (areas $&p5, $&p6 ps), wide $&p4 ps, wide peak $&mw17 V"
.endc
.end
