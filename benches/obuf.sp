lepus-quad obuf bench
* ----------------------------------------------------------------------
* obuf.sp  output buffer duty, edges and power
* ----------------------------------------------------------------------

* ---- stimulus
* Drives lq_obuf with an ideal 600 MHz clock (50 % duty) into 250 fF. Its 50 ps ramps
* stand for lq_div2's output stages, which drive the buffer.
vdd vdd 0 {vdd}
va a 0 pulse(0 {vdd} 0.1n 50p 50p {833.333p-50p} 1666.667p)
xdut vdd 0 a y lq_obuf
cl y 0 250f
.tran 2p 10.2n
.control
set num_threads=1
run
let vd = v(vdd)[0]
let v20 = 0.2*vd
let v50 = 0.5*vd
let v80 = 0.8*vd
meas tran tr trig v(y) val=$&v20 rise=5 targ v(y) val=$&v80 rise=5
meas tran tf trig v(y) val=$&v80 fall=5 targ v(y) val=$&v20 fall=5
meas tran tpr trig v(a) val=$&v50 rise=5 targ v(y) val=$&v50 rise=5
meas tran tpf trig v(a) val=$&v50 fall=5 targ v(y) val=$&v50 fall=5
meas tran thi trig v(y) val=$&v50 rise=5 targ v(y) val=$&v50 fall=5
meas tran iavg avg i(vdd) from=3.4n to=10.0667n
let duty_err_pct = abs(thi/1666.667e-12 - 0.5)*100
let rise_ps = tr*1e12
let fall_ps = tf*1e12
let delay_ps = (tpr+tpf)/2*1e12
let power_uw = -iavg*vd*1e6
* ---- figures
* Measured after 4 settling cycles, at cycle 5:
*   duty_err_pct = |high time at 0.9 V - T/2| / T * 100
*   rise_ps, fall_ps = 20-80 % edge times at the pin
*   delay_ps = mean of the rising and falling 50 % delays from a to y
*   power_uw = average supply power over 4 cycles (includes the 250 fF load's CV^2 f)
echo "duty_err_pct = $&duty_err_pct"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_ps = $&delay_ps"
echo "power_uw = $&power_uw"
.endc
.end
