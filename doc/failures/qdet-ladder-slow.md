# lq_qdet: filter settled in 67 ns with equal RC sections

- Symptom: qdet bench with two, then three equal RC sections (tau 5 ns, 3 ns each) printed
  settle_ns = 67 (tt); the common mode crept for 80 ns.
- Cause: an equal RC ladder's slowest pole is 2.6x (two sections) to 5x (three) the section
  RC; the first bench also stepped the phase while the start-up common mode still moved.
- Fix: three sections sized by a pole search (fastest 0.1 deg settling with >= 59 dB at
  1.2 GHz and R1 >= 5 kohm for power): 7.2 k/0.52 p, 13 k/0.10 p, 30 k/0.11 p; the bench's
  step moved to 40 ns. Result: settle_ns = 44 (qdet bench, tt), 56 (ss): ss is still over
  the 50 ns budget at this strict 0.1 deg-of-6 deg criterion (open).
