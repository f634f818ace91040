# lq_cmp: 5 mV offset from the output latch's state

The first cut, with a NAND SR latch straight on the StrongARM outputs, flipped dec at
inp - inn = +5.5 mV on the cmp bench's ramp at tt.

The NAND latch loads its two inputs differently with its state, since the held state turns on one
stack's lower nfet. The StrongARM output that must fall therefore carried more capacitance, which
gave a hysteresis in favour of the held decision.

Two identical inverters now sit between the StrongARM outputs and a NOR SR latch. The cmp bench at
tt then gave offset_mv = -0.10 (0.4 mV resolution).
