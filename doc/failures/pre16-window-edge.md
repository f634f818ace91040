# pre16 bench: one edge short at 3 and 4 GHz

- Symptom: first `benches/pre16.sp` (scratch run on the tt models): 3.0 and 4.0 GHz counted 44
  edges instead of 45 (12 instead of 13 modulo 16); 1.2 to 2.3 GHz right.
- Cause: the bench raised en in the middle of osc's low phase, 83 ps (3 GHz) or 62 ps (4 GHz)
  before a rising edge; the en latch and the gate take longer than that, so that edge fell
  outside the window. The cell behaves as designed (ens moves only while osc is low); the bench
  put the window's start inside the latch's delay.
- Fix: the bench changes en a quarter period after a rising edge (osc high, latch closed), so ens
  follows when osc falls, half a period before the next edge; then 4 GHz counts right at tt and
  3 GHz at ss. The cell header says which edge is the first counted.
