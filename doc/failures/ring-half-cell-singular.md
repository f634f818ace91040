# lq_ring: a half unit cell of two MIMs in series left a floating node

ngspice stopped with "singular matrix: check node xring.l32bn1h" and "Dynamic gmin stepping failed"
at tt, ss and ff, and the ff operating point came out wrong (f63 1587 MHz instead of about 2000).

Two unit MIMs in series, used for a weight of half a cell, leave their middle node with no DC path.

The bank uses whole cells only, and the generator refuses other counts. The resolution that was
needed came instead from removing the boundary residuals (note "lq_ring: a level switch in series
made every segment boundary move with the corner"). The run was cell c2, /tmp/ring2/w/c2_*.log
(scratch).
