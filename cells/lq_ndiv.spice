* ----------------------------------------------------------------------
* lq_ndiv.spice  feedback divider by 6 to 12, retimed
* ----------------------------------------------------------------------
.subckt lq_ndiv vdd vss ck n0 n1 n2 n3 rstb fb

* ---- clamp: V = clamp(n, 6, 12)
* Static, minimum devices (n changes rarely). The load value is read only at the terminal count, so
* a change of n applies from the next full period; codes 0-5 divide by 6 and 13-15 by 12.
* lo = n < 6 = NOT(n3 OR (n2 AND n1)) (AOI21)
Xc1n lo  n2 c1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
Xc2n c1  n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
Xc3n lo  n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
Xc4p c2  n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
Xc5p lo  n2 c2  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
Xc6p lo  n1 c2  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
Xc7n lob lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lob = NOT lo
Xc7p lob lo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lob = NOT lo
* hib = NOT(n > 12) = NOT(n3 AND n2 AND (n1 OR n0))
Xc8n  hib n3 c3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
Xc9n  c3  n2 c4  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
Xc10n c4  n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
Xc11n c4  n0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
Xc12p hib n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
Xc13p hib n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
Xc14p c5  n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
Xc15p hib n0 c5  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
* v3b = NOT n3 (V3 = n3)
Xc16n v3b n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
Xc16p v3b n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
* v2b = NOT(n2 OR lo)
Xc17n v2b n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
Xc18n v2b lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
Xc19p c6  n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
Xc20p v2b lo c6  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
* v1b = NOT(lo OR (n1 AND hib)) (AOI21)
Xc21n v1b n1  c7  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
Xc22n c7  hib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
Xc23n v1b lo  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
Xc24p c8  lo  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
Xc25p v1b n1  c8  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
Xc26p v1b hib c8  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
* v0b = NOT(n0 AND lob AND hib) (NAND3)
Xc27n v0b n0  c9  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
Xc28n c9  lob c10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
Xc29n c10 hib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
Xc30p v0b n0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
Xc31p v0b lob vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic
Xc32p v0b hib vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static logic

* ---- next-state logic
* A 4-bit down counter s[3:0] counts N, N-1 ... 1 and loads V on the edge after s = 1 (TC):
* D = dec OR (TC AND V), dec = s - 1 from AOI22 XOR/XNOR. One ck period at 800 MHz at ss holds
* about 4 gates after a flop.
* ndec1 = s1 XOR s0 = AOI22(s1, s0, s1b, s0b)
Xl1n e1 s1  l1  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ W=0.64: stacked pair, on the counter's critical path
Xl2n l1 s0  vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ W=0.64
Xl3n e1 s1b l2  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ W=0.64
Xl4n l2 s0b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ W=0.64
Xl5p l3 s1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84: stacked pull-up
Xl6p l3 s0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84
Xl7p e1 s1b l3  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84
Xl8p e1 s0b l3  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84
* z10 = NOR(s1, s0), z10b = NAND(s1b, s0b)
Xl9n  z10  s1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: light fan-out
Xl10n z10  s0  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xl11p l4   s1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84: series pull-up
Xl12p z10  s0  l4  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84
Xl13n z10b s1b l5  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ W=0.64: series pull-down
Xl14n l5   s0b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ W=0.64
Xl15p z10b s1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xl16p z10b s0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* ndec2 = s2 XNOR z10 = AOI22(s2, z10b, s2b, z10)
Xl17n e2 s2   l6  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ W=0.64
Xl18n l6 z10b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ W=0.64
Xl19n e2 s2b  l7  vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ W=0.64
Xl20n l7 z10  vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ W=0.64
Xl21p l8 s2   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84
Xl22p l8 z10b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84
Xl23p e2 s2b  l8  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84
Xl24p e2 z10  l8  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84
* z210 = NOR(s2, z10b), z210b = NAND(s2b, z10)
Xl25n z210  s2   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xl26n z210  z10b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xl27p l9    s2   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84: series pull-up
Xl28p z210  z10b l9  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84
Xl29n z210b s2b  l10 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ W=0.64: series pull-down
Xl30n l10   z10  vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ W=0.64
Xl31p z210b s2b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xl32p z210b z10  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* ndec3 = s3 XNOR z210 = AOI22(s3, z210b, s3b, z210)
Xl33n e3  s3    l11 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ W=0.64
Xl34n l11 z210b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ W=0.64
Xl35n e3  s3b   l12 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ W=0.64
Xl36n l12 z210  vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ W=0.64
Xl37p l13 s3    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84
Xl38p l13 z210b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84
Xl39p e3  s3b   l13 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84
Xl40p e3  z210  l13 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84
* tcb = NOT(s = 1) = NAND4(s3b, s2b, s1b, s0)
Xl41n tcb s3b l14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84: four in series, drives four gates
Xl42n l14 s2b l15 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84
Xl43n l15 s1b l16 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84
Xl44n l16 s0  vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84
Xl45p tcb s3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: parallel pull-ups
Xl46p tcb s2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xl47p tcb s1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xl48p tcb s0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* d[i] = NOT(ndec[i] AND (tcb OR v[i]b)) = dec OR (TC AND V) (OAI21), i = 1..3
Xl49n d1  e1  l17 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ W=0.64: stacked pull-down
Xl50n l17 tcb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ W=0.64
Xl51n l17 v1b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ W=0.64
Xl52p d1  e1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84
Xl53p l18 tcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84: series pull-up
Xl54p d1  v1b l18 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84
Xl55n d2  e2  l19 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as d1
Xl56n l19 tcb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as d1
Xl57n l19 v2b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as d1
Xl58p d2  e2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as d1
Xl59p l20 tcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as d1
Xl60p d2  v2b l20 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as d1
Xl61n d3  e3  l21 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as d1
Xl62n l21 tcb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as d1
Xl63n l21 v3b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as d1
Xl64p d3  e3  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as d1
Xl65p l22 tcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as d1
Xl66p d3  v3b l22 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as d1
* fbd = (s = 2 or 3) = NOR3(s3, s2, s1b)
Xl67n fbd s3  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xl68n fbd s2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xl69n fbd s1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xl70p l23 s3  vdd vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 nf=1 m=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ W=1.0: three in series
Xl71p l24 s2  l23 vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 nf=1 m=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ W=1.0
Xl72p fbd s1b l24 vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 nf=1 m=1 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ W=1.0

