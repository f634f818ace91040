# lq_cp: net charge at zero offset at vctl = 1.3 V, ss (about 59 ps of static offset)

## 1. Target and measure

The pump charge table (blockchar bench, `pump_charge.csv`) gives the net charge into vctl in one
reference cycle from lq_pfd and lq_cp for each offset at the PFD's flops. In lock the loop settles
where that charge is zero, and the offset there must stay well inside the 50 ps lock criterion.
Before this attempt the table at ss gave -5.07 fC at zero offset at 1.3 V (signoff sim, 20 Dec
2026, 16:08 to 16:15 UTC), a static offset of about 59 ps.

## 2. What the crossing runs showed

The cp bench's net charge of equal 200 ps pulses at 0.9 V is -1.13 fC at tt and lies between -0.66
and -1.30 fC at the four crossings (signoff sim, 20 Dec 2026, 18:38 to 18:42 UTC), so no crossing
is worse than the locked corners there. Two findings bear on the charge. The pfd bench gave a reset
of 230 ps at ss, and the charge left by unequal up and down currents grows with the time both are
on. And an attempt on the park buffer's mirror showed that the charge follows the buffer's offset
between vbuf and vctl while running, by about 65 to 105 fC per volt (the cascode drains' capacitance
at each switching).

## 3. Attempt

The reset was shortened (lq_pfd, the note on the reset delay at ss): 188.9 ps at ss by the pfd
bench. The blockchar bench at ss (signoff sim, 20 Dec 2026, 18:42 UTC) then gives the following
charge at zero offset.

| vctl | before | after |
|---|---|---|
| 0.5 V | -0.14 fC | -0.97 fC |
| 0.9 V | +0.32 fC | +0.65 fC |
| 1.3 V | -5.07 fC | -4.69 fC |

At 1.3 V the charge crosses zero near +52 ps (-0.12 fC at +50 ps), against about 59 ps before.

## 4. Why it stays missed

The shorter overlap removes only the part of the charge that unequal currents give. Most of it is
switching charge that the steered drains exchange with vctl at 1.3 V, where the UP cascode has the
least headroom. An offset of vbuf against vctl of about +40 mV at 1.3 V would cancel it, but a
deliberate offset would move with the corner and was not tried. Make-before-break timing of the
pump's switches, which the PFD's complementary outputs do not give, remains the fix.
