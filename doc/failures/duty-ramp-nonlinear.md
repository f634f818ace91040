# lq_duty: uneven trim steps and slow ramps with a one-sided varactor bank

The first bank put the whole 63-unit varactor bank on node A (units tied to t[k], off units still
loading the node) and a fixed copy with 31 units on and 32 off on B. The step at code 0 was 0.50 to
0.75 % of the period against 0.24 % at mid-scale, at a 1200 MHz ring (duty bench, tt), and node A
did not fall below 0.3 V before the next edge at code 0.

Off units kept most of their capacitance (overlap and depletion), so the ramp's fixed load was about
as large as the trimmed part. The ramp took about three times the trim range, and at 1200 MHz it no
longer completed, which bent the steps. The units' sources and drains on the t lines also made the
logic's drivers carry the ramp current.

The bank is now split. A holds (64 - code) units on and B holds code units on, each unit switched to
vss by its own nfet with a static gate (t or its inverse), so each ramp carries half the range and
off units float. The duty bench at tt gives steps of 0.237 to 0.244 % at both frequencies and a
range of -7.7 to +7.5 %.

Two more faults turned up on the way. The pass-gate nfet was wired with its gate on the signal (ckb
stuck at 1.38 V), and the output split sensed B's ramp through a heavier load than A's (duty 54 % at
code 32). X3 and X4 now copy X1 and X2 exactly.