* ---- flop 0: S1 = clocked NOT(s0 AND (tcb OR v0b))
* TSPC flops: S1 clocked stage, transparent while ck is low; S2 precharged evaluate stage; S3
* output (QB). Reset is asynchronous at any ck level: rst holds Y low, so QB = 1. Bit 0 is stored
* inverted (t0 = NOT s0), so the all-zero reset state is s = 1, the terminal count.
Xf0p4 f0a s0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84: S1 pull-up network
Xf0p5 f0b tcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84
Xf0p6 f0a v0b f0b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84
Xf0p7 x0  ck  f0a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W=0.42: clocked pull-up next to X, light ck load
Xf0n6 x0  s0  f0c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84: S1 pull-down
Xf0n7 f0c tcb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84
Xf0n8 f0c v0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84
Xf0p1 f0d rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ S2 precharge, off during reset
Xf0p2 y0  ck  f0d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W=0.42: precharges Y in the ck low phase (>= 400 ps); light ck load
Xf0n1 y0  x0  f0e vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ S2 evaluate
Xf0n2 f0e ck  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ S2 evaluate clock
Xf0n3 y0  rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset: holds Y low, so QB = 1 (Q = 0) whatever ck does
Xf0p3 s0  y0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ S3 pull-up
Xf0n4 s0  ck  f0f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ S3 pull-down, weaker than S2's (small glitch at a hold edge)
Xf0n5 f0f y0  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ S3 pull-down
Xf0n9 s0b s0  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ Q0 = t0 = s0b
Xf0p8 s0b s0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Q0 = t0 = s0b

* ---- flops 1 to 3: S1 = clocked inverter of d
Xf1p4 f1a d1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84: S1 pull-up
Xf1p7 x1  ck  f1a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W=0.42: clocked pull-up, light ck load
Xf1n6 x1  d1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ S1 pull-down
Xf1p1 f1d rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ S2 precharge, off during reset
Xf1p2 y1  ck  f1d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W=0.42: precharges Y in the ck low phase (>= 400 ps); light ck load
Xf1n1 y1  x1  f1e vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ S2 evaluate
Xf1n2 f1e ck  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ S2 evaluate clock
Xf1n3 y1  rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset: holds Y low, so QB = 1 (Q = 0) whatever ck does
Xf1p3 s1b y1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ S3 pull-up
Xf1n4 s1b ck  f1f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ S3 pull-down, weaker than S2's (small glitch at a hold edge)
Xf1n5 f1f y1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ S3 pull-down
Xf1n9 s1  s1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ Q1 = s1
Xf1p8 s1  s1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Q1 = s1

