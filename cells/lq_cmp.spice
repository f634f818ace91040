* lq_cmp: lepus-quad clocked comparator for the quadrature trim.
* Topology: StrongARM latch (clocked tail, nfet input pair, cross-coupled nfet/pfet pairs,
* four precharge pfets on clk=0), two matched inverters and a NOR SR latch that holds the decision while the
* StrongARM precharges. Decides on clk's rising edge; dec = 1 when inp > inn, held until
* the next rising edge. No bias current (ib_cmp stays unused, see docs/ports.md).
* Budget: 3-sigma offset <= 10 mV (about 0.5 deg of quadrature at ~21 mV/deg); the input
* pair carries it: W=8 L=0.5 (4 um2 a side); input common mode 0.6-1.0 V (lq_qdet's ~0.8 V).
* Input load: about 30 fF gate on each of inp and inn (lq_qdet's 0.11 pF end caps take it).
.subckt lq_cmp vdd vss clk inp inn dec
* tail: W=4 on clk, sinks ~0.5 mA at the start of a decision
XT tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 m=1
* input pair: W=8 L=0.5 in 4 fingers; area for the 10 mV 3-sigma offset
XIP dp inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 m=1
XIN dn inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 m=1
* cross-coupled nfets (W=2, L=0.3 for matching) and pfets (W=2, L=0.3)
XNL ol or dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 m=1
XNR or ol dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 m=1
XPL ol or vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 m=1
XPR or ol vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 m=1
* precharge (clk=0): outputs and the pair's drains to vdd; W=1 resets in < 1 ns
XRL ol clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=1
XRR or clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=1
XRDL dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=1
XRDR dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=1
* buffers: identical inverters isolate ol/or from the latch, whose load depends on its
* state (without them the held state gave ~5 mV of hysteresis, see docs/failures)
XBLP sl ol vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=1
XBLN sl ol vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=1
XBRP sr or vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 m=1
XBRN sr or vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 m=1
* NOR SR latch: sl high (inp > inn) sets dec = 1, sr high resets it; both low (precharge)
* holds. Minimum size.
XS1P s1 sr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1
XS2P dec decb s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1
XS1N dec sr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XS2N dec decb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XR1P r1 sl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1
XR2P decb dec r1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 m=1
XR1N decb sl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XR2N decb dec vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
Cwdec dec vss 3f $ wire estimate
.ends lq_cmp
