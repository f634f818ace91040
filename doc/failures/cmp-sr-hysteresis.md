# lq_cmp: 5 mV offset from the output latch's state

- Symptom: first cut (NAND SR latch straight on the StrongARM outputs), cmp bench ramp at
  tt: dec flipped at inp - inn = +5.5 mV.
- Cause: the NAND latch loads its two inputs differently with its state (the held state
  turns on one stack's lower nfet), so the StrongARM output that must fall carried more
  capacitance: a hysteresis in favour of the held decision.
- Fix: two identical inverters between the StrongARM outputs and a NOR SR latch. Result:
  offset_mv = -0.10 (cmp bench, tt; 0.4 mV resolution).
