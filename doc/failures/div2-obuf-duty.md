# lq_div2 and lq_obuf: output duty error untrimmed (3.6 % at tt, then 1.4 % at ss)

The first quad bench try (600 MHz, 55 % input, tt) printed duty_err_pct = 3.39, and the div2 bench
with a duty figure printed 3.58 at tt. The latch nodes were at 50.06 %, and lq_obuf alone, driven
from 60 ps ideal edges, gave 0.54 %.

The first cause was the latch's pull-up stacks (two pfets of W=3 in series), which gave 180 ps
rising and 89 ps falling edges (10 to 90 %), so lq_obuf's first stage crossed its trip point at
different points of the two ramps. Sampling pfets of W=6 gave a 104 ps rise and a 109 ps fall.
With lq_obuf retuned the div2 bench gave 0.19 % at tt but 1.05 % at ss, and the quad bench at ss
(600 MHz, 55 %) ended at quad_err_deg = 6.97 (trim code 32). The trim balances I to Q, and an output
duty error of d % leaves 3.6·d degrees on the IB and QB spacings that no duty trim can remove.

The second cause was the single-ended outputs. The next stage's trip point, which moves with the
corner, set the pin duty on ramps of about 100 ps. Each pin now has an output stage inside lq_div2
(two inverters), with a weak cross-coupled pair joining the first inverters of i and ib and of q
and qb, so each pair switches at the crossing of its two mirror-image latch nodes. lq_obuf's first
stage was retuned (pfet 3.3). The div2 bench at 1.2 GHz then gave duty_err_pct 0.06 at tt, 0.39 at
ss and 0.06 at ff, and the quad bench at ss (600 MHz, 55 %) gave quad_err_deg 0.39 and
duty_err_pct 0.56.
