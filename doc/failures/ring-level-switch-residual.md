# lq_ring: a level switch in series made every segment boundary move with the corner

In the unit-cell bank with level capacitors behind two switches (the level switch at the
capacitor, the bit switch below), the steps inside the segments held at every corner but the
boundary steps did not. Code 31 to 32 (2 cells nominal) gave 7.0 MHz at tt, 2.5 at ss and 19.1 at
ff, and code 7 to 8 (5 cells) 13.8, 5.7 and 26.7 MHz (scratch /tmp/ring2/run.py, cell c4, vctl
0.9 V, real lq_bias).

With the level on and its bit off, a cell still sees the level switch's channel and the middle node
(about 1 fF) in series, so it keeps a share r of about 0.25 of its capacitance, against about 0.03
for a cell behind one open switch. Each level therefore adds a hidden base of r times its bit cells
when it turns on, and its bits weigh 1 - r. r is a MOS-to-MIM ratio, about 0.24 at ss (MIM +30 %)
and 0.34 at ff (MIM -24 %), so the hidden bases (up to 7 cells at code 7 to 8) swing by ±1 to 2
cells over corners, and no calibration of the bases at tt can hold.

Every capacitor now has one switch. Level-bit capacitors are switched by a decoded gate
a<L>_<i> = level and m_i, which is an inverter of b_i whose PMOS is supplied from the level line
g<L>, with an NMOS that holds the output low while the level is off (3 MOSFETs a gate, 10 gates).
The bases are then the ideal integers (8·D3, 4·D2 + 16·D3, 8·D2) and no boundary trim is needed.
Cells c5 and c6 (same scratch runner) gave boundary steps within ±10 % of their neighbours at tt,
ss and ff.
