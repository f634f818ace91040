# lq_ring: a level turning on added a step at its segment boundary

After the per-capacitor chains the steps were even inside the segments, but the step at code 39 to
40 was 39.5 MHz (target about 13) and the step at code 19 to 20 was 23 MHz (target about 13), in a
scratch calibration at tt with an ideal 40 uA at vctl 0.9 V.

At its boundary a level switches on while its bits are 0. The capacitors, cut off at the capacitor
before, now see the level switch's channel (gate at vdd) in series, a larger residual, so the node
gains about 1 to 2 fF at the boundary. Moving the bit switch to the capacitor instead removed that
step, but made every idle level's capacitor add residual to the top segment's bits, whose LSB then
could not be made small enough (calibration drove the level-0 LSBs to the 0.2 fF floor).

The level switch stayed at the capacitor, and two small trim capacitors on h24 = not g24 and
h44 = not g44, on just above the boundaries, cancel the turn-on step (/tmp/ring/cal2.py iterations
q3 to q5, tt).

Iteration 2 superseded this. The turn-on step came from the level switch in series with each level
capacitor. With one switch per capacitor (decoded gates, note "lq_ring: a level switch in series
made every segment boundary move with the corner") there is no such step, and the h24 and h44 trims
are gone (JSON trim counts 0).
