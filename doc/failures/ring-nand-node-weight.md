# lq_ring: the NAND stage's node weighed more than the other two

- Symptom: unit-cell bank, stage B a NAND (series NMOS pair) and stages A, C plain inverters: the
  step where bit 4 turns on and bits 0-3 off (code 47 -> 48) read 1.6 cells at tt and 2.2 at ff
  instead of 1 (c3, scratch runner, vctl 0.9 V); steps moved with the share of a bit's cells on n2.
- Cause: a cell on n2 moved the period ~20 % more than one on n1 or n3 (more at ff): the stages
  were not alike, so the three node sensitivities differ, and differently at each corner.
- Fix: stages A and C get the same series NMOS pair as the NAND, the second device tied on (2
  MOSFETs).  This lowered the osc duty by 3.5 % (45-47 %); the output buffer's first inverter went
  from P/N 2.0/0.55 to 1.2/0.55 (lower trip), which centres it again (49-50 % at ss, scratch
  /tmp/ring2/iso/b, ideal 40 uA).
- Run: c4 (symmetric stages): in-segment steps smooth at tt, ss and ff; c7 with the new buffer:
  duty error 0.7 / 0.9 / 2.4 % at vctl 0.9 V.
