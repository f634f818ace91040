# lq_bias: ib_ring took 5.6 us to reach 95 % after power-up

The bias bench at tt printed startup_us = 5.6 with vdd ramped from 0 to 1.8 V in 1 us.

The ib_ring gate filter (150 kHz pole, tau about 1.05 us) starts at vdd, because its capacitor
goes to vdd, and must slew about 1.4 V. 95 % of the current needs the gate within about 5 mV, which
takes about 5.7 tau.

A start-up bypass now shorts the filter's resistor with an NMOS until a weak copy of the core has
charged 1 pF and tripped an inverter, about 3 us after power-up at tt, so the gate starts at its
final value. The first timer (W/L 0.28) tripped while the reference was still settling and gave
4.0 us. A longer device (l=6) gives startup_us = 1.8 us (bias bench, tt).
