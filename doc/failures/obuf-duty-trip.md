# lq_obuf: pin duty follows the first stage's trip point

- Symptom: with lq_div2's first (single-ended, ~105 ps) outputs, the pin duty moved about
  2 % per um of lq_obuf's first-stage pfet (div2 bench, tt: 3.6 % at W=3.2, 0.12 % at 2.0,
  2.0 % at 1.6), and by 1 % between corners at a fixed size.
- Cause: a trip point off vdd/2 on a slow input ramp shifts the rising and the falling
  crossing in opposite directions.
- Fix: lq_div2 now drives the buffer through its own output stages (~50 ps edges, crossings
  aligned by cross-coupled pairs), and the first-stage pfet is 3.3 um; the obuf bench drives
  50 ps ramps like those. See div2-obuf-duty.md for the runs.
