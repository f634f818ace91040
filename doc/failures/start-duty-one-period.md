# Start bench: a one-period duty that moved with the time step

The start bench read each pin's duty over one I period after the dividers' release. At tt the
worst pin read 1.017, 0.722, 0.755 and 1.098 % at steps of up to 0.05, 0.1, 0.2 and 1 ns, and
lq_duty's output 47.65 to 49.12 %, in no order with the step (scratch runs, 24 Dec 2026, from
03:11 UTC), so the bench could not take a longer step where nothing switches.

Cause: one period 0.1 us after release is one sample of a waveform still moving by a few
picoseconds from edge to edge; another step gives another trajectory and another sample.

Fix: the duty is the high time over every whole I period from 6.6 to 6.8 us (about 90), from the
first rise to the last, with each crossing interpolated between its two points; a pin with fewer
than ten periods or a fall missing reads 100 %. The deck then takes steps of up to 1 ns. CI of
a0afc3d reads 0.514 / 0.783 / 0.624 % at tt / ss / ff and 0.204 / 0.674 % at -40 C, against the
one-period 0.722 / 1.552 / 0.956 and 1.020 / 0.787 of CI of 273d537.
