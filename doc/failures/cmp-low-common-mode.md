# lq_cmp: no decision at ss, 1.71 V, -40 C, so the quadrature trim went astray

The quad bench at ss_cold (ss devices, 1.71 V, -40 C; 600 MHz, 55 % input) ended at trim code 7
with quad_err_deg = 6.04, over the specification's 3 deg (signoff sim of benches/crossings.toml,
20 Dec 2026, 18:45 UTC). A copy with lq_qdet's earlier capacitors gave the same code and error, so
the detector's filter was not the cause.

Probes of the run showed the comparator's output held high through the second and third decisions,
while xp - xn was -11 mV and -131 mV. lq_qdet's outputs sat near 0.65 V there, below the cmp bench's
0.8 V. At that common mode the standard input pair of L = 0.5 does not conduct enough at -40 C and
1.71 V for the latch to resolve, both outputs stay precharged and the hold latch keeps the previous
decision. Scratch copies of the cmp deck at ss_cold never decided at 0.65 or 0.6 V.

The input pair is now nfet_01v8_lvt of the same size. The cmp bench has two more copies at 0.6 V,
and a comparator that never decides there leaves its measure unmet, which voids the run. The bench
(signoff sim, 20 Dec 2026, 19:23 to 19:26 UTC) gives a decision time at 0.8 V of 589 ps at tt (802
ps before), 739 at ss, 464 at ff and 851 at ss_cold, and at 0.6 V of 1386 ps at tt and 3806 ps at
ss_cold, inside the quad bench's 4 ns from clock to reading. The nominal offset stays within half
a ramp step at both levels. The lvt pair's mismatch offset was not run on the cmp bench. The quad
bench's ten mismatch samples at tt carry it (signoff sim, 20 Dec 2026, 20:17 UTC), and end within
2.51 deg of quadrature after trim, against the 3 deg row.
