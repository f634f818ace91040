# lq_cp: park not settled at ss, 1.71 V, -40 C and at ff, 1.71 V, 105 C

The park bench printed park_settle_us = 0.6 (no settling within its 0.6 us window) at ss_cold and
ff_hot_low, against 0.18 us at tt and the 0.45 us budget (signoff sim of benches/blocks.toml and
benches/crossings.toml, 20 Dec 2026, 17:15 to 17:24 UTC).

At 1.71 V and -40 C a standard nfet and pfet both barely conduct at mid-rail, so the 24 um gate
from vbuf to vc1 measured about 6 kohm, and vc1 was still 80 mV off vpark after 0.3 us. lq_bias's
vpark select gate has the same gap. The buffer's input pair kicks vpark down by 16 mV when vbuf
slews from 1.3 V, and vpark recovers through that gate with a time constant of about 0.2 us. At
ff_hot_low the buffer's systematic offset, which follows its mirror's diode voltage, leaves vctl
about 9 mV above vpark, outside the bench's 5 mV (a DC run of the pump in park gave -6.3 mV at
ss_cold, +9.4 mV at ff_hot_low and +0.5 mV at tt).

The nfets of the four park and input gates (XMIN1, XMIN2, XMON1, XMON2) are now nfet_01v8_lvt.
The park bench (20 Dec 2026, 18:34 to 18:36 UTC) then gives 0.150 us at tt, 0.254 at ss, 0.098 at
ff, 0.117 at ss_lowrc and 0.230 at ff_highrc. ss_cold and ff_hot_low still read 0.6 and stay open.
A scratch run of ss_cold with lq_bias's XTMN also made lvt settled in 0.229 us, but lq_bias is
another work item's. Mirror loads of L = 0.5 in the buffer brought the park offsets within -4.3 to
+1.2 mV and ff_hot_low's settling to 0.147 us in scratch runs, but the same buffer holds vbuf at
vctl while the loop runs, and there they moved its offset at 0.9 V from +5.6 to -13.5 mV at ff and
the cp bench's net charge of equal pulses from -0.66 to -1.89 fC at ff_hot_low, so they were set
aside.
