# lq_div2 + lq_obuf: output duty error untrimmed (3.6 % tt, then 1.4 % ss)

- Symptom 1: quad bench try (600 MHz, 55 % input, tt) printed duty_err_pct = 3.39; the div2
  bench with a duty figure printed 3.58 (tt), while the latch nodes were at 50.06 % and
  lq_obuf alone, from 60 ps ideal edges, gave 0.54 %.
- Cause 1: the latch's pull-up stacks (two pfets W=3 in series) gave 180 ps rising and 89 ps
  falling edges (10-90 %); lq_obuf's first stage crossed its trip point at different points
  of the two ramps.
- Fix 1: sampling pfets W=6 (rise 104 ps, fall 109 ps). With lq_obuf retuned the div2 bench
  gave 0.19 % (tt) but 1.05 % (ss), and the quad bench at ss (600 MHz, 55 %) ended at
  quad_err_deg = 6.97 (trim code 32): the trim balances I->Q, an output duty error of d %
  leaves 3.6*d deg on the IB and QB spacings that no duty trim can remove.
- Cause 2: single-ended outputs: the next stage's trip point, which moves with the corner,
  sets the pin duty on ~100 ps ramps.
- Fix 2: an output stage per pin inside lq_div2 (two inverters) with a weak cross-coupled
  pair joining the first inverters of i/ib and of q/qb, so each pair switches at the
  crossing of its two mirror-image latch nodes; lq_obuf's first stage retuned (pfet 3.3).
  Result (div2 bench, 1.2 GHz): duty_err_pct 0.06 tt, 0.39 ss, 0.06 ff; quad bench at ss
  (600 MHz, 55 %): quad_err_deg 0.39, duty_err_pct 0.56.
