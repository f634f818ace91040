# quad: the trim read the comparator before it had decided

At ss, 55 % input duty and I at 600 MHz, the quad bench ended its trim at code 32 with 7.23
degrees of quadrature error, more than the 6.60 degrees untrimmed (run of 20 Dec 2026, 17:05 UTC,
on the cells of 16:13 UTC).

The bench read the comparator's decision 1 ns after its clock edge. At ss the first decision had
only reached 0.05 V by then, so bit 5 was kept where it should have been cleared, and every later
decision (all "Q lags") pulled the code back down to 32.

Each decision is now read 4 ns after its clock edge, and the decisions are 49 ns apart, so that
the detector still has 45 ns to settle at each new code.

The same early read gave the CI run on the cells before the crossing mends 5.90 degrees at tt,
45 % input duty, 600 MHz, mismatch sample 3 (code 56 in place of 48): at the decision of 189 ns
the detector's outputs differed by +88 mV but the decision had reached only 0.55 V after 1 ns. A
rebuilt copy of that case reproduces 5.902 degrees on the old bench and gives at most 0.83
degrees with the read at 4 ns (scratch runs of 20 Dec 2026, about 21:30 UTC).
