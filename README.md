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

## Results

Every locked row of the specification, with its limit, its figure at each corner where measured,
and where it stands. Ring, quad and spur figures are from `make test` on a clean clone (`.ci/run`, 20 Dec 2026, 11:02
UTC, same cells as this commit); the loop's are from `signoff sim signoff/lepus_quad.toml loop`
at each corner on clean clones of this commit, 11:48 UTC, three runs side by side. tt is 1.8 V, 27 C; ss 1.71 V, 105 C, slow
devices, high R and C; ff 1.89 V, -40 C, fast devices, low R and C. The analog blocks are still
schematics with estimated wire loads ("met on the schematic"): the ring's layout is a later issue.

| row | figure | limit | tt | ss | ff | status |
|---|---|---|---|---|---|---|
| range_low | ring.f_low_mhz | <= 600 MHz | 433.6 | 341.3 | 585.4 | met |
| range_high | ring.f_high_mhz | >= 1200 MHz | 1599 | 1323 | 2096 | met |
| band_overlap | ring.overlap_steps | >= 0.333 | 1.026 | 0.368 | 1.511 | met |
| step_ratio | ring.step_ratio | <= 2.2 | 1.981 | 2.144 | 1.974 | met |
| ring_duty | ring.duty_err_pct | <= 5 % | 0.76 | 0.85 | 2.47 | met |
| bandwidth_low / _high | model.bw_min_mhz / bw_max_mhz | 2 to 4.5 MHz | - | - | - | pending: the model |
| phase_margin | model.pm_min_deg | >= 55 deg | - | - | - | pending: the model |
| jitter | model.jitter_ps | <= 14 ps | - | - | - | pending: the model |
| lock_control_low / _high | model.vctl_min_v / vctl_max_v | 0.5 to 1.3 V | - | - | - | pending: the model and band search |
| lock_time | model.lock_us | <= 20 us | - | - | - | pending: the model and logic |
| quad_trimmed | quad.quad_err_deg, worst of 300/600 MHz, 45/55 % | <= 3 deg | 0.443 | 0.913 | 0.500 | met |
| quad_trimmed_mismatch | same, 10 fixed-seed samples at tt | <= 3 deg | 1.841 | - | - | met (mismatch runs at tt only) |
| quad_untrimmed (reported) | quad.quad_raw_deg | none | 8.63 to 9.55 | 6.99 to 11.62 | 7.55 to 10.65 | reported; 4.40 to 13.86 over the tt samples |
| duty | quad.duty_err_pct | <= 2 % | 0.237 | 0.572 | 0.249 | met |
| duty_mismatch | same, 10 samples at tt | <= 2 % | 0.664 | - | - | met |
| ref_spur | spur.ref_spur_dbc | <= -32 dBc | -101.3 | -103.0 | -91.6 | met |
| ref_spur_mismatch | same, 10 samples at tt | <= -32 dBc | -88.6 | - | - | met |
| loop_lock | loop.phase_err_ps | <= 50 ps | 35.3 | 113.5 | 10.9 | met at tt and ff; missed at ss (pending: the preset leaves a slow tail) |
| model_agreement | loop.step_err_pct | <= 20 % | - | - | - | pending: the model |
| power | loop.power_mw (tt only) | <= 18 mW | 6.05 | - | - | met |
| logic_bench / logic_reset | logic.failures / unknown_outputs | 0 | - | - | - | pending: the logic |
| flow_route / _setup / _hold | flow.* | 0 / >= 0 / >= 0 | - | - | - | pending: the logic's flow |

Stretch rows: jitter 10 ps (pending with the model), quadrature after trim 1.5 deg: met at every corner on nominal devices (worst 0.913 deg at ss), not under mismatch (1.841 deg worst of 40 tt samples).

### The transistor loop (`make`, bench `loop`)

Whole loop at N = 12 (ring 1200 MHz, I 600 MHz), every block on transistors, preset by the bench's
own band search (code, then vctl interpolated at 0.7 and 1.1 V), a 1 ns phase step on the
reference, 1.5 us in all; offsets taken at the PFD's flops (`refs`, `fbs`), after its matched input
stages.

| corner | preset code, vctl | step applied | settled within 50 ps after | last 20 cycles | vctl at lock | supply power | bench time |
|---|---|---|---|---|---|---|---|
| tt | 43, 0.931 V | 995 ps | 0.957 us | 35.3 ps | 0.919 V | 6.05 mW | 27.6 min |
| ss | 58, 0.843 V | 1001 ps | not within the run | 113.5 ps | 0.809 V | 5.38 mW | 26.8 min |
| ff | 27, 0.906 V | 1003 ps | 0.637 us | 10.9 ps | 0.908 V | 6.84 mW | 31.4 min |

The loop was first closed on behavioural blocks and the blocks swapped in one at a time: every
step locked ([doc/loop-swap.md](doc/loop-swap.md)).

### Bench times and CI

| bench | what it runs | time a corner (clean-clone run of 20 Dec 2026, 11:02 UTC) |
|---|---|---|
| ring | 64 codes at 0.5 / 0.9 / 1.3 V, two ngspice runs | 5.0 / 4.9 / 5.9 min (tt / ss / ff; budget 4: over on the loaded machine, 2.6 to 3.3 min alone) |
| spur | ring gain near 1200 MHz, then PFD, pump and filter in lock for 2 us | 4.3 / 3.9 / 4.4 min; each of the 10 tt samples about 4.5 min (budget 3: over) |
| quad | duty, div2, four buffers, detector, comparator, binary trim | 1.9 / 1.9 / 1.9 min at 600 MHz, 45 % (budget 2); 1.4 min a tt sample |
| loop | preset search, 43 ns pre-run, 1.5 us of the whole loop | 35.3IMES |

CI's wall time: not yet measured whole. The clean-clone run of 11:02 UTC (8 cores) had finished
ring, spur, quad and the three loops after 46 minutes when it was stopped for a fix of the loop
bench's preset, before its fault check (quad_trimmed at three corners, about 2 minutes a run); a
whole run is estimated at about 50 minutes, against CI's aim of 30 and its limit of 120. The
three transistor loops, started after the other benches, set it.

### Open items

`signoff/pending` lists every row, cell, part and fault not built or not met, each with its
reason; CI prints it after the verdict. In short: the model's rows (bandwidth, margin, jitter,
lock control, lock time, model agreement) wait for the model; the logic's rows (bench, reset,
flow) wait for the SystemVerilog; the ring's layout, the datasheet and three of the four faults
wait for their parts. Review cases still open: supply and temperature drift after lock (S1), the
duty trim's span between 600 and 1200 MHz rings (R4), and R1's parked margin at ff. The review
table is [doc/design_review.rst](doc/design_review.rst); design failures met on the way are in
[doc/failures/](doc/failures/).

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
| `cells/` | one SPICE subcircuit a block; `lq_top.spice` holds only instances; `cells/gen/` writes the ring's cell from its parameters |
| `benches/` | a bench a block (`blocks.toml` runs them through `signoff sim`), the ring and loop benches |
| `signoff/` | the sign-off configuration, the locked limits' copy, the pending list |
| `tests/` | behavioural blocks and the swap test (`tests/loop_swap.py`); `tests/faults/` holds planted test bugs |
| `rtl/` | the logic's rules from the reviews (the SystemVerilog is not built yet) |
| `doc/` | ports and conventions, the review table, design failures, attempts |
