# lq_cp and lq_bias: park settling held up by vpark itself

In a scratch park transient at tt, vctl and vc1 reached 5 mV of vpark only after 0.49 us, with a
residual offset of 4.7 mV. The cp bench at ss gave 0.25 us.

There were two causes. First, when the buffer's input switches from vctl to vpark, the input
pairs' gate charge (about 10 to 50 fC) dips vpark, whose divider was 185 kohm (then 36 kohm) and
recovers in 0.1 to 0.2 us. Second, the NMOS-pair OTA's mirror sat 0.18 V away from the output
(systematic offset 3 mV), and its pair was small (gm 0.36 mS on 14.5 pF).

The vpark divider is now made of 4 kohm units (18 kohm Thevenin, 25 uA) with 1 pF. A larger
capacitor (4 pF) was tried and was worse, with a slower recovery. The OTA's pair was widened (gm
0.6 to 0.67 mS), its load went to L = 0.18 so that its diode sits near 0.9 V in park, the park
tail is 130 uA and the vc1 switch 24 um. The cp bench on the final cells gives park_settle_us
0.081, 0.126 and 0.058 at tt, ss and ff.
