# lq_ring: a switched tie for the off bottom plates loaded the bank

The loop bench found the ring's frequency creeping for microseconds after it starts
(doc/failures/ring-bank-plate-creep.md). A run of the landed ring alone confirms it: code 39 at
vctl = 0.87 V on lq_bias at tt reads 1204.3, 1206.7, 1208.4, 1209.6 and 1210.6 MHz at 20, 100,
300, 700 and 1400 ns after en (scratch /tmp/lq/ring/creep, 20 Dec 2026, 18:25 UTC). The off
capacitors' bottom plates float and find their level through the switches' junctions, which
clip the plate's swing below vss.

A first fix held each off plate at vdd/2 through an lvt PMOS (w = 0.42, l = 10) gated with the
switch. The same run read about 900 MHz instead of 1204 MHz: the tie's resistance (about 100 kohm)
with the 9.25 fF unit gives a time constant near one period, so the off capacitors stay half
connected, and the divider's own pole (about 370 ns) left a creep of 0.3 %/us. The cell keeps
the floating plates; a tie needs several megohm a unit (a device held near threshold rather than
switched fully on), which is open work.
