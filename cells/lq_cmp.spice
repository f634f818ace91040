* ----------------------------------------------------------------------
* lq_cmp.spice  StrongARM comparator with hold latch
* ----------------------------------------------------------------------
.subckt lq_cmp vdd vss clk inp inn dec
* ---- StrongARM latch
* Decides on clk's rising edge: dec = 1 when inp > inn, held until the next rising edge.
* tail: W=4 on clk, sinks ~0.5 mA at the start of a decision
XT tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 m=1 ad=0.58 as=1.16 pd=4.58 ps=9.16
* input pair: W=8 L=0.5 in 4 fingers, area for a 10 mV 3-sigma offset (about 0.5 deg). The pair is
* lvt: lq_qdet's outputs sit near 0.65 V at ss, 1.71 V and -40 C, where a standard pair never
* resolved and the latch kept the previous decision.
XIP dp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4 m=1 ad=1.16 as=1.74 pd=9.16 ps=13.74
XIN dn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4 m=1 ad=1.16 as=1.74 pd=9.16 ps=13.74
* cross-coupled nfets (W=2, L=0.3 for matching) and pfets (W=2, L=0.3)
XNL ol or dp  vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR or ol dn  vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPL ol or vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPR or ol vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* precharge (clk=0): outputs and the pair's drains to vdd; W=1 resets in < 1 ns
XRL  ol clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRR  or clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDL dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDR dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- buffers and hold latch
* Identical inverters isolate ol and or from the SR latch, whose load depends on its state
* (without them the held state gave ~5 mV of hysteresis).
XBLP sl ol vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 m=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XBLN sl ol vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XBRP sr or vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 nf=1 m=1 ad=0.29  as=0.29  pd=2.58 ps=2.58
XBRN sr or vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NOR SR latch: sl high sets dec = 1, sr high resets it, both low (precharge) holds; minimum size
XS1P s1   sr   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS2P dec  decb s1  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS1N dec  sr   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2N dec  decb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1P r1   sl   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR2P decb dec  r1  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR1N decb sl   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2N decb dec  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwdec dec vss 3f $ wire estimate
.ends lq_cmp
