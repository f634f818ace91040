* lq_lpf: second-order passive loop filter of lepus-quad.
* Topology: R (res_high_po, 4 series units of 8 kohm, 0.69 um wide) from vctl to vc1,
*           C1 (cap_mim_m3_1) from vc1 to vss, C2 (cap_mim_m3_1) from vctl to vss.
* Budget: R ~32 kohm, C1 ~14 pF, C2 ~0.5 pF in total at vctl counting the pump's output
* (~0.10 pF at 0.9 V, 0.14 pF at 0.5 V: switches, dummies and the buffer input) and the ring's vctl input (~50 fF).
* The R unit (w=0.69, l=15.85: 8 kohm) is the same unit lq_bias uses for its V/R resistor,
* so Icp*R follows only the voltage across the bias resistor (R2).
.subckt lq_lpf vctl vc1 vss
* R: four 8 kohm units in series; same width and length as lq_bias's Rb units
XR1 vctl r1 vss sky130_fd_pr__res_high_po_0p69 l=15.85 mult=1
XR2 r1 r2 vss sky130_fd_pr__res_high_po_0p69 l=15.85 mult=1
XR3 r2 r3 vss sky130_fd_pr__res_high_po_0p69 l=15.85 mult=1
XR4 r3 vc1 vss sky130_fd_pr__res_high_po_0p69 l=15.85 mult=1
* C1: 83.5 um square mim: (83.5+0.15)^2 * 2 fF/um2 = 14.0 pF
XC1 vc1 vss sky130_fd_pr__cap_mim_m3_1 w=83.5 l=83.5 mult=1
* C2: 0.35 pF of mim; the pump (~0.1 pF) and the ring input (~50 fF) bring vctl to ~0.5 pF
XC2 vctl vss sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1 mult=1
* wire estimates: the long R meander and the routes to the pump and ring
Cwvctl vctl vss 10f $ wire estimate
Cwvc1 vc1 vss 10f $ wire estimate
.ends lq_lpf
