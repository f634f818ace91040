# lq_qdet: settling over 50 ns wherever the resistors and capacitors are high

The qdet bench printed settle_ns = 56.5 at ss, 54.7 at ss_cold and 54.0 at ff_highrc, against
36.4 at ss_lowrc and 37.3 at ff_hot_low and the 50 ns budget (signoff sim of benches/blocks.toml
and benches/crossings.toml, 20 Dec 2026, 16:53 to 17:03 UTC). ff devices with high resistors and
capacitors settle as slowly as ss devices with them, so the filter's RC sets the time, not the
gates.

The filter was sized for the strictest ripple attenuation that met the budget at tt. The ripple at
e = 0 was 0.26 to 1.37 mV (0.01 to 0.06 deg), far below the trim's half step of 0.25 deg, so there
was room to trade attenuation for speed.

Every capacitor of both filters was cut to 0.77 of its value (sides 15.9, 7 and 7.3 um to 14, 6.15
and 6.4 um), with the resistors and so the gates' dissipation unchanged. The qdet bench (20 Dec
2026, 17:46 to 17:48 UTC) then gives 35.6 ns at tt, 46.4 at ss, 28.9 at ff, 44.7 at ss_cold, 30.6
at ff_hot_low, 30.6 at ss_lowrc and 44.0 at ff_highrc. The ripple is at most 2.9 mV (0.13 deg, at
ff), the gain 21.0 to 23.2 mV/deg and the offset within 0.01 deg.
