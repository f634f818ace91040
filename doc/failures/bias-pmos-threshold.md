# lq_bias and lq_cp: the pfet_01v8 threshold is about 1.0 V at L ≥ 0.35 um

The first operating point of lq_bias at tt failed in two places. The V/R OTA's PMOS input pair, at
a common mode of 0.64 V, had its tail in triode (Vds 0.09 V, 4 uA of 10), and the degenerated
ib_ring mirror left its NMOS feed at a Vds of 0.08 V, so ib_ring was 24 uA instead of 40.

The kit's pfet_01v8 has a |Vth| of about 1.0 to 1.1 V for L ≥ 0.35 um (0.58 V only at L = 0.15).
A PMOS pair therefore cannot take a common mode above about 0.5 V, and a PMOS diode plus 0.32 V of
degeneration leaves nothing under it.

The V/R OTA now has an NMOS pair, with V = 4/9 vdd = 0.8 V across Rb = 5 units (40 kohm). The
ib_ring degeneration is 4 kohm (0.16 V) with W/L 8 per 10 uA. In lq_cp the buffer's PMOS-pair OTA
and the load of its NMOS-pair OTA use devices of L = 0.18 to 0.25 (|Vth| 0.7 to 0.85 V). A scratch
operating point of lq_bias at tt, ss and ff after the fix gave ib_cp 20.0, 16.2 and 24.9 uA (V/Rb
with the corner's R) and ib_ring 38 to 40 uA.
