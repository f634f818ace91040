# lq_ring: drift at a fixed code and control (target 4 %), three attempts

## 1. Target and measure

The ring's frequency at a fixed code and control should move at most 4 % between any two points
of the supply (1.71 to 1.89 V) and temperature (-40 to 105 C) range at one process, so that a lock
found at one end holds at the other. The ring bench prints the largest spread over the four ends
of the range and the corner's own point (`drift_pct`), and the least reach from the park level
left after drift and half a step (`hold_margin_pct`, which must stay at or above zero).

## 2. What the ring does alone

At a fixed ib the re-planned ring moves +0.94 %/% of vdd and about +0.09 %/K, and it follows its
current at only 0.45 to 0.6 (dln f / dln I). The supply gain is not the same at every code: +1.13
%/% at the fast end of the bank against +0.74 %/% at the slow end, because the charge that the
starver drains dump at each switching (doc/failures/ring-charge-sharing-supply.md) weighs most
where the bank adds least. The temperature term is nearly the same at every code.

## 3. Attempts

Each attempt was run with the ring bench on lq_bias at tt; the last also at ss and ff. The table
gives the bench's figures.

| attempt | change | corner | drift_pct | supply_gain_pct_v | hold_margin_pct |
|---|---|---|---|---|---|
| 1 | ib_ring from a Vgs/R cell (about -0.09 %/K); supply leg with a standard NMOS follower, RB about 5 kohm | tt | 19.15 | 67.4 | -14.28 |
| 2 | two-finger starvers and switches; lvt follower, RB about 1.9 kohm, vgy 0.2 V lower | tt | 17.75 | 50.3 | -8.27 |
| 3 | RB about 1.3 kohm, five ib copies, 52 starver units a stage | tt | 14.62 | -16.8 | -2.04 |
| 3 | same | ss | 15.12 | -31.7 | -4.94 |
| 3 | same | ff | 12.79 | 32.2 | -0.81 |

Attempts 1 and 2 ran on scratch copies of the cells (20 Dec 2026, about 15:40 and 16:10 UTC);
attempt 3 is `signoff sim signoff/lepus_quad.toml ring --corner C` on the cell of 16:14 UTC. The
landed cell (section 4) follows attempt 3 with the bank and legs re-planned for the step ratio.

## 4. Landed cell

The landed cell keeps attempt 3's compensation (supply leg RB about 1.3 kohm, vgy about 1.05 V,
ib_ring at -0.03 %/K) with 60 starver units a stage, two fixed units a node and the bank's
boundaries at m = 24, 42 and 55. The ring bench on it (`signoff sim signoff/lepus_quad.toml ring
--corner C --out /tmp/lq/ring/C`, 20 Dec 2026, 17:44 to 18:02 UTC) gives the figures below.

| corner | drift_pct | supply_gain_pct_v | hold_margin_pct |
|---|---|---|---|
| tt | 11.15 | 23.8 | -0.61 |
| ss | 11.78 | -17.0 | -1.33 |
| ff | 13.28 | 37.8 | -1.98 |

At vctl = 0.9 V, near the park level, the largest spread over the drift codes is 6.7 % at tt,
4.3 % at ss and 9.8 % at ff; at 0.5 V it is 11 to 12 % at every corner and at 1.3 V 9.5 to 13.3 %
(from the same runs' ring_drift.csv).

## 5. Why the target is missed

Three causes remain, each a few per cent.

- One compensation for every code. The supply leg subtracts a current that follows vdd; the
  ring needs about 1.5 times more of it at the fast end of the bank than at the slow end. Giving
  each segment its own leg strength moves the leg's current at vctl = 0.9 V by some 30 % of the
  sum at each boundary, far beyond what the bank's bases can re-base at every corner, so one
  strength serves all codes and the two ends of the bank sit about 3 % either side.
- The supply and temperature terms cross. The ring's supply gain at a fixed current is smaller
  hot than cold (at code 8 the current it needs moves 9.4 uA over the supply at -40 C and 6.7 uA
  at 105 C); the leg's gain is set by a resistor whose coefficient is +0.04 %/K, so the leg is
  too weak cold or too strong hot.
- The control leg moves with temperature. The lvt NMOS leg needs about 70 mV more at -40 C, so at
  vctl = 0.5 V and -40 C it carries little current, and at 1.89 V (where the supply leg takes
  most out of the sum) the ring runs about 10 % slow at vctl = 0.5 V against 2.5 % at 1.3 V.

A design that meets 4 % needs a ring whose supply gain does not depend on the code (a regulated
ring supply from a reference independent of vdd, as in the synthesizer paper's VCO, 'A
Delta-Sigma Fractional-N Frequency Synthesizer for Quad-Band Multi-Standard Mobile Broadcasting
Tuners', section 3.1), or a control leg referred to a temperature-stable level. Neither fits the
current-starved ring without a reference this IP does not have.
