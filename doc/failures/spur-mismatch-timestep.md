# spur: one mismatch sample stopped on "timestep too small"

`signoff sim signoff/lepus_quad.toml spur --corner tt` met ref_spur (-100.7 dBc), but mismatch
sample 10 of 10 stopped at 109.85 ns with "Timestep too small ... trouble with node vrs#branch", so
ref_spur_mismatch had no value.

The bench lines up the first counted reference and feedback edges at 110 ns. The ideal feedback
source, tanh(60 sin), switched in about 0.1 ns, and with that sample's mismatch both PFD flops and
the reset raced at one instant that the solver could not step through.

The feedback source's edge is now tanh(30 sin), about 0.2 ns, still sharper than the reference's
300 ps. The failing sample's deck then ran through, as it also did with the release moved by 4.5 ns
or with gmin at 1e-11 (runs in /tmp, not kept).
