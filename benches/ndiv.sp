lepus-quad ndiv bench
* ----------------------------------------------------------------------
* ndiv.sp  divider ratios, delay, first edge and reset
* ----------------------------------------------------------------------

* ---- stimulus
*  - Two lq_ndiv instances, one clocked at 600 MHz (X6), one at 800 MHz (X8, the margin check),
*    each by an ideal rail-to-rail ck source with 50 ps ramps (an inverter's edges), fb loaded
*    with 3 fF (the PFD's fb pin and wire).
*  - Reset: the 600 MHz instance runs six ck cycles with rstb high (from whatever state the
*    operating point gave), ck then stops high and rstb falls 0.3 cycle later; ck stays high
*    through reset (as lq_div2 in reset stops its I tap high), rstb rises 2.2 cycles later and
*    ck starts a quarter period after that. The 800 MHz instance's ck runs through a reset
*    of 4 cycles and rstb rises half a cycle before a rising edge. Edge 1 is the first ck
*    rising edge after rstb rises.
*    n[3:0] starts at code 0; after each fb rising edge, half a ck cycle later, n steps to the
*    next code (0, 1, ... 15), so each fb period divides by the code set just before it: the
*    divider reads n at its terminal count, two ck edges after fb rises.
*  - The fb rising edges (50 %) are measured; each period over the ck period is the ratio of
*    its code. A period that is not the clamped N (6 for 0-5, 12 for 13-15) within 0.25 cycle
*    counts as an error; a missing or extra fb edge shifts all that follow, so it shows too.
Vdd6 vdd6 0 {vdd}
Vdd8 vdd8 0 {vdd}
* ---- 600 MHz instance: ck held high during reset, as lq_div2's I tap in reset
Vck6 ck6 cka6 PULSE({vdd} 0 15.5833n 50p 50p 783.33p 1666.6667p)
Vcka6 cka6 0 PWL(0 {-vdd} 1.0000n {-vdd} 1.0500n 0 1.8333n 0 1.8833n {-vdd} 2.6667n {-vdd} 2.7167n 0 3.5000n 0 3.5500n {-vdd} 4.3333n {-vdd} 4.3833n 0 5.1667n 0 5.2167n {-vdd} 6.0000n {-vdd} 6.0500n 0 6.8333n 0 6.8833n {-vdd} 7.6667n {-vdd} 7.7167n 0 8.5000n 0 8.5500n {-vdd} 9.3333n {-vdd} 9.3833n 0 10.1667n 0 10.2167n {-vdd} 11.0000n {-vdd} 11.0500n 0)
Vrs6 rstb6 0 PWL(0 {vdd} 11.5000n {vdd} 11.5500n 0 15.1667n 0 15.2167n {vdd})
Vn0_6 n0_6 0 PWL(0 {vdd*0} 23.9417n {vdd*0} 23.9917n {vdd*1} 33.9417n {vdd*1} 33.9917n {vdd*0} 43.9417n {vdd*0} 43.9917n {vdd*1} 53.9417n {vdd*1} 53.9917n {vdd*0} 63.9417n {vdd*0} 63.9917n {vdd*1} 73.9417n {vdd*1} 73.9917n {vdd*0} 83.9417n {vdd*0} 83.9917n {vdd*1} 95.6083n {vdd*1} 95.6583n {vdd*0} 108.9417n {vdd*0} 108.9917n {vdd*1} 123.9417n {vdd*1} 123.9917n {vdd*0} 140.6083n {vdd*0} 140.6583n {vdd*1} 158.9417n {vdd*1} 158.9917n {vdd*0} 178.9417n {vdd*0} 178.9917n {vdd*1} 198.9417n {vdd*1} 198.9917n {vdd*0} 218.9417n {vdd*0} 218.9917n {vdd*1})
Vn1_6 n1_6 0 PWL(0 {vdd*0} 33.9417n {vdd*0} 33.9917n {vdd*1} 53.9417n {vdd*1} 53.9917n {vdd*0} 73.9417n {vdd*0} 73.9917n {vdd*1} 95.6083n {vdd*1} 95.6583n {vdd*0} 123.9417n {vdd*0} 123.9917n {vdd*1} 158.9417n {vdd*1} 158.9917n {vdd*0} 198.9417n {vdd*0} 198.9917n {vdd*1})
Vn2_6 n2_6 0 PWL(0 {vdd*0} 53.9417n {vdd*0} 53.9917n {vdd*1} 95.6083n {vdd*1} 95.6583n {vdd*0} 158.9417n {vdd*0} 158.9917n {vdd*1})
Vn3_6 n3_6 0 PWL(0 {vdd*0} 95.6083n {vdd*0} 95.6583n {vdd*1})
X6 vdd6 0 ck6 n0_6 n1_6 n2_6 n3_6 rstb6 fb6 lq_ndiv
Cfb6 fb6 0 3f
* ---- 800 MHz instance: ck running during reset
Vck8 ck8 0 PULSE(0 {vdd} 1.0000n 50p 50p 575.00p 1250.0000p)
Vrs8 rstb8 0 PWL(0 0 6.6250n 0 6.6750n {vdd})
Vn0_8 n0_8 0 PWL(0 {vdd*0} 12.9000n {vdd*0} 12.9500n {vdd*1} 20.4000n {vdd*1} 20.4500n {vdd*0} 27.9000n {vdd*0} 27.9500n {vdd*1} 35.4000n {vdd*1} 35.4500n {vdd*0} 42.9000n {vdd*0} 42.9500n {vdd*1} 50.4000n {vdd*1} 50.4500n {vdd*0} 57.9000n {vdd*0} 57.9500n {vdd*1} 66.6500n {vdd*1} 66.7000n {vdd*0} 76.6500n {vdd*0} 76.7000n {vdd*1} 87.9000n {vdd*1} 87.9500n {vdd*0} 100.4000n {vdd*0} 100.4500n {vdd*1} 114.1500n {vdd*1} 114.2000n {vdd*0} 129.1500n {vdd*0} 129.2000n {vdd*1} 144.1500n {vdd*1} 144.2000n {vdd*0} 159.1500n {vdd*0} 159.2000n {vdd*1})
Vn1_8 n1_8 0 PWL(0 {vdd*0} 20.4000n {vdd*0} 20.4500n {vdd*1} 35.4000n {vdd*1} 35.4500n {vdd*0} 50.4000n {vdd*0} 50.4500n {vdd*1} 66.6500n {vdd*1} 66.7000n {vdd*0} 87.9000n {vdd*0} 87.9500n {vdd*1} 114.1500n {vdd*1} 114.2000n {vdd*0} 144.1500n {vdd*0} 144.2000n {vdd*1})
Vn2_8 n2_8 0 PWL(0 {vdd*0} 35.4000n {vdd*0} 35.4500n {vdd*1} 66.6500n {vdd*1} 66.7000n {vdd*0} 114.1500n {vdd*0} 114.2000n {vdd*1})
Vn3_8 n3_8 0 PWL(0 {vdd*0} 66.6500n {vdd*0} 66.7000n {vdd*1})
X8 vdd8 0 ck8 n0_8 n1_8 n2_8 n3_8 rstb8 fb8 lq_ndiv
Cfb8 fb8 0 3f

.tran 20p 241.442n
.control
set num_threads=1
run
let vdd = mean(v(vdd6))
let vh = vdd/2
* 600 MHz: fb rising edges 1..16 after rstb rises
meas tran t6_0 when v(fb6)=vh rise=1 td=15.1667n > /dev/null
meas tran t6_1 when v(fb6)=vh rise=2 td=15.1667n > /dev/null
meas tran t6_2 when v(fb6)=vh rise=3 td=15.1667n > /dev/null
meas tran t6_3 when v(fb6)=vh rise=4 td=15.1667n > /dev/null
meas tran t6_4 when v(fb6)=vh rise=5 td=15.1667n > /dev/null
meas tran t6_5 when v(fb6)=vh rise=6 td=15.1667n > /dev/null
meas tran t6_6 when v(fb6)=vh rise=7 td=15.1667n > /dev/null
meas tran t6_7 when v(fb6)=vh rise=8 td=15.1667n > /dev/null
meas tran t6_8 when v(fb6)=vh rise=9 td=15.1667n > /dev/null
meas tran t6_9 when v(fb6)=vh rise=10 td=15.1667n > /dev/null
meas tran t6_10 when v(fb6)=vh rise=11 td=15.1667n > /dev/null
meas tran t6_11 when v(fb6)=vh rise=12 td=15.1667n > /dev/null
meas tran t6_12 when v(fb6)=vh rise=13 td=15.1667n > /dev/null
meas tran t6_13 when v(fb6)=vh rise=14 td=15.1667n > /dev/null
meas tran t6_14 when v(fb6)=vh rise=15 td=15.1667n > /dev/null
meas tran t6_15 when v(fb6)=vh rise=16 td=15.1667n > /dev/null
let ne6 = 0
let r6_1 = (t6_1 - t6_0)/1.666667e-09
if abs(r6_1 - 6) > 0.25
  let ne6 = ne6 + 1
end
let r6_2 = (t6_2 - t6_1)/1.666667e-09
if abs(r6_2 - 6) > 0.25
  let ne6 = ne6 + 1
end
let r6_3 = (t6_3 - t6_2)/1.666667e-09
if abs(r6_3 - 6) > 0.25
  let ne6 = ne6 + 1
end
let r6_4 = (t6_4 - t6_3)/1.666667e-09
if abs(r6_4 - 6) > 0.25
  let ne6 = ne6 + 1
end
let r6_5 = (t6_5 - t6_4)/1.666667e-09
if abs(r6_5 - 6) > 0.25
  let ne6 = ne6 + 1
end
let r6_6 = (t6_6 - t6_5)/1.666667e-09
if abs(r6_6 - 6) > 0.25
  let ne6 = ne6 + 1
end
let r6_7 = (t6_7 - t6_6)/1.666667e-09
if abs(r6_7 - 7) > 0.25
  let ne6 = ne6 + 1
end
let r6_8 = (t6_8 - t6_7)/1.666667e-09
if abs(r6_8 - 8) > 0.25
  let ne6 = ne6 + 1
end
let r6_9 = (t6_9 - t6_8)/1.666667e-09
if abs(r6_9 - 9) > 0.25
  let ne6 = ne6 + 1
end
let r6_10 = (t6_10 - t6_9)/1.666667e-09
if abs(r6_10 - 10) > 0.25
  let ne6 = ne6 + 1
end
let r6_11 = (t6_11 - t6_10)/1.666667e-09
if abs(r6_11 - 11) > 0.25
  let ne6 = ne6 + 1
end
let r6_12 = (t6_12 - t6_11)/1.666667e-09
if abs(r6_12 - 12) > 0.25
  let ne6 = ne6 + 1
end
let r6_13 = (t6_13 - t6_12)/1.666667e-09
if abs(r6_13 - 12) > 0.25
  let ne6 = ne6 + 1
end
let r6_14 = (t6_14 - t6_13)/1.666667e-09
if abs(r6_14 - 12) > 0.25
  let ne6 = ne6 + 1
end
let r6_15 = (t6_15 - t6_14)/1.666667e-09
if abs(r6_15 - 12) > 0.25
  let ne6 = ne6 + 1
end
let fe6 = floor((t6_0 - 1.477500e-08)/1.666667e-09)
if abs(fe6 - 5) > 0
  let ne6 = ne6 + 1
end
let dl6 = t6_0 - (1.477500e-08 + fe6*1.666667e-09)
meas tran fr6 max v(fb6) from=11.8000n to=15.1667n > /dev/null
* 800 MHz: fb rising edges 1..16 after rstb rises
meas tran t8_0 when v(fb8)=vh rise=1 td=6.6250n > /dev/null
meas tran t8_1 when v(fb8)=vh rise=2 td=6.6250n > /dev/null
meas tran t8_2 when v(fb8)=vh rise=3 td=6.6250n > /dev/null
meas tran t8_3 when v(fb8)=vh rise=4 td=6.6250n > /dev/null
meas tran t8_4 when v(fb8)=vh rise=5 td=6.6250n > /dev/null
meas tran t8_5 when v(fb8)=vh rise=6 td=6.6250n > /dev/null
meas tran t8_6 when v(fb8)=vh rise=7 td=6.6250n > /dev/null
meas tran t8_7 when v(fb8)=vh rise=8 td=6.6250n > /dev/null
meas tran t8_8 when v(fb8)=vh rise=9 td=6.6250n > /dev/null
meas tran t8_9 when v(fb8)=vh rise=10 td=6.6250n > /dev/null
meas tran t8_10 when v(fb8)=vh rise=11 td=6.6250n > /dev/null
meas tran t8_11 when v(fb8)=vh rise=12 td=6.6250n > /dev/null
meas tran t8_12 when v(fb8)=vh rise=13 td=6.6250n > /dev/null
meas tran t8_13 when v(fb8)=vh rise=14 td=6.6250n > /dev/null
meas tran t8_14 when v(fb8)=vh rise=15 td=6.6250n > /dev/null
meas tran t8_15 when v(fb8)=vh rise=16 td=6.6250n > /dev/null
let ne8 = 0
let r8_1 = (t8_1 - t8_0)/1.250000e-09
if abs(r8_1 - 6) > 0.25
  let ne8 = ne8 + 1
end
let r8_2 = (t8_2 - t8_1)/1.250000e-09
if abs(r8_2 - 6) > 0.25
  let ne8 = ne8 + 1
end
let r8_3 = (t8_3 - t8_2)/1.250000e-09
if abs(r8_3 - 6) > 0.25
  let ne8 = ne8 + 1
end
let r8_4 = (t8_4 - t8_3)/1.250000e-09
if abs(r8_4 - 6) > 0.25
  let ne8 = ne8 + 1
end
let r8_5 = (t8_5 - t8_4)/1.250000e-09
if abs(r8_5 - 6) > 0.25
  let ne8 = ne8 + 1
end
let r8_6 = (t8_6 - t8_5)/1.250000e-09
if abs(r8_6 - 6) > 0.25
  let ne8 = ne8 + 1
end
let r8_7 = (t8_7 - t8_6)/1.250000e-09
if abs(r8_7 - 7) > 0.25
  let ne8 = ne8 + 1
end
let r8_8 = (t8_8 - t8_7)/1.250000e-09
if abs(r8_8 - 8) > 0.25
  let ne8 = ne8 + 1
end
let r8_9 = (t8_9 - t8_8)/1.250000e-09
if abs(r8_9 - 9) > 0.25
  let ne8 = ne8 + 1
end
let r8_10 = (t8_10 - t8_9)/1.250000e-09
if abs(r8_10 - 10) > 0.25
  let ne8 = ne8 + 1
end
let r8_11 = (t8_11 - t8_10)/1.250000e-09
if abs(r8_11 - 11) > 0.25
  let ne8 = ne8 + 1
end
let r8_12 = (t8_12 - t8_11)/1.250000e-09
if abs(r8_12 - 12) > 0.25
  let ne8 = ne8 + 1
end
let r8_13 = (t8_13 - t8_12)/1.250000e-09
if abs(r8_13 - 12) > 0.25
  let ne8 = ne8 + 1
end
let r8_14 = (t8_14 - t8_13)/1.250000e-09
if abs(r8_14 - 12) > 0.25
  let ne8 = ne8 + 1
end
let r8_15 = (t8_15 - t8_14)/1.250000e-09
if abs(r8_15 - 12) > 0.25
  let ne8 = ne8 + 1
end
let fe8 = floor((t8_0 - 6.025000e-09)/1.250000e-09)
if abs(fe8 - 5) > 0
  let ne8 = ne8 + 1
end
let dl8 = t8_0 - (6.025000e-09 + fe8*1.250000e-09)
meas tran fr8 max v(fb8) from=0.0000n to=6.6250n > /dev/null
meas tran iav avg i(Vdd6) from=0 to=241.442n > /dev/null
let fbok = 1
if fr6 > 0.1*vdd
  let fbok = 0
end
if fr8 > 0.1*vdd
  let fbok = 0
end
* ---- figures
*  ratio_err_codes (600 MHz), ratio_err_codes_800; delay_ps = ck rising 50 % to fb
*    rising 50 % (first edge, 600 MHz); delay_800_ps the same at 800 MHz; first_edge_cycles =
*    the ck rising edge (counted from the first after rstb rises) that launches the first fb
*    edge, at N = 6 (600 MHz instance; the 800 MHz one must agree, else it counts as an error);
*    fb_rst_ok = 1 when fb stays below 10 % of vdd while rstb = 0 (from 0.3 ns after it falls);
*    current_ua = mean supply current of the 600 MHz instance over the run.
echo "ratio_err_codes = $&ne6"
echo "ratio_err_codes_800 = $&ne8"
let f_d = dl6*1e12
echo "delay_ps = $&f_d"
let f_d8 = dl8*1e12
echo "delay_800_ps = $&f_d8"
echo "first_edge_cycles = $&fe6"
echo "fb_rst_ok = $&fbok"
let f_i = -iav*1e6
echo "current_ua = $&f_i"
* the ratios, one line per code, not in the 'name = number' form
echo "code 1: ratio at 600 MHz $&r6_1, at 800 MHz $&r8_1"
echo "code 2: ratio at 600 MHz $&r6_2, at 800 MHz $&r8_2"
echo "code 3: ratio at 600 MHz $&r6_3, at 800 MHz $&r8_3"
echo "code 4: ratio at 600 MHz $&r6_4, at 800 MHz $&r8_4"
echo "code 5: ratio at 600 MHz $&r6_5, at 800 MHz $&r8_5"
echo "code 6: ratio at 600 MHz $&r6_6, at 800 MHz $&r8_6"
echo "code 7: ratio at 600 MHz $&r6_7, at 800 MHz $&r8_7"
echo "code 8: ratio at 600 MHz $&r6_8, at 800 MHz $&r8_8"
echo "code 9: ratio at 600 MHz $&r6_9, at 800 MHz $&r8_9"
echo "code 10: ratio at 600 MHz $&r6_10, at 800 MHz $&r8_10"
echo "code 11: ratio at 600 MHz $&r6_11, at 800 MHz $&r8_11"
echo "code 12: ratio at 600 MHz $&r6_12, at 800 MHz $&r8_12"
echo "code 13: ratio at 600 MHz $&r6_13, at 800 MHz $&r8_13"
echo "code 14: ratio at 600 MHz $&r6_14, at 800 MHz $&r8_14"
echo "code 15: ratio at 600 MHz $&r6_15, at 800 MHz $&r8_15"
.endc
.end
