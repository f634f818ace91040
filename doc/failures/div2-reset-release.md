# lq_div2: a reset release that left both nodes of a latch at one level

With the larger reset devices, one of eight copies released at different points of a 1.6 GHz
clock cycle stopped toggling at ss (scratch run of the div2 deck, release_fail = 1). At the end of the run the
master's two nodes sat near 1.36 V together and the slave's near 0 V together.

The nfet resets (gate rst, one inverter after rstb) and the pfet resets (gate rstb) let go at
different times. A node released while its partner was still held was driven by its sampling
stack to the partner's level, and a clock edge inside that window passed the common level to the
other latch. A master at one level and a slave at the other then reproduce each other on every
phase, so the pair stays there.

rstb now passes a flop on the falling clock edge, and rst = NAND(rstb, sampled rstb) asserts at once
but ends only just after ck falls, when the master holds; rstm = NOT rst drives the pfets one fast
stage later, well inside that phase. A release that opened only within the low phase (a latch in
place of the flop) still failed once, since rstb could arrive late in that phase. The bench now
releases eight copies across the clock cycle and prints release_fail = 0 at tt, ss and ff (signoff
sim, 20 Dec 2026, 16:10 to 16:33 UTC); a scratch run of 32 copies released 20 ps apart at ss
toggled in every copy.
