# lq_ring: the first band search counted a ring far below its frequency

## 1. What was seen

After power-up in the sequencer's order (en, ring_en 2 us later, the first count window 0.7 us
after ring_en) the ring ran far below its settled frequency through the first band search. Scratch
runs of lq_ring at code 39 on lq_bias and its receivers, with the pump parked (22 Dec 2026,
23:54 to 00:04 UTC), gave the following frequencies after ring_en.

| after ring_en | tt | ss |
|---|---|---|
| 0.1 us | 18.6 MHz | 11.5 MHz |
| 0.7 us | 74.5 MHz | 25.7 MHz |
| 1.5 us | 323 MHz | 109 MHz |
| 2.8 us | 791 MHz | 430 MHz |

The SAR then keeps trial bits that the settled ring would drop and ends on a band far above the
right one. The logic around the plant on the ss tables, with the ring's start curve measured over
10 us after ring_en (code 32, parked; 0.2 % of the settled frequency 0.05 us after ring_en, 4.5 %
over the first count window), gave no lock within 30 us at N = 6 to 11 (run_lock, 23 Dec 2026,
01:46 UTC). The model and the logic bench had started the ring at its table's frequency, and the
bias bench's start-up figure is ib_ring into a diode, so none of them showed it.

## 2. Causes

- The ring's mirror gate gf starts from 0 V and charges through RF (590 kohm) into CF and the six
  W = 40, L = 2 mirror gates, a time constant of about 1.5 us (gf 0.53 V at ring_en and 1.04 V
  3 us later against about 1.12 V at tt).
- lq_bias's own start-up bypass of its ib_ring filter was a lone NMOS. vgr starts at vdd, where
  that NMOS has almost no gate drive, so vgr slewed through the 210 kohm filter resistor. With
  the ring's gate held at the ib pin (section 3) the ring still rose from 649 to 840 MHz over the
  2.8 us after ring_en at ss (00:05 UTC), as ib_ring settled.

## 3. Fix

- lq_ring holds gf at the ib pin through a transmission gate across RF while its en is low. ib_ring
  flows from en, so gf is settled when ring_en rises, and the gate opens then.
- lq_bias's bypass is a transmission gate, its PMOS gated by the timer node, so vgr follows the
  diode from vdd. ib_ring at the ring's ib pin is then within 0.7 mV of its final level 3 us after
  en at ss and within 0.2 mV at tt, ff and ss at -40 C (00:07 UTC), where it was 110 mV off at ss
  before.
- T_BIAS in lq_seq is 3 us (it was 2 us), the start-up and bias filter budget of the lock time. At
  ss the ring then runs within 0.3 % of its later frequency from 0.1 us after ring_en (00:24 UTC).

The start bench (`start`) measures the ring in the search's first two count windows against its
last 0.64 us, and the model bench measures the ring's start curve (`blockchar.ring_start`), which
the plant applies from ring_en, so the lock time includes the start.
