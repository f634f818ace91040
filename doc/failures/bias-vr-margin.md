# lq_bias: a Miller capacitor lowered the V/R amplifier's margin

The V/R amplifier (NMOS pair, mirror load, MVR driving Rb) had about 27 degrees of phase margin
with 1 pF at vg. A 0.2 pF MIM from vg to vx, meant to split the poles, left it at 25 to 27 degrees
(bias bench, amp_pm_deg at tt, ss and ff, 20 Dec 2026, 18:05 UTC): MVR's gain into Rb is only
about 4, so the Miller effect is small, and the capacitor feeds vg's signal forward into vx.

The Miller capacitor is gone and the dominant capacitor at vg is 4 pF (four 1 pF units). The bias
bench gives 68.7, 71.8 and 65.1 degrees at tt, ss and ff, with unity gain at 16.6, 12.0 and 22.9
MHz; ib_cp settles within the start-up time (startup_us 2.26, 3.04 and 1.90 us).
