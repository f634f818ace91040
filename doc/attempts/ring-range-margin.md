# lq_ring: range with margin for layout, three attempts

## 1. Target

The ring is centred with margin for its extraction: f(63, 1.3 V) of 1380 MHz or more at the
slowest point, and f(0, 0.5 V) of 520 MHz or less at the fastest, over process corner, supply and
temperature, with the step ratio within 2.2 at tt, ss and ff (aim 2.0).

## 2. Attempts

Each attempt is the ring bench at ss and ff (`signoff sim signoff/lepus_quad.toml ring --corner
C`, 20 Dec 2026). The table gives f(63, 1.3 V) at ss, f(0, 0.5 V) at ff and the step ratios.

| attempt | bank and ring | ss f_high_mhz | ff f_low_mhz | step ratio tt / ss / ff |
|---|---|---|---|---|
| 1 | segments of 24, 18, 12 and 10 codes, units 1, 2, 4, 9; 52 starver units | 1407 | 485 | 2.05 / 2.40 / 2.32 |
| 2 | seg-1 unit 8; 2 fixed units a node; 60 starver units; codes 22-63 on one leg resistor | 1333 | 546 | 2.15 / 2.19 / 2.22 |
| 3 | boundaries at m = 24, 42, 55 (24, 18, 13, 9 codes); leg pieces switched at the boundaries | 1343 | 555 | 2.02 / 2.04 / 2.13 |

Attempt 3 is the landed cell (runs of 17:44 to 18:02 UTC). Its single-code checks at the
crossings (scratch /tmp/lq/ring/s/cross.py, the bench's deck, 18:10 UTC) put the slowest point at
ss, 1.71 V, 105 C, where f(63, 1.3 V) is 1328 MHz, and the fastest at ff, 1.89 V, 105 C, where
f(0, 0.5 V) is 616 MHz, above the range row's 600 MHz at that crossing. ss with low R and C gives
f(0, 0.5 V) of 455 to 493 MHz and ff with high R and C gives f(63, 1.3 V) of 1711 MHz or more.

## 3. Why the target is missed

From the slowest to the fastest point the ring's frequency at a code moves about 2.1 times at
code 0 and 1.7 times at code 63: the MIM corner (+22 % at ss, -19 % at ff) moves the bank, the
resistor corner moves ib and the legs, and the supply leg adds to both. The bank spans about 3.9
at tt; a wider span needs larger units at the slow end, and each unit added there raises the top
step of the slow segments at ff, where the step ratio is already 2.13. Attempt 1 had the span
(485 MHz at ff) but a ratio of 2.40 at ss; the fixed MIM of attempt 2 holds the span over the MIM
corner and cost the range at both ends.

The fastest point is hot and high-supply at ff because the control leg's threshold falls with
temperature: at vctl = 0.5 V the leg carries more current hot, which the supply leg's
compensation does not follow (doc/attempts/ring-drift.md). The locked rows at tt, ss and ff are met
with 10 % margin at ss's top and 7 % at ff's bottom (1343 MHz against 1200 MHz, 555 MHz against
600 MHz) on the schematic; the extracted ring runs slower, which narrows the top and widens the
bottom margin.
