# lq_cp: a static charge of 10 fC a cycle at the ends of the control range

The first pump charge table (blockchar bench at tt, 20 Dec 2026, 15:34 UTC: lq_pfd and lq_cp on lq_bias, vctl held, fb
placed at each offset at the flops) gave a net charge at zero offset of +10.7 fC a reference cycle
at vctl 0.5 V and -9.8 fC at 1.3 V, against -1.0 fC at 0.9 V. In lock that is a static offset of
about 100 ps, twice the lock criterion.

Each source steers between vctl, through a transmission gate, and vbuf, through a single device.
The single device needs a large gate drive at the far end of the range, so the cascode drain sat
about 0.5 V away from where the transmission gate held it (pud 1.08 V against vctl 0.5 V, nud
0.80 V against 1.3 V). Every pulse moved that drain's 40 to 60 fF by 0.5 V and dumped the charge
into vctl.

The vbuf branches are now transmission gates as well, each behind an always-on copy of the vctl
branch's park switch, so a drain sits at the same level in either state. The blockchar bench
(signoff sim, 20 Dec 2026, 16:08 to 16:15 UTC) then gives the following zero-offset charge.

| vctl | tt | ss | ff |
|---|---|---|---|
| 0.5 V | +1.13 fC | -0.14 fC | +1.04 fC |
| 0.9 V | -0.19 fC | +0.32 fC | -1.95 fC |
| 1.3 V | -3.00 fC | -5.07 fC | -1.87 fC |

The charge left at 1.3 V is still open. At ss it is a static offset of 59 ps, over the lock
criterion if the loop locks there. Dummies for the transmission gates' second halves (scratch run
at ss) moved it only from -5.07 to -4.86 fC.
