* ----------------------------------------------------------------------
* lq_lpf.spice  second-order passive loop filter
* ----------------------------------------------------------------------
.subckt lq_lpf vctl vc1 vss

* ---- R: 12 kohm
* One unit in series with two in parallel. The unit (w=0.69, l=15.85, 8 kohm) is lq_bias's V/R
* unit, so Icp*R follows only the voltage across the bias resistor. The kit's mult= does not
* parallel a resistor: the two parallel units are two instances.
XR1  vctl r1  vss sky130_fd_pr__res_high_po_0p69 l=15.85 mult=1 $ 8 kohm
XR2A r1   vc1 vss sky130_fd_pr__res_high_po_0p69 l=15.85 mult=1 $ 4 kohm with XR2B
XR2B r1   vc1 vss sky130_fd_pr__res_high_po_0p69 l=15.85 mult=1

* ---- C1: 35.2 pF
XC1  vc1  vss     sky130_fd_pr__cap_mim_m3_1    w=29.5  l=29.5  m=20 mult=20 $ 20 units of 1.76 pF, within the generator's 30 um

* ---- C2: 1.07 pF of MIM
* The pump's output and the ring's control input bring vctl to about 1.2 pF in all.
XC2  vctl vss     sky130_fd_pr__cap_mim_m3_1    w=11.4  l=11.4  m=4  mult=4  $ 4 units of 0.27 pF

* ---- wire estimates
Cwvctl vctl vss 10f $ wire estimate
Cwvc1  vc1  vss 20f $ wire estimate: R meander and the C1 array
.ends lq_lpf
