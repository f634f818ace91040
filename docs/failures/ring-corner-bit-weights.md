# lq_ring: bank steps calibrated at tt break at ss and ff (open)

- Symptom: ring bench, bank calibrated at tt (step ratio 1.95 at tt): at ss the steps where code
  bit 3 flips (c = 7, 15, 23, 31, ...) shrink to 0.2-0.8 of their tt share (step ratio 6.3, least
  overlap 0.10); at ff they grow to 1.2-2.0 of it (step ratio 3.2).
  `signoff sim benches/blocks.toml ring --corner ss` / `--corner ff`.
- Cause (diagnosed, not yet fixed): the bank's low bits are not built like its high bits. The
  three LSB-side capacitors sit on one node at 3x, several small switches are at the 0.42 um
  floor (their junction/channel residual is a larger share of their capacitor), and level caps
  see two switches in series (level switch channel in the residual) where level-0 caps see one.
  The tt calibration hides these structural differences; MIM (+-11 % with the cap corner) and
  device parasitics move differently over the corners, so the hidden ratios come back.
  Confirmed not temperature: tt models at 105 C keep the tt steps (scratch /tmp/ring/it105).
- Fix (planned): build every bank capacitor from one unit cell (MIM + its own switch chain)
  repeated with m=, the same on all three nodes, so every weight is a whole number of identical
  units and scales alike at every corner; re-run the tt calibration only for the re-basing caps.
