# spur: each lock run held every node of a 2 us transient in memory

The spur bench's three lock runs kept every node voltage and branch current of a 2 us transient
at 4 ps steps, about 0.8 GB a run. With ten mismatch samples side by side (three runs each) and
the loop benches beside them, the machine's 23 GB ran out and the kernel killed ngspice runs of
the loop bench (21 Dec 2026, 00:17 and 00:22 UTC: "Out of memory: Killed
process ... ngspice"), which then failed with exit -9.

Each lock deck now saves only the two vectors the measure reads, v(vctl) and v(phn), and a run
holds about a quarter of a gigabyte or less. The simulation itself is unchanged.
