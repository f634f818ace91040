# lq_obuf: rise equal to fall within 10 % into 250 fF, one attempt

## 1. Target and measure

The output buffer's 20-80 % rise and fall times into 250 fF at 600 MHz should agree within 10 %
(obuf bench, `rise_ps` and `fall_ps`). The pin duty that the buffers leave (div2 bench,
`duty_err_pct`, four buffers behind lq_div2 at a 1200 MHz clock) feeds the specification's duty
row, 2 % at the pins.

## 2. What the crossings show

The obuf bench as built (signoff sim, 20 Dec 2026, 16:49 to 17:03 UTC) gives rise over fall of
1.068 at tt, 0.952 at ss, 1.152 at ff, 1.295 at ss_cold, 0.966 at ff_hot_low, 1.081 at ss_lowrc
and 1.060 at ff_highrc. ff and ss_cold miss. The ratio follows the temperature: the output pfet
loses strength against the nfet from hot to cold, most at 1.71 V, so ss_cold and ss lie 34 %
apart, more than the 20 % window.

## 3. Attempt

Scratch sweeps of the buffer alone at the seven points showed that a larger first stage (two or
three times) widens the spread, since its sharper edges leave the output pair's own balance to
show, and that the output pfet moves the ratio by about 6 % per um. The best centring, an output
pfet of 18.2 um and a first-stage pfet of 3.8 um to hold the pin duty, was built and run (signoff
sim, 20 Dec 2026, 17:45 to 17:46 UTC).

| point | tt | ss | ff | ss_cold | ff_hot_low | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|---|---|
| rise / fall, as built | 1.068 | 0.952 | 1.152 | 1.295 | 0.966 | 1.081 | 1.060 |
| rise / fall, attempt | 1.016 | 0.909 | 1.091 | 1.228 | 0.920 | 1.028 | 1.006 |
| pin duty error %, as built | 0.26 | 0.80 | 0.17 | 1.12 | 1.14 | 0.01 | 0.56 |
| pin duty error %, attempt | 0.20 | 0.22 | 0.25 | 1.66 | 0.59 | 0.50 | 0.08 |

The pin duty comes from the div2 bench's copy at 1200 MHz (signoff sim and scratch copies of the
same deck, which agree to the printed digit).

## 4. Why it stays missed

The attempt meets the window at the three locked corners and at three crossings, and leaves
ss_cold at 1.23. It also moves the worst pin duty from 1.14 % (ff_hot_low) to 1.66 % (ss_cold),
which halves the margin of the specification's duty row at the slow cold crossing. Intermediate
sizes trade the two along the same line (an output pfet of 17.6 um gives 1.30 % at ss_cold). The
buffer was left as built, since the pin duty is the specification's row and the edge ratio only
the plan's means to it. Equal edges at every point need an output pfet whose strength tracks the
nfet over temperature, which the kit's 1.8 V devices at 1.71 V do not give.
