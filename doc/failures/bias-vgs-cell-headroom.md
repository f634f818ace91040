# lq_bias: the Vgs/R cell sat in a second state with standard PMOS mirrors

The first Vgs/R reference for ib_ring (NMOS MCA with its Vgs across a resistor, a follower MCB
closing the loop, a PMOS mirror feeding MCA) gave a current that moved 7 % with vdd, and its gate
ga sat at 0.4 to 0.6 V instead of MCA's Vgs of about 0.75 V.

The kit's pfet_01v8 at L = 1 has a Vsg of about 1.1 V at these currents, so the mirror diode's
drain sat at about 0.7 V and left the follower's source (ga) no room: the loop settled where MCA
was starved and the PMOS diode set the current. lvt PMOS devices (Vsg about 0.6 V) and an lvt
follower give MCB 0.3 V or more; the cell then holds its current within 1 % over the supply and
runs at about -0.09 %/K. Run: scratch /tmp/lq/ring/s/ctat.py and ctat2.py, tt, ss and ff at -40,
27 and 105 C, 20 Dec 2026.