Xf2p4 f2a d2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84: S1 pull-up (as flop 1)
Xf2p7 x2  ck  f2a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W=0.42: clocked pull-up, light ck load
Xf2n6 x2  d2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ S1 pull-down
Xf2p1 f2d rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ S2 precharge, off during reset
Xf2p2 y2  ck  f2d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W=0.42: precharges Y in the ck low phase (>= 400 ps); light ck load
Xf2n1 y2  x2  f2e vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ S2 evaluate
Xf2n2 f2e ck  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ S2 evaluate clock
Xf2n3 y2  rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset: holds Y low, so QB = 1 (Q = 0) whatever ck does
Xf2p3 s2b y2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ S3 pull-up
Xf2n4 s2b ck  f2f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ S3 pull-down, weaker than S2's (small glitch at a hold edge)
Xf2n5 f2f y2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ S3 pull-down
Xf2n9 s2  s2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ Q2 = s2
Xf2p8 s2  s2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Q2 = s2

Xf3p4 f3a d3  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84: S1 pull-up (as flop 1)
Xf3p7 x3  ck  f3a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W=0.42: clocked pull-up, light ck load
Xf3n6 x3  d3  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ S1 pull-down
Xf3p1 f3d rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ S2 precharge, off during reset
Xf3p2 y3  ck  f3d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W=0.42: precharges Y in the ck low phase (>= 400 ps); light ck load
Xf3n1 y3  x3  f3e vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ S2 evaluate
Xf3n2 f3e ck  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ S2 evaluate clock
Xf3n3 y3  rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset: holds Y low, so QB = 1 (Q = 0) whatever ck does
Xf3p3 s3b y3  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ S3 pull-up
Xf3n4 s3b ck  f3f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ S3 pull-down, weaker than S2's (small glitch at a hold edge)
Xf3n5 f3f y3  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ S3 pull-down
Xf3n9 s3  s3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ Q3 = s3
Xf3p8 s3  s3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Q3 = s3

* ---- retiming flop and output
* fbd = (s = 3 or 2) is retimed by ck, so fb rises on the ck edge where s goes 3 to 2 and stays high
* two ck cycles; fb = NOR(qbr, rst). After rstb rises, the first ck rising edge loads V and fb's
* first rising edge follows on ck edge N-1; rstb should rise ~0.2 ns before a ck edge for it to count.
Xrp4 r1a fbd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ W=0.84: S1 pull-up
Xrp7 xr  ck   r1a vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ W=0.64: clocked pull-up
Xrn6 xr  fbd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ S1 pull-down
Xrp1 r1d rst  vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ S2 precharge, off during reset
Xrp2 yr  ck   r1d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W=0.42: precharges Y in the ck low phase (>= 400 ps); light ck load
Xrn1 yr  xr   r1e vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 m=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ S2 evaluate: W=1.26, twice S3's, so the QB glitch at a hold edge stays small
Xrn2 r1e ck   vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 m=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ S2 evaluate clock
Xrn3 yr  rst  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset: holds Y low, so QB = 1 (Q = 0) whatever ck does
Xrp3 qbr yr   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ S3 pull-up
Xrn4 qbr ck   r1f vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ S3 pull-down, weaker than S2's (small glitch at a hold edge)
Xrn5 r1f yr   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W=0.42: the narrower series device bounds the hold-edge glitch on qbr (dip to ~1.3 V at ss)
Xo1n rst rstb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ rst = NOT rstb: W=0.64 drives the ten reset gates (~10 fF), rstb is slow
Xo1p rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 m=1 ad=0.3654 as=0.3654 pd=3.1  ps=3.1  $ rst = NOT rstb
Xo2n fb  qbr  vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ fb = NOR(qbr, rst): W=0.64 drives the PFD's fb pin (~2 fF) and wire
Xo3n fb  rst  vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ W=0.64: rstb=0 holds fb low at once
Xo4p o1  rst  vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ W=1.68: series pull-up, sharp rising fb edge
Xo5p fb  qbr  o1  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ W=1.68: qbr next to the output (the timing input)

* ---- wire estimates
Cwck ck vss 3f    $ wire estimate: ck runs to five flops
Cwtcb tcb vss 1f  $ wire estimate
Cwfb fb vss 2f    $ wire estimate
.ends lq_ndiv
