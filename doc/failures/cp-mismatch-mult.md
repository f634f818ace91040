# lq_cp: mismatch runs gave Icp sigma 16 % and failed park settling

- Symptom: `signoff sim benches/blocks.toml cp --corner tt --samples 4`: Icp 80-118 uA (sigma
  16 uA), up/dn mismatch up to 5.9 %, one sample's park never within 5 mV of vpark.
- Cause: the kit's fet subcircuits scale the mismatch draw by their `mult` parameter only; an
  instance with m=N and no mult=N draws one device's offset for all N units, so large mirrors
  got the mismatch of a 2 um2 device. Separately, the buffer's PMOS load (w=10, l=0.18, one unit)
  set a 3-5 mV offset, against a 5 mV settling window.
- Fix: every m=N device in lq_cp and lq_bias also carries mult=N; the buffer's NMOS pair and
  PMOS load went to 4 units each. Same 4 samples: Icp sigma 5.3 %, mismatch 0.47-1.93 %, park
  settling 0.079-0.092 us (all settle).
