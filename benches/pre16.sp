lepus-quad pre16 bench
* ----------------------------------------------------------------------
* pre16.sp  prescaler counts, clean stop and hold
* ----------------------------------------------------------------------

* ---- stimulus
*  - One lq_pre16 instance per osc frequency (1.2, 1.9, 2.3, 3.0, 4.0 GHz), each fed by an ideal
*    rail-to-rail osc source with ramps of 20 % of the period (at most 50 ps), p[3:0] loaded with
*    2 fF each (the logic's inputs). The storage nodes start from set values (.ic).
*  - en is low while osc runs for 3 ns, rises a quarter period after an osc rising edge (osc
*    high: the latch passes it when osc falls), stays high for exactly 45 osc rising edges and falls
*    a quarter period after the 45th (which is counted); osc runs
*    on for 50 ns more (the gate must block it), then stops low; p[3:0] is read 500 ns after en
*    fell and compared with its value read just before en rose: the difference must be
*    45 mod 16 = 13, and each p must be within 30 % of a rail.
* ---- 1.2 GHz
Vdd0 vdd0 0 {vdd}
Vosc0 osc0 0 PULSE(0 {vdd} 0.2000n 50.00p 50.00p 366.667p 833.3333p 109)
Ven0 en0 0 PWL(0 0 3.7417n 0 3.7617n {vdd} 41.2417n {vdd} 41.2617n 0)
X0 vdd0 0 en0 osc0 p0_0 p1_0 p2_0 p3_0 lq_pre16
Cp0_0 p0_0 0 2f
Cp1_0 p1_0 0 2f
Cp2_0 p2_0 0 2f
Cp3_0 p3_0 0 2f
.ic v(x0.qb1)={vdd} v(x0.s2)=0 v(x0.m2)=0 v(x0.s3)=0 v(x0.m3)=0 v(x0.s4)=0 v(x0.m4)=0
* ---- 1.9 GHz
Vdd1 vdd1 0 {vdd}
Vosc1 osc1 0 PULSE(0 {vdd} 0.2000n 50.00p 50.00p 213.158p 526.3158p 146)
Ven1 en1 0 PWL(0 0 3.4895n 0 3.5095n {vdd} 27.1737n {vdd} 27.1937n 0)
X1 vdd1 0 en1 osc1 p0_1 p1_1 p2_1 p3_1 lq_pre16
Cp0_1 p0_1 0 2f
Cp1_1 p1_1 0 2f
Cp2_1 p2_1 0 2f
Cp3_1 p3_1 0 2f
.ic v(x1.qb1)={vdd} v(x1.s2)=0 v(x1.m2)=0 v(x1.s3)=0 v(x1.m3)=0 v(x1.s4)=0 v(x1.m4)=0
* ---- 2.3 GHz
Vdd2 vdd2 0 {vdd}
Vosc2 osc2 0 PULSE(0 {vdd} 0.2000n 50.00p 50.00p 167.391p 434.7826p 167)
Ven2 en2 0 PWL(0 0 3.3522n 0 3.3722n {vdd} 22.9174n {vdd} 22.9374n 0)
X2 vdd2 0 en2 osc2 p0_2 p1_2 p2_2 p3_2 lq_pre16
Cp0_2 p0_2 0 2f
Cp1_2 p1_2 0 2f
Cp2_2 p2_2 0 2f
Cp3_2 p3_2 0 2f
.ic v(x2.qb1)={vdd} v(x2.s2)=0 v(x2.m2)=0 v(x2.s3)=0 v(x2.m3)=0 v(x2.s4)=0 v(x2.m4)=0
* ---- 3.0 GHz
Vdd3 vdd3 0 {vdd}
Vosc3 osc3 0 PULSE(0 {vdd} 0.2000n 50.00p 50.00p 116.667p 333.3333p 205)
Ven3 en3 0 PWL(0 0 3.6167n 0 3.6367n {vdd} 18.6167n {vdd} 18.6367n 0)
X3 vdd3 0 en3 osc3 p0_3 p1_3 p2_3 p3_3 lq_pre16
Cp0_3 p0_3 0 2f
Cp1_3 p1_3 0 2f
Cp2_3 p2_3 0 2f
Cp3_3 p3_3 0 2f
.ic v(x3.qb1)={vdd} v(x3.s2)=0 v(x3.m2)=0 v(x3.s3)=0 v(x3.m3)=0 v(x3.s4)=0 v(x3.m4)=0
* ---- 4.0 GHz
Vdd4 vdd4 0 {vdd}
Vosc4 osc4 0 PULSE(0 {vdd} 0.2000n 50.00p 50.00p 75.000p 250.0000p 258)
Ven4 en4 0 PWL(0 0 3.5125n 0 3.5325n {vdd} 14.7625n {vdd} 14.7825n 0)
X4 vdd4 0 en4 osc4 p0_4 p1_4 p2_4 p3_4 lq_pre16
Cp0_4 p0_4 0 2f
Cp1_4 p1_4 0 2f
Cp2_4 p2_4 0 2f
Cp3_4 p3_4 0 2f
.ic v(x4.qb1)={vdd} v(x4.s2)=0 v(x4.m2)=0 v(x4.s3)=0 v(x4.m3)=0 v(x4.s4)=0 v(x4.m4)=0

.tran 50p 542.242n
.control
set num_threads=1
run
let vdd = mean(v(vdd0))
let cerr = 0
let fmx = 0
meas tran ia0_0 find v(p0_0) at=3.6417n > /dev/null
meas tran ib0_0 find v(p0_0) at=541.2417n > /dev/null
meas tran ia1_0 find v(p1_0) at=3.6417n > /dev/null
meas tran ib1_0 find v(p1_0) at=541.2417n > /dev/null
meas tran ia2_0 find v(p2_0) at=3.6417n > /dev/null
meas tran ib2_0 find v(p2_0) at=541.2417n > /dev/null
meas tran ia3_0 find v(p3_0) at=3.6417n > /dev/null
meas tran ib3_0 find v(p3_0) at=541.2417n > /dev/null
let ok0 = 1
if abs(ia0_0 - vdd/2) < 0.2*vdd
  let ok0 = 0
end
if abs(ib0_0 - vdd/2) < 0.2*vdd
  let ok0 = 0
end
if abs(ia1_0 - vdd/2) < 0.2*vdd
  let ok0 = 0
end
if abs(ib1_0 - vdd/2) < 0.2*vdd
  let ok0 = 0
end
if abs(ia2_0 - vdd/2) < 0.2*vdd
  let ok0 = 0
end
if abs(ib2_0 - vdd/2) < 0.2*vdd
  let ok0 = 0
end
if abs(ia3_0 - vdd/2) < 0.2*vdd
  let ok0 = 0
end
if abs(ib3_0 - vdd/2) < 0.2*vdd
  let ok0 = 0
end
let ca0 = (ia0_0 gt vdd/2) + 2*(ia1_0 gt vdd/2) + 4*(ia2_0 gt vdd/2) + 8*(ia3_0 gt vdd/2)
let cb0 = (ib0_0 gt vdd/2) + 2*(ib1_0 gt vdd/2) + 4*(ib2_0 gt vdd/2) + 8*(ib3_0 gt vdd/2)
let dd0 = cb0 - ca0 - 45
let md0 = dd0 - 16*floor(dd0/16)
if md0 > 0.5
  let ok0 = 0
end
if ok0 < 0.5
  let cerr = cerr + 1
end
if ok0 > 0.5
  let fmx = 1.2
end
meas tran iav avg i(Vdd0) from=3.7417n to=41.2417n > /dev/null
meas tran ia0_1 find v(p0_1) at=3.3895n > /dev/null
meas tran ib0_1 find v(p0_1) at=527.1737n > /dev/null
meas tran ia1_1 find v(p1_1) at=3.3895n > /dev/null
meas tran ib1_1 find v(p1_1) at=527.1737n > /dev/null
meas tran ia2_1 find v(p2_1) at=3.3895n > /dev/null
meas tran ib2_1 find v(p2_1) at=527.1737n > /dev/null
meas tran ia3_1 find v(p3_1) at=3.3895n > /dev/null
meas tran ib3_1 find v(p3_1) at=527.1737n > /dev/null
let ok1 = 1
if abs(ia0_1 - vdd/2) < 0.2*vdd
  let ok1 = 0
end
if abs(ib0_1 - vdd/2) < 0.2*vdd
  let ok1 = 0
end
if abs(ia1_1 - vdd/2) < 0.2*vdd
  let ok1 = 0
end
if abs(ib1_1 - vdd/2) < 0.2*vdd
  let ok1 = 0
end
if abs(ia2_1 - vdd/2) < 0.2*vdd
  let ok1 = 0
end
if abs(ib2_1 - vdd/2) < 0.2*vdd
  let ok1 = 0
end
if abs(ia3_1 - vdd/2) < 0.2*vdd
  let ok1 = 0
end
if abs(ib3_1 - vdd/2) < 0.2*vdd
  let ok1 = 0
end
let ca1 = (ia0_1 gt vdd/2) + 2*(ia1_1 gt vdd/2) + 4*(ia2_1 gt vdd/2) + 8*(ia3_1 gt vdd/2)
let cb1 = (ib0_1 gt vdd/2) + 2*(ib1_1 gt vdd/2) + 4*(ib2_1 gt vdd/2) + 8*(ib3_1 gt vdd/2)
let dd1 = cb1 - ca1 - 45
let md1 = dd1 - 16*floor(dd1/16)
if md1 > 0.5
  let ok1 = 0
end
if ok1 > 0.5
  let fmx = 1.9
end
meas tran ia0_2 find v(p0_2) at=3.2522n > /dev/null
meas tran ib0_2 find v(p0_2) at=522.9174n > /dev/null
meas tran ia1_2 find v(p1_2) at=3.2522n > /dev/null
meas tran ib1_2 find v(p1_2) at=522.9174n > /dev/null
meas tran ia2_2 find v(p2_2) at=3.2522n > /dev/null
meas tran ib2_2 find v(p2_2) at=522.9174n > /dev/null
meas tran ia3_2 find v(p3_2) at=3.2522n > /dev/null
meas tran ib3_2 find v(p3_2) at=522.9174n > /dev/null
let ok2 = 1
if abs(ia0_2 - vdd/2) < 0.2*vdd
  let ok2 = 0
end
if abs(ib0_2 - vdd/2) < 0.2*vdd
  let ok2 = 0
end
if abs(ia1_2 - vdd/2) < 0.2*vdd
  let ok2 = 0
end
if abs(ib1_2 - vdd/2) < 0.2*vdd
  let ok2 = 0
end
if abs(ia2_2 - vdd/2) < 0.2*vdd
  let ok2 = 0
end
if abs(ib2_2 - vdd/2) < 0.2*vdd
  let ok2 = 0
end
if abs(ia3_2 - vdd/2) < 0.2*vdd
  let ok2 = 0
end
if abs(ib3_2 - vdd/2) < 0.2*vdd
  let ok2 = 0
end
let ca2 = (ia0_2 gt vdd/2) + 2*(ia1_2 gt vdd/2) + 4*(ia2_2 gt vdd/2) + 8*(ia3_2 gt vdd/2)
let cb2 = (ib0_2 gt vdd/2) + 2*(ib1_2 gt vdd/2) + 4*(ib2_2 gt vdd/2) + 8*(ib3_2 gt vdd/2)
let dd2 = cb2 - ca2 - 45
let md2 = dd2 - 16*floor(dd2/16)
if md2 > 0.5
  let ok2 = 0
end
if ok2 < 0.5
  let cerr = cerr + 1
end
if ok2 > 0.5
  let fmx = 2.3
end
meas tran ia0_3 find v(p0_3) at=3.5167n > /dev/null
meas tran ib0_3 find v(p0_3) at=518.6167n > /dev/null
meas tran ia1_3 find v(p1_3) at=3.5167n > /dev/null
meas tran ib1_3 find v(p1_3) at=518.6167n > /dev/null
meas tran ia2_3 find v(p2_3) at=3.5167n > /dev/null
meas tran ib2_3 find v(p2_3) at=518.6167n > /dev/null
meas tran ia3_3 find v(p3_3) at=3.5167n > /dev/null
meas tran ib3_3 find v(p3_3) at=518.6167n > /dev/null
let ok3 = 1
if abs(ia0_3 - vdd/2) < 0.2*vdd
  let ok3 = 0
end
if abs(ib0_3 - vdd/2) < 0.2*vdd
  let ok3 = 0
end
if abs(ia1_3 - vdd/2) < 0.2*vdd
  let ok3 = 0
end
if abs(ib1_3 - vdd/2) < 0.2*vdd
  let ok3 = 0
end
if abs(ia2_3 - vdd/2) < 0.2*vdd
  let ok3 = 0
end
if abs(ib2_3 - vdd/2) < 0.2*vdd
  let ok3 = 0
end
if abs(ia3_3 - vdd/2) < 0.2*vdd
  let ok3 = 0
end
if abs(ib3_3 - vdd/2) < 0.2*vdd
  let ok3 = 0
end
let ca3 = (ia0_3 gt vdd/2) + 2*(ia1_3 gt vdd/2) + 4*(ia2_3 gt vdd/2) + 8*(ia3_3 gt vdd/2)
let cb3 = (ib0_3 gt vdd/2) + 2*(ib1_3 gt vdd/2) + 4*(ib2_3 gt vdd/2) + 8*(ib3_3 gt vdd/2)
let dd3 = cb3 - ca3 - 45
let md3 = dd3 - 16*floor(dd3/16)
if md3 > 0.5
  let ok3 = 0
end
if ok3 > 0.5
  let fmx = 3.0
end
meas tran ia0_4 find v(p0_4) at=3.4125n > /dev/null
meas tran ib0_4 find v(p0_4) at=514.7625n > /dev/null
meas tran ia1_4 find v(p1_4) at=3.4125n > /dev/null
meas tran ib1_4 find v(p1_4) at=514.7625n > /dev/null
meas tran ia2_4 find v(p2_4) at=3.4125n > /dev/null
meas tran ib2_4 find v(p2_4) at=514.7625n > /dev/null
meas tran ia3_4 find v(p3_4) at=3.4125n > /dev/null
meas tran ib3_4 find v(p3_4) at=514.7625n > /dev/null
let ok4 = 1
if abs(ia0_4 - vdd/2) < 0.2*vdd
  let ok4 = 0
end
if abs(ib0_4 - vdd/2) < 0.2*vdd
  let ok4 = 0
end
if abs(ia1_4 - vdd/2) < 0.2*vdd
  let ok4 = 0
end
if abs(ib1_4 - vdd/2) < 0.2*vdd
  let ok4 = 0
end
if abs(ia2_4 - vdd/2) < 0.2*vdd
  let ok4 = 0
end
if abs(ib2_4 - vdd/2) < 0.2*vdd
  let ok4 = 0
end
if abs(ia3_4 - vdd/2) < 0.2*vdd
  let ok4 = 0
end
if abs(ib3_4 - vdd/2) < 0.2*vdd
  let ok4 = 0
end
let ca4 = (ia0_4 gt vdd/2) + 2*(ia1_4 gt vdd/2) + 4*(ia2_4 gt vdd/2) + 8*(ia3_4 gt vdd/2)
let cb4 = (ib0_4 gt vdd/2) + 2*(ib1_4 gt vdd/2) + 4*(ib2_4 gt vdd/2) + 8*(ib3_4 gt vdd/2)
let dd4 = cb4 - ca4 - 45
let md4 = dd4 - 16*floor(dd4/16)
if md4 > 0.5
  let ok4 = 0
end
if ok4 > 0.5
  let fmx = 4.0
end
let pw = -iav*vdd*1e6
* ---- figures
*  count_err = number of the 1.2 and 2.3 GHz runs that count wrong (0 is right);
*    fmax_ghz = highest tested frequency that counts right; power_uw = supply power of the
*    1.2 GHz instance over its counting window (en high), vdd times mean current.
echo "count_err = $&cerr"
echo "fmax_ghz = $&fmx"
echo "power_uw = $&pw"
* per frequency, not in the 'name = number' form
echo "1.2 GHz: count before $&ca0, after $&cb0, right $&ok0"
echo "1.9 GHz: count before $&ca1, after $&cb1, right $&ok1"
echo "2.3 GHz: count before $&ca2, after $&cb2, right $&ok2"
echo "3.0 GHz: count before $&ca3, after $&cb3, right $&ok3"
echo "4.0 GHz: count before $&ca4, after $&cb4, right $&ok4"
.endc
.end
