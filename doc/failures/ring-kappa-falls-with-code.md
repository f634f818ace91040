# lq_ring: kappa fell 1.5:1 from code 0 to code 63

- Symptom: ring bench at tt (first cut): kappa (chord 0.5-1.3 V over f(0.9)) 17.6 %/V at code 0
  falling smoothly to 12.0 %/V at code 63.
- Cause: with less bank capacitance a larger share of the period is delay that does not scale
  with the starving current (inner switches, charge sharing at the starver drains), so
  dln f / dln I drops at the fast codes; and the legs were simply too strong.
- Fix: longer leg resistors for ~8 %/V, split in four pieces; the upper segments short the
  lower pieces (NMOS switches on h24/h44/h56 in the NMOS leg, PMOS switches on g24/g44/g56 in
  the PMOS leg), so the legs get stronger where the ring follows its current less.
- Runs: `signoff sim benches/blocks.toml ring --corner tt` (first cut), scratch /tmp/ring/kcal.py.
