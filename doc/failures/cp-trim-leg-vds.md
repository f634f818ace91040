# lq_cp: Icp 9 % low from the input diode's Vds

A scratch operating point at tt gave Icp = 90.7 uA at itrim=3, where 100 uA was expected.

ib entered a plain NMOS diode (Vds 0.67 V), while the trim leg's units sat under a cascode at a Vds
of 0.18 V. An NMOS of L = 1 um still changes its current by about 9 % over that step.

The input diode now has a low-voltage cascode too (Vds 0.17 V, as in the trim leg). The cascode's
bias comes from ib alone through a PMOS and an NMOS diode stack, so nothing can latch off. The cp
bench at tt gives Icp = 100.6 uA.
