# lq_ring: the NAND stage's node weighed more than the other two

In the unit-cell bank, with stage B a NAND (series NMOS pair) and stages A and C plain inverters,
the step where bit 4 turns on and bits 0 to 3 off (code 47 to 48) read 1.6 cells at tt and 2.2 at ff
instead of 1 (c3, scratch runner, vctl 0.9 V). The steps moved with the share of a bit's cells on
n2.

A cell on n2 moved the period about 20 % more than one on n1 or n3, and more at ff. The stages were
not alike, so the three node sensitivities differed, and differently at each corner.

Stages A and C now have the same series NMOS pair as the NAND, with the second device tied on (2
MOSFETs). This lowered the osc duty by 3.5 % (45 to 47 %), and the output buffer's first inverter
went from P/N 2.0/0.55 to 1.2/0.55 for a lower trip point, which centres it again (49 to 50 % at ss,
scratch /tmp/ring2/iso/b, ideal 40 uA). Cell c4 (symmetric stages) gave smooth steps inside the
segments at tt, ss and ff, and c7 with the new buffer a duty error of 0.7, 0.9 and 2.4 % at vctl
0.9 V.
