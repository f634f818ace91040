# lq_cp / lq_bias: park settling held up by vpark itself

- Symptom: park transient (scratch, tt): vctl/vc1 reached 5 mV of vpark only after 0.49 us, with
  a 4.7 mV residual offset; at ss 0.25 us (cp bench).
- Causes: (1) when the buffer input switches from vctl to vpark, the input pairs' gate charge
  (~10-50 fC) dips vpark, whose divider was 185 kohm (then 36 kohm) and recovers in 0.1-0.2 us;
  (2) the NMOS-pair OTA's mirror sat 0.18 V away from the output (systematic offset 3 mV) and
  its pair was small (gm 0.36 mS on 14.5 pF).
- Fix: vpark divider of 4 kohm units (18 kohm Thevenin, 25 uA) with 1 pF; the larger cap (4 pF)
  was tried and was worse (slower recovery). OTA pair widened (gm 0.6-0.67 mS), load L = 0.18 so
  its diode sits near 0.9 V in park, park tail 130 uA, vc1 switch 24 um. cp bench: park_settle_us 0.081 / 0.126 / 0.058 (tt / ss / ff, final cells).
