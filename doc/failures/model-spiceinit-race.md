# model: a run read an empty start-up file

In the clean-clone CI run of 20 Dec 2026 (23:12 UTC) the model bench at ff stopped with "the
samples leave a gap of 0.473 cycle" from the noise characterisation, where the same bench and
cells at 21:54 UTC had given every figure.

The ring's charge-kick run had started without the folder's `.spiceinit`: its log lacks the "hs a"
compatibility line and prints the model checks that `ng_nomodcheck` suppresses. Every run wrote
the file again in place before it started, and two runs of the noise folder start side by side,
so on the loaded machine one ngspice read the file in the moment it stood empty and simulated
without the hsa mode.

The file is now written once, whole, by a rename, and left alone when it already holds the
right lines; every command bench shares that helper.
