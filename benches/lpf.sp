* lpf bench: lq_lpf alone (R, C1, C2 and its wire estimates), measured by small-signal AC runs
* r_kohm : 1 V AC at vctl, vc1 held at 0 by a 0 V source, 1 kHz: R = 1/Re(current into vc1's source)
* c2_pf  : same drive at 1 MHz: Im(vctl source current - R current)/(2 pi f); C2 plus vctl wire load
* c1_pf  : 1 V AC at vc1, vctl held at 0, 1 kHz: Im(vc1 source current - R current)/(2 pi f)
XF1 a1 b1 0 lq_lpf
Va1 a1 0 dc 0 ac 1
Vb1 b1 0 dc 0 ac 0
.control
ac lin 1 1k 1k
let r_k = 1/real(i(Vb1))/1000
echo "r_kohm = $&r_k"
ac lin 1 1meg 1meg
let c2_f = imag(-i(Va1) - i(Vb1))/(2*3.14159265*1e6)*1e12
echo "c2_pf = $&c2_f"
alter Va1 ac = 0
alter Vb1 ac = 1
ac lin 1 1k 1k
let c1_f = imag(-i(Vb1) - i(Va1))/(2*3.14159265*1e3)*1e12
echo "c1_pf = $&c1_f"
.endc
.end
