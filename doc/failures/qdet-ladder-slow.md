# lq_qdet: filter settled in 67 ns with equal RC sections

The qdet bench with two and then three equal RC sections (tau of 5 ns and 3 ns each) printed
settle_ns = 67 at tt, and the common mode crept for 80 ns.

An equal RC ladder's slowest pole is 2.6 times (two sections) to 5 times (three) the section's RC.
The first bench also stepped the phase while the start-up common mode still moved.

The three sections are now sized by a pole search for the fastest 0.1° settling with at least 59 dB
at 1.2 GHz and R1 ≥ 5 kohm for power, which gives 7.2 kohm with 0.52 pF, 13 kohm with 0.10 pF and
30 kohm with 0.11 pF. The bench's step moved to 40 ns. The qdet bench then gives settle_ns = 44 at
tt and 56 at ss, so ss is still over the 50 ns budget at this strict criterion of 0.1° of 6°
(open).
