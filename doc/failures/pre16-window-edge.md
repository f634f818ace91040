# pre16 bench: one edge short at 3 and 4 GHz

The first `benches/pre16.sp` (scratch run on the tt models) counted 44 edges instead of 45 at 3.0
and 4.0 GHz (12 instead of 13 modulo 16). From 1.2 to 2.3 GHz the count was right.

The bench raised en in the middle of osc's low phase, 83 ps (3 GHz) or 62 ps (4 GHz) before a
rising edge. The en latch and the gate take longer than that, so that edge fell outside the window.
The cell behaves as designed, since ens moves only while osc is low, and the bench put the window's
start inside the latch's delay.

The bench now changes en a quarter period after a rising edge, while osc is high and the latch
closed, so ens follows when osc falls, half a period before the next edge. 4 GHz then counts right
at tt and 3 GHz at ss. The cell's comments say which edge is the first counted.
