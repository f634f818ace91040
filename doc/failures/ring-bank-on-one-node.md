# lq_ring: a bank on one stage node gave no range

With the whole bank on stage 1's output, to save switches, the frequency saturated as the bank
grew. 100 fF gave 1571 MHz, 300 fF 1234 MHz and 900 fF 952 MHz instead of following 1/C, and the
supply current showed that the loaded node no longer swung rail to rail.

The two unloaded stages turn the loaded node round a fixed time after it crosses their threshold,
so it becomes a small triangle about that threshold. The period tends to 4 times the delay of the
other two stages and stops following C.

The bank is now spread over the three stage nodes, with equal node capacitance and full swings.
Only capacitors worth less than 3.5 fF a node sit on one node at three times their value, a small
imbalance, and the period follows the sum of the node capacitances to about 1 %. The runs were the
scratch decks /tmp/ring/core2.sp and core3.sp (tt, ideal 40 uA), then /tmp/ring/imb.sp, where the
same total capacitance gave 756 MHz balanced and 833 MHz split 2 to 1.
