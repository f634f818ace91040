# Behavioural blocks for the loop test

Ideal versions of the analog blocks, one file a block, with the same subcircuit names and ports as
`cells/` (see `doc/ports.md`), so that `tests/loop_swap.py` can close the loop on these and swap
one block at a time for its transistors. XSPICE digital primitives carry the edges; every digital
delay is set explicitly (XSPICE's default is 1 ns). These files are test inputs, not the product.
