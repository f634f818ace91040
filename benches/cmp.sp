lepus-quad cmp bench
* ----------------------------------------------------------------------
* cmp.sp  comparator offset, decision time and power
* ----------------------------------------------------------------------

* ---- copies and figures
* Copy A: inn at 0.8 V (lq_qdet's common mode), inp ramps from 0.78 to 0.82 V over 1 us,
* clk at 100 MHz (100 decisions, 0.4 mV apart). offset_mv = inp - inn at the first
* decision with dec = 1, less half a step (the crossing lies between two decisions).
* Copy B: inn at 0.8 V, inp = 0.8 V +- 1 mV, the sign flipping every clk period, so dec
* toggles every decision: tdec_ps = clk rising (0.5 vdd) to dec's crossing of 0.5 vdd,
* the mean of a rising and a falling decision. Both outputs carry 10 fF (the logic's input).
* power_uw = supply power a copy at a 100 MHz clock (the two copies' total over 2).
* The mismatch spread (offset_3sigma_mv) comes from signoff's fixed-seed samples of this
* deck (signoff sim ... --samples N), not from a loop here: the kit's mismatch is drawn
* once a run.
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vinn inn 0 0.8
vinp inp 0 pwl(0 0.78 1.005u 0.82)
xa vdd 0 clk inp inn deca lq_cmp
ca deca 0 10f
vinp2 inp2 0 pulse(0.801 0.799 0 10p 10p 9.99n 20n)
xb vdd 0 clk inp2 inn decb lq_cmp
cb decb 0 10f
.tran 10p 1.01u
.control
set num_threads=1
run
let vh = 0.5*v(vdd)[0]
meas tran tflip when v(deca)=$&vh rise=1 td=10n
* the first clk edge at or before tflip made the decision
let k = floor((tflip - 5n)/10n)
let tck = 5n + k*10n
let offset_mv = ((0.78 + 0.04*tck/1.005u) - 0.8)*1000 - 0.2
meas tran tc1 when v(clk)=$&vh rise=3
meas tran td1 when v(decb)=$&vh cross=1 td=$&tc1
meas tran tc2 when v(clk)=$&vh rise=4
meas tran td2 when v(decb)=$&vh cross=1 td=$&tc2
let tdec_ps = ((td1 - tc1) + (td2 - tc2))/2*1e12
meas tran ic avg i(vdd) from=100n to=200n
let power_uw = -ic*v(vdd)[0]/2*1e6
echo "offset_mv = $&offset_mv"
echo "tdec_ps = $&tdec_ps"
echo "power_uw = $&power_uw"
.endc
.end
