# loop: the phase step read 1.07 to 1.27 ns instead of 1 ns

With the transistor NDIV the first edge offset (`step_ps`) read 1184 ps at tt, 1065 at ss and 1158
at ff on the loop bench, and 1268 ps on swap steps 9 and 10, where the behavioural blocks had given
991 to 998 ps.

The pre-run that times the first feedback edge had a periodic reference, whose edge 10 ns after
release came before that first edge (18 ns after release). The PFD's up pulse, 8 ns of pump
current, raised vctl and brought the first feedback edge forward in the pre-run only, so the main
run's reference, placed 1 ns ahead of it, was early by the difference.

The pre-run's reference now has a single rising edge, 30 ns after release and after the first
feedback edge (`single_edge` in benches/loopdeck.py). The behavioural loop then read 994 ps. The
earlier lock figures stand as runs with a larger step, and the figures in the README are from runs
after the fix.
