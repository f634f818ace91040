# lq_bias: ib_ring followed vdd through its output's channel-length modulation

The new ib_ring (Vgs/R reference, 0.43 V degeneration at each end) gave 28 uA instead of 40 and
moved +9 % over the supply range, and 22 uA at ss, -40 C, 1.71 V.

The output PMOS (lvt, W/L 2) needed a Vsg of about 1.0 V with its body at vdd and its source 0.43 V
below, which left it about 0.4 V of Vds against the ring's ib pin near 1.0 V, at the edge of
saturation; its Vds also moves one for one with vdd while the diode's does not.

The output devices now sit in their own wells (no body effect), are 20 times wider (W/L 20,
L = 4) and the Vgs/R cell's mirror uses L = 6. ib_ring is 47 uA at tt with +0.4 %/% of vdd left,
most of it from the Vgs/R cell itself, and the ring's supply leg takes that in. Run: scratch
/tmp/lq/ring/s/bop.py at tt, ss and ff, 20 Dec 2026.
