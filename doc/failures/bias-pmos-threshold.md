# lq_bias / lq_cp: sky130 pfet_01v8 threshold is ~1.0 V at L >= 0.35 um

- Symptom: first lq_bias op at tt: the V/R OTA (PMOS input pair at 0.64 V) had its tail in
  triode (Vds 0.09 V, 4 uA of 10), and the degenerated ib_ring mirror left its NMOS feed at
  Vds 0.08 V (ib_ring 24 uA instead of 40).
- Cause: pfet_01v8 |Vth| is about 1.0-1.1 V for L >= 0.35 um (0.58 V only at L = 0.15), so a
  PMOS pair cannot take a common mode above ~0.5 V and a PMOS diode plus 0.32 V of
  degeneration leaves nothing under it.
- Fix: V/R OTA with an NMOS pair and V = 4/9 vdd = 0.8 V across Rb = 5 units (40 kohm);
  ib_ring degeneration 4 kohm (0.16 V) and W/L 8 per 10 uA. In lq_cp the buffer's PMOS-pair OTA
  and its NMOS-pair OTA's load use L = 0.18-0.25 devices (|Vth| 0.7-0.85 V).
- Run: scratch op of lq_bias at tt, ss, ff after the fix: ib_cp 20.0 / 16.2 / 24.9 uA
  (= V/Rb with the corner's R), ib_ring 38-40 uA.
