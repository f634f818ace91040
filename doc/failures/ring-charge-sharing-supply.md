# lq_ring: charge sharing at the starver drains set the ring's supply gain

With the ring re-planned on the 9.25 fF unit and fed from an ideal 40 uA, the stage alone (starver
gates held at fixed voltages) ran +0.65 %/% of vdd, and the whole ring with its mirrors +0.94 %/%,
+1.13 %/% at the fast end of the bank and +0.74 %/% at the slow end. Its frequency followed its
current at only 0.45 to 0.6 (dln f / dln I), so the current needed to cancel it had to move about
twice as far.

The node between each starver and its switch charges to the rail while the switch is off and
dumps that charge onto the stage output when the switch turns on. The charge grows with vdd and
does not depend on the starving current, and it weighs most where the bank adds little
capacitance. A longer starver (larger drain) made it worse (1.41 %/%); a larger switch helped the
stage alone but not the ring.

The starvers and the switches now have two fingers each, which halves the drain that faces the
dumping node, and the remaining supply gain is taken back by the supply leg (a follower from a
node a fixed drop below vdd, mirrored out of the summing diode). What is left after that depends
on the code; doc/attempts/ring-drift.md records it. Runs: scratch /tmp/lq/ring/s (probe2.py,
sweep2.py, dq.py), tt, 20 Dec 2026.
