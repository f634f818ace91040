# lq_duty: ck to ckb skew (budget 2 ps), one attempt

## 1. Target and measure

ck and ckb must cross within 2 ps of each other. The duty bench prints `skew_ps`, the larger of
the two crossing gaps (ck rising against ckb falling, ck falling against ckb rising) at code 32 and
a 1200 MHz ring.

## 2. What the crossings show

The block benches (signoff sim, 20 Dec 2026, 16:55 to 17:05 UTC) give the following skew.

| corner | tt | ss | ff | ss_cold | ff_hot_low | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|---|---|
| skew_ps | 1.57 | 6.69 | 2.54 | 5.57 | 7.06 | 0.66 | 3.39 |

The sign shows the cause. At the hot points ckb falls late and rises early (ss: +6.7 and -5.0 ps),
at the cold ones the reverse (ss_cold: -5.2 and +5.6 ps). ck and ckb do not have the same duty,
and the gap follows the temperature rather than the process. ck leaves x4 through two inverters,
ckb through an always-on pass gate and one inverter, and the two paths share the pull-up and the
pull-down differently, so their pfet-to-nfet balance drifts apart as the pfet weakens from hot to
cold.

## 3. Attempt

Scratch copies of the cell at code 32 and 1200 MHz, at tt, ss, ff, ss_cold and ff_hot_low, gave
the gaps below (ckb falling late, ckb rising late, in ps).

| change | tt | ss | ff | ss_cold | ff_hot_low |
|---|---|---|---|---|---|
| as built (cross pair 1 / 0.5 um) | +0.6 / -1.6 | +6.7 / -5.0 | -2.5 / -0.7 | -5.2 / +5.6 | +5.1 / -7.1 |
| cross pair 0.5 / 0.42 um | +1.0 / -2.5 | +6.7 / -5.8 | -2.1 / -1.9 | -3.0 / +2.9 | +4.5 / -7.2 |
| cross pair 2 / 1 um | -4.6 / +5.8 | +2.1 / +1.3 | -7.6 / +7.2 | -15.6 / +17.9 | +1.8 / -1.0 |
| cross pair 3 / 1.5 um | -9.6 / +11.5 | -3.0 / +6.7 | -11.9 / +12.6 | -24.4 / +26.7 | -1.7 / +3.4 |
| cross pair pfet 1.5 um | +1.0 / -1.6 | +7.6 / -5.6 | -2.3 / -0.6 | -5.7 / +6.2 | +6.0 / -7.5 |
| pass-gate nfet 0.85 to 1.3 um | -1.1 / -8.0 | +4.8 / -14.7 | -4.1 / -4.9 | -6.6 / -2.2 | +3.5 / -12.7 |
| pass-gate pfet 1.7 to 2.5 um | -4.8 / -1.6 | -1.0 / -5.1 | -6.5 / -0.9 | -12.4 / +6.0 | -0.2 / -7.5 |

No size narrows the hot-to-cold spread of about 12 ps in either gap. A stronger cross pair adds its
own pfet-to-nfet drift, and the pass gate's sizes only shift both ends together.

## 4. Why it stays missed

The skew is set by the two paths' different structure, not by a size. Meeting 2 ps at every point
needs ck and ckb from two identical paths (for example x4 and its complement taken from matched
stages). The cell was left as built. The quad bench trims the pin quadrature, so the skew costs
trim range, and the quadrature rows hold at every crossing ("Crossing runs of the block benches",
section 4).
