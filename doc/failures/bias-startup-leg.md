# lq_bias: the start-up leg held the core in a false state

## 1. Sense device below threshold

In the first DC run of lq_bias (scratch operating point at tt) the start-up node su stayed at
1.6 V and the start-up injector kept conducting. The core ran at a wrong point, with vbp at 0.58 V
and ib_duty at 14 uA instead of 20 uA. The sense device (W/L 4 at L = 0.5) sat below threshold at
the core's vbn (0.59 V) and could not pull su down against the 0.5 uA pull-up. It became W = 8
L = 1, 0.4 of the core's NMOS.

## 2. Injector across the core

The injector MSI ran from vbp to vbn. Once vbn rose above vbp it conducted backwards, took current
from MN1 and held a second stable state of about 1 uA a branch, in which MSD sank less than the
pull-up MSU sourced and su stayed high. The operating point found it at some corners and the
supply ramp at others. Scratch runs of lq_bias into its receivers (pump parked into the filter,
ring off, lq_duty), supply from 0 V in 1 ns or 1 us, en with the supply or 1 us after it, and en
cycled low for 1 us, read after 8 us (22 Dec 2026, 23:06 UTC), ended as follows.

| corner | su | ib_cp | ib_ring | ib_duty |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.054 V | 20.09 uA | 47.82 uA | 19.66 uA |
| tt, 1.8 V, -40 C | 1.70 V | 17.56 uA | 43.85 uA | 5.80 uA |
| ss, 1.71 V, -40 C | 1.69 V | 0.58 uA | 37.62 uA | 1.92 uA |
| ff, 1.89 V, -40 C | 1.56 V | 22.80 uA | 54.68 uA | 13.95 uA |

Every start of a corner ended in the same state there. The operating point at ff from four
initial guesses put su at 0.77 V (23:12 UTC). The bias bench had not shown it, because its
start-up figure compares the currents with their own final values.

MSI now runs from vbp to vss. It can only add current to MN1, so with MSI on MN1 carries more than
MN2, which the core allows only at or above its designed 10 uA a branch, where MSD (4 uA) outweighs
MSU. MSU became L = 20 (0.37 to 0.80 uA over the corners, 23:23 UTC) so that MSD wins by five
times at ff and -40 C, where at L = 4 su settled at 0.60 V with MSI half on. The same scratch runs
then end with su at 5 to 9 mV at tt, ss and ff, at -40 C for tt and ss and at 105 C for ff, for
every start, and the operating point from the four initial guesses equals the transient's end at
each of them. The start bench (`start`) now holds the state after power-up at every corner.
