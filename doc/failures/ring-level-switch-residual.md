# lq_ring: a level switch in series made every segment boundary move with the corner

- Symptom: unit-cell bank with level caps behind two switches (level switch at the cap, bit switch
  below): inside the segments the steps held at every corner, but the boundary steps did not.
  Code 31 -> 32 (2 cells nominal): 7.0 MHz at tt, 2.5 at ss, 19.1 at ff; code 7 -> 8 (5 cells):
  13.8 / 5.7 / 26.7 MHz (scratch /tmp/ring2/run.py, cell c4, vctl 0.9 V, real lq_bias).
- Cause: with the level on and its bit off, a cell still sees the level switch's channel and the
  middle node (about 1 fF) in series: it keeps r ~ 0.25 of its capacitance, against ~0.03 for a
  cell behind one open switch.  Each level therefore adds a hidden base r x (its bit cells) when it
  turns on, and its bits weigh (1 - r).  r is a MOS-to-MIM ratio: ~0.24 at ss (MIM +30 %), ~0.34 at
  ff (MIM -24 %), so the hidden bases (up to 7 cells at code 7/8) swing by +-1-2 cells over corners
  and no tt calibration of the bases can hold.
- Fix: one switch per capacitor everywhere.  Level-bit caps are switched by a decoded gate
  a<L>_<i> = level and m_i: an inverter of b_i whose PMOS is supplied from the level line g<L>, plus
  an NMOS holding the output low while the level is off (3 MOSFETs a gate, 10 gates).  The bases
  are then the ideal integers (8*D3, 4*D2+16*D3, 8*D2) and no boundary trim is needed.
- Run: cell c5/c6 (same scratch runner): boundary steps within +-10 % of their neighbours at
  tt, ss and ff.
