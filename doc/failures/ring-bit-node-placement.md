# lq_ring: where the small bits sit sets the steps between them

- Symptom: with the stages alike and one switch per capacitor, a few steps still stood out at
  every corner: code 21 -> 22 (bit 0 on, bit 1 off in segment 3) 11.7 / 10.1 / 14.2 MHz against
  ~14 / 11.5 / 18.5 around it (c7).  Putting 6-8-cell elements on two nodes instead of three to save
  switches (c9, 142 MOSFETs) broke codes 51 and 55 (bit 3 against bits 0-2): 6.2 MHz at ff, ratio
  5.4.
- Cause: the period follows the sum of the node capacitances only while the nodes are nearly
  balanced; when a transition moves cells from one node to another the moved cells do not weigh
  the same (up to ~20 % at ff).  Bits 0 and 1 of a level on different nodes, or a bit on two nodes
  against the lower bits on three, make such moves at the most frequent transitions.
- Fix: bits 0 and 1 of each level share one node (L0 on n1, L24 on n2, L44 on n3; JSON "place"),
  elements of 6 cells or more on all three nodes, the rest balanced by load.  That spread costs 6
  switches more than c9; merging the L32 base into L0 bit 5 (same gate m5) and the smaller seg-1
  unit of the landed cell bring the count to 143 (142 in iteration 1).
- Runs: c8 (this placement) ratio 1.95 / 2.02 / 1.95 at tt / ss / ff, vctl 0.9 V; c9 (two-node
  spread) 2.74 / 2.29 / 5.36.  Scratch: /tmp/ring2/run.py, real lq_bias.
