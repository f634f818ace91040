# duty bench: trim pins driven at 1.8 V at every supply

The duty bench set t[5:0] with `alter ... dc = v*1.8`, so at 1.71 V (ss and the crossings at low
supply) every trim input sat 90 mV above the supply of the inverters and switches that it drives.
It did not show in a figure, since the switches only turned on harder, but it was not the
product's condition.

The bench now reads its own supply (`@vddh[dc]`) before the code loop and drives each bit at that
level. Every duty run of 20 Dec 2026 from 16:55 UTC on used the corrected deck.
