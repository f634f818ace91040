lepus-quad lpf bench
* ----------------------------------------------------------------------
* lpf.sp  filter R, C1 and C2 by small-signal runs
* ----------------------------------------------------------------------

XF  a b 0 lq_lpf
Va  a 0 dc 0.9 ac 1
Vb  b 0 dc 0.9 ac 0

.control
* ---- R and C2: 1 V at vctl, vc1 held
* R from the current into vc1's source at 1 kHz; C2 (with the vctl wire load) from the rest of
* vctl's current at 1 MHz.
ac lin 1 1k 1k
let r_k = 1/real(i(Vb))/1000
echo "r_kohm = $&r_k"
ac lin 1 1meg 1meg
let c2_f = imag(-i(Va) - i(Vb))/(2*pi*1e6)*1e12
echo "c2_pf = $&c2_f"

* ---- C1: 1 V at vc1, vctl held
alter Va ac = 0
alter Vb ac = 1
ac lin 1 1k 1k
let c1_f = imag(-i(Vb) - i(Va))/(2*pi*1e3)*1e12
echo "c1_pf = $&c1_f"
.endc
.end
