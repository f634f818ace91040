# lq_pfd: reset delay over its budget at ss and at the slow crossing

The pfd bench printed reset_delay_ps = 230.4 at ss and 228.8 at ss_cold (ss devices, 1.71 V,
-40 C), against the 100 to 200 ps budget, with 175.6 at tt and 135.5 at ff (signoff sim of
benches/blocks.toml and benches/crossings.toml, 20 Dec 2026, 16:43 to 17:00 UTC). The slow end is
set by the devices, not by the temperature, so the crossing adds no slower point than ss.

A stage-by-stage probe at ss put 61 ps in X's pull-up of Ub (Xu4p), 55 ps in u1, 39 ps in the
first NAND, 44 ps in rst's rise and 35 ps in X's fall. The two stages that end the reset carry no
other load than the loop itself, so they can be made faster without loading u1 and d1, which also
drive upb and dnb.

Xr7p went from 2.1 to 3.2 um, Xu3n and Xd3n from 1.0 to 1.4 um, and Xu4p and Xd4p from 1.68 to
2.5 um. The pfd bench (20 Dec 2026, 17:41 to 17:43 UTC) then gives 142.6 ps at tt, 188.9 at ss,
107.0 at ff, 179.7 at ss_cold, 142.3 at ff_hot_low, 165.8 at ss_lowrc and 122.5 at ff_highrc, with
no dead zone anywhere.

The transfer pays for it as the earlier note on the reset's junctions foresaw. width_err_ps went
from 7.4 to 9.6 at tt and from 8.7 to 11.3 at ss, and the up-to-upb skew from 7.5 to 9.7 ps at ff
and from 4.3 to 8.5 ps at ss_cold. The pump charge tables at each corner carry both into the model.
