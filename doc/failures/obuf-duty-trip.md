# lq_obuf: pin duty follows the first stage's trip point

With lq_div2's first single-ended outputs (edges of about 105 ps), the pin duty moved about 2 % per
um of lq_obuf's first-stage pfet (div2 bench at tt, 3.6 % at W=3.2, 0.12 % at 2.0 and 2.0 % at
1.6), and by 1 % between corners at a fixed size.

A trip point off vdd/2 on a slow input ramp shifts the rising and the falling crossing in opposite
directions.

lq_div2 now drives the buffer through its own output stages (edges of about 50 ps, crossings
aligned by cross-coupled pairs), and the first-stage pfet is 3.3 um. The obuf bench drives 50 ps
ramps like those. The runs are in the note "lq_div2 and lq_obuf: output duty error untrimmed".
