lepus-quad cmp bench
* ----------------------------------------------------------------------
* cmp.sp  comparator offset, decision time and power
* ----------------------------------------------------------------------
vdd vdd 0 {vdd}
* clock at 100 MHz
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)

* ---- copies at 0.8 V, lq_qdet's common mode
* offset ramp, 100 decisions 0.4 mV apart
vinn inn 0 0.8
vinp inp 0 pwl(0 0.78 1.005u 0.82)
xa vdd 0 clk inp inn deca lq_cmp
* the logic's input
ca deca 0 10f
* +-1 mV, the sign flipping every period
vinp2 inp2 0 pulse(0.801 0.799 0 10p 10p 9.99n 20n)
xb vdd 0 clk inp2 inn decb lq_cmp
cb decb 0 10f

* ---- copies at 0.6 V
* The low end of lq_qdet's common mode (0.65 V at ss, 1.71 V, -40 C). A comparator that never
* decides here leaves its measure unmet and the run void.
vinnl innl 0 0.6
vinpl inpl 0 pwl(0 0.58 1.005u 0.62)
xc vdd 0 clk inpl innl decc lq_cmp
cc decc 0 10f
vinp2l inp2l 0 pulse(0.601 0.599 0 10p 10p 9.99n 20n)
xd vdd 0 clk inp2l innl decd lq_cmp
cd decd 0 10f

.tran 10p 1.01u
.control
set num_threads=1
run
let vh = 0.5*v(vdd)[0]

* ---- offset at 0.8 V
* The first clk edge at or before dec's rise made the decision; the crossing lies between two
* decisions, hence half a step off. The kit draws mismatch once a run, so the spread comes from
* signoff's fixed-seed samples of this deck, not from a loop here.
meas tran tflip when v(deca)=$&vh rise=1 td=10n
let k = floor((tflip - 5n)/10n)
let tck = 5n + k*10n
let offset_mv = ((0.78 + 0.04*tck/1.005u) - 0.8)*1000 - 0.2

* ---- decision time at 0.8 V
* clk rising to dec's crossing, mean of a rising and a falling decision
meas tran tc1 when v(clk)=$&vh rise=3
meas tran td1 when v(decb)=$&vh cross=1 td=$&tc1
meas tran tc2 when v(clk)=$&vh rise=4
meas tran td2 when v(decb)=$&vh cross=1 td=$&tc2
let tdec_ps = ((td1 - tc1) + (td2 - tc2))/2*1e12

* ---- offset and decision time at 0.6 V
meas tran tflipl when v(decc)=$&vh rise=1 td=10n
let kl = floor((tflipl - 5n)/10n)
let tckl = 5n + kl*10n
let offset_low_mv = ((0.58 + 0.04*tckl/1.005u) - 0.6)*1000 - 0.2
meas tran td1l when v(decd)=$&vh cross=1 td=$&tc1
meas tran td2l when v(decd)=$&vh cross=1 td=$&tc2
let tdec_low_ps = ((td1l - tc1) + (td2l - tc2))/2*1e12

* ---- power a copy
meas tran ic avg i(vdd) from=100n to=200n
let power_uw = -ic*v(vdd)[0]/4*1e6

* ---- figures
echo "offset_mv = $&offset_mv"
echo "tdec_ps = $&tdec_ps"
echo "offset_low_mv = $&offset_low_mv"
echo "tdec_low_ps = $&tdec_low_ps"
echo "power_uw = $&power_uw"
.endc
.end
