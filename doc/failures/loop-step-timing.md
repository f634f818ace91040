# loop: the 1 ns phase step came out wrong

On the behavioural loop (`tests/loop_swap.py --steps 0`) the first edge offset read 3433 ps and the
loop slipped cycles before locking. After a first fix it read 853 ps.

There were two causes. First, the behavioural NDIV gave its first feedback edge right after
release, so the reference edge placed 1 ns ahead of it fell before release and the PFD missed it.
Second, the reference's PULSE crosses vdd/2 half a rise time (150 ps) after its start, which the
placement did not count.

The behavioural NDIV's first edge now comes 6 ck edges after release (the transistor NDIV's comes
N - 1 edges after, as the pfd and ndiv benches show). The bench refuses a first feedback edge less than
2 ns after release, and the PULSE starts half a rise time before the wanted crossing. The
behavioural loop then read a step of 991 ps and settled in 0.71 us.
