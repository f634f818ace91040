# lq_div2: reset overpowered by the sampling stacks while the clock runs

The div2 bench with reset copies (rstb low throughout, clock running at 600 MHz and 2 GHz) printed
reset_rail_mv = 1862 at tt (signoff sim, 20 Dec 2026, 14:47 UTC) and 1773 at ss (scratch run of the
same deck), with junction areas on every device: I, IB and the taps toggled through the reset.

The master latch samples the slave on every high clock phase and drives mi to the opposite of the
reset value. Its reset devices (W = 1 nfet on mi, W = 2 pfet on mib) were sized for the first
stacks, and the sampling pfets are now W = 6, so the master won each high phase.

The reset devices are now W = 4 (nfet) and W = 8 (pfet) on every latch node, the unused ones held
off so that the four nodes keep equal loads. The div2 bench (signoff sim, 20 Dec 2026, 16:10, 16:21
and 16:33 UTC) prints reset_rail_mv = 0.41 at tt, 0.48 at ss and 0.34 at ff. duty_err_pct at 1.2 GHz
moved from 0.64 to 0.80 at ss with the larger devices (scratch runs of the deck).
