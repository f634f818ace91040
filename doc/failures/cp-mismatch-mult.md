# lq_cp: mismatch runs gave an Icp sigma of 16 % and failed park settling

`signoff sim benches/blocks.toml cp --corner tt --samples 4` gave Icp from 80 to 118 uA (sigma
16 uA) and up/dn mismatch up to 5.9 %, and one sample's park never came within 5 mV of vpark.

The kit's fet subcircuits scale their mismatch draw by their `mult` parameter only. An instance
with m=N and no mult=N draws one device's offset for all N units, so large mirrors got the mismatch
of a 2 um2 device. Separately, the buffer's PMOS load (w=10, l=0.18, one unit) set an offset of 3
to 5 mV against a 5 mV settling window.

Every m=N device in lq_cp and lq_bias now also carries mult=N, and the buffer's NMOS pair and PMOS
load went to 4 units each. The same 4 samples then gave an Icp sigma of 5.3 %, mismatch from 0.47
to 1.93 % and park settling from 0.079 to 0.092 us, with every sample settling.
