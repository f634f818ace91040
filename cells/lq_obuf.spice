* lq_obuf: lepus-quad output buffer, one of four (I, IB, Q, QB).
* Topology: two tapered static inverters (fan-out about 4 then 8), non-inverting,
* driving the 250 fF pin load. P/N width ratio set for equal rise and fall at the pin.
* Budget: 250 fF at 600 MHz, duty 50 +- 1 %, rise = fall +- 10 %, about 0.7 mW at tt.
* Input capacitance about 8 fF (first stage gates), seen by lq_div2's i/ib/q/qb.
.subckt lq_obuf vdd vss a y
* stage 1: small (input ~8 fF on lq_div2's output stage); P/N 3.3/1.1 sets its trip point
* and edge delays for 50 % duty at the pin from lq_div2's ~50 ps edges (the pin duty moves
* ~1.5 % per um of this pfet: see docs/failures/obuf-duty-trip.md)
Xp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 nf=1 m=1
Xn1 n1 a vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 nf=1 m=1
Cwn1 n1 vss 2f $ wire estimate
* stage 2: W=6 nfet sinks ~2.5 mA: 250 fF edges near 110 ps (20-80 %) at tt; p/n ratio for rise = fall
Xp2 y n1 vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.15 nf=4 m=1
Xn2 y n1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 m=1
Cwy y vss 5f $ wire estimate
.ends lq_obuf
