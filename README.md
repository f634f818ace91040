# lepus-quad

lepus-quad is a quadrature clock generator for the DDR interface of a SKY130 1.8 V controller: an
integer-N charge-pump PLL around a three-stage capacitor-banded ring oscillator (600 to 1200 MHz),
whose static divide-by-2 gives I, IB, Q and QB at 300 to 600 MHz in 50 MHz steps from a 50 MHz
reference (feedback divider N = 6 to 12 on I). The analog blocks are hand-written SPICE on the
kit's devices (`cells/`), the logic (band search, lock detection, quadrature trim, registers) will
be SystemVerilog, and an edge-by-edge Python model will carry the loop dynamics, jitter and lock
time. The specification and its locked limits are the project's contract; this README shows where
each of its rows stands.

```
ref 50 MHz ─► PFD ─up/dn─► CP ─► LPF ─vctl─► RING (b[5:0]) ─osc─► DUTY (t[6:0]) ─ck/ckb─► DIV2 ─► OBUF x4 ─► I IB Q QB (250 fF each)
(50 Ω, 300 ps)  ▲ wide     ▲ park, itrim       ▲ ib_ring (filtered)  │                            │ taps ─► NDIV, 3 dummies
                │          ▲ ib_cp = V/R       BIAS                  └─► PRE16 ─► logic: band search
                └── fb ◄── NDIV (÷6..12, retimed by the I tap)               OBUF pins ─► QDET (xor/xnor, rc) ─► CMP ─dec─► logic: quadrature trim
```

RESULTS_TABLE

## Commands on a fresh machine

- `make` is the main job: the whole transistor loop at tt (N = 12, I at 600 MHz) from a preset
  with a 1 ns phase step, printing its figures (`signoff sim signoff/lepus_quad.toml loop --corner tt`).
- `make test` is what `.ci/run` calls: `signoff run` whole on each configuration in `signoff/`,
  then the pending list `signoff/pending`.

Block benches: `make sim-BLOCK` runs one block's bench at tt (`CORNER=ss` or `ff` for the
extremes): bias, cp, lpf, park, pfd, ndiv, pre16, duty, div2, obuf, qdet, cmp, ring, loop. `make
swap` closes the loop on behavioural blocks and swaps them one at a time for transistors.

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), with
ngspice and the sky130 kit under `$PDK_ROOT`. `signoff run` ends in one verdict line, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| folder | what |
|---|---|
| `cells/` | one SPICE subcircuit a block; `lq_top.spice` holds only instances |
| `benches/` | a bench a block (`blocks.toml` runs them through `signoff sim`), the ring and loop benches |
| `signoff/` | the sign-off configuration, the locked limits' copy, the pending list |
| `tests/` | behavioural blocks and the swap test (`tests/loop_swap.py`) |
| `docs/` | ports and conventions, the review table, design failures, attempts |
