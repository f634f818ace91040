# Behavioural blocks for the loop swap test

## 1. Purpose

These files are ideal versions of the analog blocks, one file a block, with the subcircuit
names and port lists of `cells/`. The swap test (`tests/loop_swap.py`) closes the loop on them
and replaces one block at a time with its transistors. They are test inputs, not the product.

## 2. Models

Edges are carried by XSPICE digital primitives, and every digital delay is set explicitly,
since XSPICE defaults to 1 ns. The ring is an ideal controlled oscillator whose frequency
rises linearly from 470 to 1570 MHz over the code at 0.9 V, with a gain of 20 %/V. The pump
gives 100 uA x (8 + itrim)/16 and the filter holds 12 kohm, 35 pF and 1 pF, the values of the
schematic filter.
