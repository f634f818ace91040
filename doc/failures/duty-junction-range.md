# lq_duty: trim range short once the junctions were counted

With junction areas on every device, the duty bench at tt printed range_pct = 5.98 and
step_pct = 0.195 (signoff sim, 20 Dec 2026, 14:49 UTC), against 8.42 and 0.273 without them
(14:44 UTC).

An off unit of the varactor bank floats, but its source and drain now carry junction capacitance
to vss, so the unit keeps part of its gate capacitance in series with that junction. The
difference between an on and an off unit, which sets the step, shrank by about 30 %.

The bank's unit (varactor and switch) went from w = 0.42 to 0.56. The duty bench (signoff sim,
20 Dec 2026, 16:11, 16:22 and 16:34 UTC) gives a step of 0.282 % and a range of 8.44 % at tt,
0.238 % and 7.19 % at ss, 0.328 % and 9.33 % at ff. The junctions also widened the step's spread
over corners (ff over ss 1.37, against 1.25 before), and no unit width gives both a range of 7 % at
ss and a step of 0.3 % at ff: w = 0.5 gave 6.20 % at ss with 0.286 % at ff (scratch runs of the
deck). The range was kept, and the step stays 9 % over its 0.3 % budget at ff, about 0.3 deg of
quadrature for half a step.
