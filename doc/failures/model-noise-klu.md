# Model bench: the noise run fails under KLU

**Seen.** The clean-clone CI run of 21 Dec 2026 from 04:06 UTC (commit d5f65f8) set KLU for every
simulation through the configuration's `[spice] options`. The model bench failed at tt, ss and
ff: `ring_frozen.sp` stopped with "Noise simulation is not (yet) supported with 'option KLU'".

**Cause.** ngspice 45 has no .noise analysis with the KLU solver. The time trials of KLU ran only
transient decks (quad, spur), and the header reaches every deck, the noise run's too.

**Fix.** KLU is set in the decks that gain from it and have no .noise: the quad deck and the spur
lock decks, beside the loop decks and the noise run's transient decks, which had it already. The
header sets no solver.
