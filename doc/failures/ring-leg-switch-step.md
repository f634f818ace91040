# lq_ring: the control leg's segment switch added a step that moves with the corner

Switching a piece of the control leg's resistor at a bank boundary changes the leg's current at
vctl = 0.9 V, so the code step there carries an extra current step besides the bank's. With the
leg's pieces switched at the 39-40 boundary the step read 27.8, 19.2 and 38.7 MHz at tt, ss and ff
(ring bench, 20 Dec 2026, 16:14 UTC): at ff it set the step ratio (2.32). With no switch there the
same step fell to 15.9 MHz at ff and set the other end (2.22), and leg switches placed one code off
the bank's boundaries (on g44 and g56) added 12 MHz to ordinary steps at ff (ratio 2.67, scratch).

The leg now switches exactly at the bank's boundaries (g24, g42 and g55; g55 exists for the leg
alone), and the piece switched at code 40 is short (0.25 um of res_high_po_0p35), so that boundary
gets a small lift at every corner. Step ratios 2.02, 2.04 and 2.13 at tt, ss and ff (ring bench,
17:44 to 18:02 UTC).
