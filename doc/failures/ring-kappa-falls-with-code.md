# lq_ring: kappa fell 1.5 to 1 from code 0 to code 63

The ring bench at tt (first cut) gave kappa, the chord from 0.5 to 1.3 V over f(0.9), of 17.6 %/V
at code 0, falling smoothly to 12.0 %/V at code 63.

With less bank capacitance a larger share of the period is delay that does not scale with the
starving current (inner switches, and charge sharing at the starver drains), so dln f / dln I drops
at the fast codes. The legs were also simply too strong.

The legs now have longer resistors, for about 8 %/V, split in four pieces. The upper segments short
the lower pieces (NMOS switches on h24, h44 and h56 in the NMOS leg, PMOS switches on g24, g44 and
g56 in the PMOS leg), so the legs get stronger where the ring follows its current less. The runs
were `signoff sim benches/blocks.toml ring --corner tt` (first cut) and scratch /tmp/ring/kcal.py.
