# lq_ring: where the small bits sit sets the steps between them

With the stages alike and one switch per capacitor, a few steps still stood out at every corner.
Code 21 to 22 (bit 0 on, bit 1 off in segment 3) gave 11.7, 10.1 and 14.2 MHz at tt, ss and ff
against about 14, 11.5 and 18.5 MHz around it (c7). Putting elements of 6 to 8 cells on two nodes
instead of three to save switches (c9, 142 MOSFETs) broke codes 51 and 55 (bit 3 against bits 0 to
2), with 6.2 MHz at ff and a ratio of 5.4.

The period follows the sum of the node capacitances only while the nodes are nearly balanced. When
a transition moves cells from one node to another, the moved cells do not weigh the same (up to
about 20 % at ff). Bits 0 and 1 of a level on different nodes, or a bit on two nodes against the
lower bits on three, make such moves at the most frequent transitions.

Bits 0 and 1 of each level now share one node (L0 on n1, L24 on n2 and L44 on n3, JSON "place"),
elements of 6 cells or more sit on all three nodes, and the rest are balanced by load. That spread
costs 6 switches more than c9. Merging the L32 base into L0 bit 5 (same gate m5) and the smaller
segment-1 unit of the landed cell bring the count to 143 (142 in iteration 1). Cell c8 (this
placement) gave step ratios of 1.95, 2.02 and 1.95 at tt, ss and ff at vctl 0.9 V, and c9 (the
two-node spread) 2.74, 2.29 and 5.36 (scratch /tmp/ring2/run.py, real lq_bias).
