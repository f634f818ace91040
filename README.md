# lepus-quad

lepus-quad is a quadrature clock generator for the DDR interface of a SKY130 1.8 V controller: an
integer-N charge-pump PLL around a three-stage capacitor-banded ring oscillator (600 to 1200 MHz),
whose static divide-by-2 gives I, IB, Q and QB at 300 to 600 MHz in 50 MHz steps from a 50 MHz
reference (feedback divider N = 6 to 12 on I). The analog blocks are hand-written SPICE on the
kit's devices (`cells/`). The logic (start-up, band search, lock detection, quadrature trim and
registers) is SystemVerilog (`rtl/`), and an edge-by-edge Python model (`model/`) carries the loop
dynamics, jitter and lock time from block tables that each corner's benches write. The
specification and its locked limits are the project's contract; this README shows where each of
its rows stands.

```
ref 50 MHz ─► PFD ─up/dn─► CP ─► LPF ─vctl─► RING (b[5:0]) ─osc─► DUTY (t[6:0]) ─ck/ckb─► DIV2 ─► OBUF x4 ─► I IB Q QB (250 fF each)
(50 Ω, 300 ps)  ▲ wide     ▲ park, itrim       ▲ ib_ring (filtered)  │                            │ taps ─► NDIV, 3 dummies
                │          ▲ ib_cp = V/R       BIAS                  └─► PRE16 ─► logic: band search
                └── fb ◄── NDIV (÷6..12, retimed by the I tap)               OBUF pins ─► QDET (xor/xnor, rc) ─► CMP ─dec─► logic: quadrature trim
```

## Results

Every locked row of the specification and the project's own rows, with the limit, the figure at
each corner and where it stands. tt is 1.8 V, 27 C; ss 1.71 V, 105 C, slow devices, high R and C;
ff 1.89 V, -40 C, fast devices, low R and C. The analog blocks are schematics with junction areas
and estimated wire loads ("met on the schematic"): the ring's layout is a later issue. The runs
are named in the last column: "CI" is the clean-clone run of `.ci/run` with an empty HOME started
on 24 Dec 2026 at 06:50 UTC (commit a0afc3d); other times are `signoff sim` runs of the same
cells.

| row | figure | limit | tt | ss | ff | status | run |
|---|---|---|---|---|---|---|---|
| range_low | ring.f_low_mhz | <= 600 MHz | 374.8 | 270.2 | 512.8 | met | CI |
| range_high | ring.f_high_mhz | >= 1200 MHz | 1700 | 1321 | 2185 | met | CI |
| band_overlap | ring.overlap_steps | >= 0.333 | 2.215 | 1.306 | 3.362 | met | CI |
| step_ratio | ring.step_ratio | <= 2.2 | 1.927 | 2.136 | 2.056 | met | CI |
| ring_duty | ring.duty_err_pct | <= 5 % | 2.587 | 1.727 | 2.201 | met | CI |
| hold_margin (project) | ring.hold_margin_pct | >= 0 % | -0.674 | -3.142 | 0.150 | missed at tt and ss (pending) | CI |
| park_reach_low / _high (project) | ring.park_low_steps / park_high_steps | >= 1 step | 13.88 / 15.99 | 30.63 / 2.107 | 1.432 / 30.2 | met | CI |
| bandwidth_low / _high | model.bw_min_mhz / bw_max_mhz | 2 to 4.5 MHz | 3.252 to 3.406 | 3.540 to 3.678 | 3.017 to 3.172 | met | CI |
| phase_margin | model.pm_min_deg | >= 55 deg | 66.85 | 65.47 | 65.99 | met | CI |
| jitter | model.jitter_ps | <= 14 ps | 8.34 | 6.58 | 11.33 | met | CI |
| lock_control_low / _high | model.vctl_min_v / vctl_max_v | 0.5 to 1.3 V | 0.857 to 0.930 | 0.819 to 0.894 | 0.883 to 1.001 | met | CI |
| lock_time | model.lock_us | <= 20 us | 14.16 | 14.68 | 14.26 | met | CI |
| pump_trim_law (project) | pump.trim_ratio, furthest from 23/8 of 0.5 / 0.9 / 1.3 V | 2.59 to 3.16 | 2.800 | 2.760 | 2.815 | met | CI |
| quad_trimmed | quad.quad_err_deg, worst of 300/600 MHz, 45/55 % | <= 3 deg | 0.383 | 1.075 | 0.416 | met | CI |
| quad_trimmed_mismatch, _corners (project) | same, 10 fixed-seed samples a point (locked row at tt, project row at ss and ff) | <= 3 deg | 2.932 | 6.647 | 2.133 | met at tt and ff, missed at ss at 600 MHz (pending, nine attempts in doc/attempts/) | CI |
| duty | quad.duty_err_pct | <= 2 % | 0.453 | 0.938 | 0.375 | met | CI |
| duty_mismatch, _corners (project) | same, 10 samples a point (locked row at tt, project row at ss and ff) | <= 2 % | 0.834 | 1.624 | 0.635 | met | CI |
| ref_spur | spur.ref_spur_dbc, worst of lock at 0.5 / 0.9 / 1.3 V | <= -32 dBc | -86.40 | -82.37 | -86.26 | met | CI |
| ref_spur_mismatch | same, 10 samples at tt | <= -32 dBc | -83.77 | - | - | met (tt only) | CI |
| loop_lock_typical / loop_lock | loop.phase_err_ps (settling run) | <= 50 ps | 1.35 | 8.49 | 4.84 | met | CI |
| loop_count / loop_correction (project) | loop.lock_count_ok / correction_sign_ok | 1 | 1 / 1 | 1 / 1 | 1 / 1 | met | CI |
| model_agreement | loop.step_err_pct | <= 20 % | 8.65 | 9.80 | 7.19 | met | CI |
| power | loop.power_mw (tt only) | <= 18 mW | 9.30 | - | - | met | CI |
| logic_bench / logic_reset | logic.failures / unknown_outputs | 0 / 0 | 0 / 0 | - | - | met (no corner bears on them) | CI |
| powerup_bias_state (project) | powerup.su_v, worst of three starts | <= 0.2 V | 0.0069 | 0.0054 | 0.0086 | met | CI |
| powerup_bias_low / _high (project) | powerup.ib_low_pct / ib_high_pct | >= 65 % / <= 150 % | 98.3 / 100.5 | 82.8 / 101.3 | 99.0 / 120.7 | met | CI |
| start_ring_window (project) | start.ring_window_err_pct | <= 0.5 % | 0.0044 | 0.141 | 0.0033 | met | CI |
| start_divide (project) | start.div_err_pct | <= 1 % | 0.000 | 0.131 | 0.096 | met | CI |
| start_duty (project) | start.duty_err_pct, mean over whole I periods | <= 2 % | 0.514 | 0.783 | 0.624 | met | CI |
| the five above at -40 C (project) | powerup.*, start.* at tt and ss (ff is at -40 C) | as above | 0.0071, 83.4 / 101.9, 0.016, 0.220, 0.204 | 0.0056, 72.5 / 87.4, 0.0077, 0.044, 0.674 | - | met | CI |
| flow_route / _setup / _hold | flow.* | 0 / >= 0 / >= 0 | - | - | - | not built (pending) | - |

The stretch rows are printed and gate nothing. Jitter against 10 ps is met at tt and ss and missed
at ff (11.33 ps); quadrature after trim against 1.5 deg is met at every corner on nominal
devices and missed under mismatch (2.93 deg at tt).

### The transistor loop (bench `loop`)

The whole transistor settle of the loop took 27 to 41 minutes a corner, so CI runs the
specification's two runs at every corner, each from the preset that band search and park leave
(code, control and itrim found on the ring parked in the loop's context), with the prescaler
running and a maximum time step of 16 ps. The settling run (2 us from release) has the transistor
PFD, pump, filter and bias with a behavioural ring and dividers fitted to that corner's benches;
the ten-cycle run is every block on transistors started in lock; the step run is the transistor
loop's response to the 1 ns step over 0.5 us against the model's from the same preset, whose ring
is the band's curve from the settling run's ring table (codes c-1 to c+1). The table gives the
figures of the CI run; the bench times are its own, inside CI with the other benches.

| corner | preset code, vctl, itrim | phase error, last 20 cycles | settled after | count, sign | power | step error (model) | bench time |
|---|---|---|---|---|---|---|---|
| tt | 43, 0.873 V, 8 | 1.35 ps | 0.595 us | 1, 1 | 9.30 mW | 8.65 % | 28.8 min |
| ss | 61, 0.859 V, 15 | 8.49 ps | 0.655 us | 1, 1 | 7.93 mW | 9.80 % | 26.3 min |
| ff | 26, 0.977 V, 4 | 4.84 ps | 0.615 us | 1, 1 | 11.03 mW | 7.19 % | 32.0 min |

The settling run ended at 3 us until 21 Dec 2026 (3.62, 5.96 and 0.86 ps at tt, ss and ff, loop
bench runs of 20 Dec 2026, 22:14 to 22:47 UTC); at 2 us ss is less settled and still within the
row by a factor of four. The model is given the ring's start-up creep, measured on a separate run
of the ring alone at the preset (0.50, 0.90 and 0.22 % over 1.4 us at tt, ss and ff); without it
the step error is 40.2, 70.8 and 23.4 % (`step_err_static_pct`, CI run;
doc/attempts/loop-model-agreement.md).

The whole transistor settle is `make loop-settle CORNER=..`: every block on transistors from the
same preset with the 1 ns step, 1.5 us from release. It ran at tt, ss and ff on 21 Dec 2026 from
06:27 UTC (commit f5ce124, three runs side by side, the CI run ending beside them); the table gives
its figures against `loop_lock`'s 50 ps, which CI judges on the settling run above. It ran on the
ring before the change of 23 Dec 2026 (fixed gate capacitance, 54 starver units) and has not run
since.

| corner | phase error, last 20 cycles | settled after | vctl, preset to end | power | time |
|---|---|---|---|---|---|
| tt | 66.2 ps, missed | 1.22 us | 0.865 to 0.825 V | 9.45 mW | 32.2 min |
| ss | 273.3 ps, missed | not within 1.5 us | 0.921 to 0.822 V | 8.02 mW | 29.6 min |
| ff | 10.4 ps, met | 0.78 us | 0.938 to 0.916 V | 11.24 mW | 34.3 min |

On transistors the step swings to -456 ps at tt and -827 ps at ss within 0.35 us and drains with
a time constant of about 0.4 us, to -28 ps and -154 ps at 1.5 us: the ring alone creeps 0.42 and
0.85 % faster after it starts (`ring_creep`), and the loop must walk the control down 40 and 100 mV
to hold it, where the behavioural ring of the settling run holds its frequency. The same runs of
20 Dec 2026 (23:24 UTC) were stopped unfinished, and three more started at the lowest priority
beside the CI run (04:53 UTC) timed out at 90 minutes.

### The model (bench `model`)

The model's figures are taken over the ratios 12 to 24 with the band and itrim that the search
chooses. The jitter on I at 600 MHz (10 kHz to 25 MHz) is an estimate from simulated
sensitivities and device noise; the table gives it by source. The pump's trim law at ratio 24's
lock control (`pump_trim_ratio`, gain at itrim 15 over itrim 0, design 23/8 = 2.875) is 2.807,
2.785 and 2.821 at tt, ss and ff; its row is judged on the pump bench (`benches/pump.py`), which
runs the same pump tables alone at every corner.

| corner | bandwidth | margin | jitter: all, ring, bias, pump, R, reference and dividers | lock control | lock time | drift case | run |
|---|---|---|---|---|---|---|---|
| tt | 3.252 to 3.406 MHz | 66.85 deg | 8.34, 7.83, 2.76, 0.67, 0.41, 0.10 ps | 0.857 to 0.930 V | 14.16 us | held, 0.081 V to spare | CI |
| ss | 3.540 to 3.678 MHz | 65.47 deg | 6.58, 6.40, 1.38, 0.59, 0.33, 0.14 ps | 0.819 to 0.894 V | 14.68 us | held, 0.039 V to spare | CI |
| ff | 3.017 to 3.172 MHz | 65.99 deg | 11.33, 10.30, 4.63, 0.69, 0.44, 0.11 ps | 0.883 to 1.001 V | 14.26 us | lock lost by 0.206 V (ratio 20) | CI |

### Planted faults

Each fault is a patch that signoff applies to a copy of the tree, a slip a designer could make;
the table gives the row it must fail and the run that showed it failing.

| fault | slip | row | figure with the fault | run |
|---|---|---|---|---|
| qdet_xnor_wrong_pin | one XNOR pull-down gate of lq_qdet on q, not qb | quad_trimmed | 3.50 to 9.98 deg over the 12 points, every one outside | CI |
| cp_trim_fixed_one | lq_cp's fixed trim units written as one, not eight | pump_trim_law (project) | 16.27 to 18.79 against 2.59 to 3.16 | CI |
| cp_park_switch_phase | lq_cp's series park switches on the wrong phase (a dead pump) | ref_spur | 0 dBc at tt, ss and ff (no pull-in) | CI |
| logic_count_threshold_one | loss of lock on a count off by one, not two | logic_bench | 1 failure | CI |

`cp_trim_fixed_one` failed `bandwidth_low` before (1.891 MHz at tt, model bench on a patched copy,
20 Dec 2026, 20:53 UTC); it now fails the project's row on the pump's trim law, measured by the
pump bench (1.3 minutes a corner), so that CI runs no model for it.

The layout fault comes with the ring's layout.

### Bench times and CI

Every bench runs at most as many ngspice processes as the cores that signoff hands its run
(OMP_NUM_THREADS, one in `signoff run`), so the command benches run their simulations one after
another. The table gives each bench's time a corner inside the CI run of 24 Dec 2026 from 06:50
UTC, with at most eight runs on the 8 cores, against the budgets of the issue and the plan.

| bench | time a corner inside CI | budget |
|---|---|---|
| ring | 12.8 to 18.0 min | 6 min (issue), 4 min (plan) |
| model | 37.2 to 48.2 min | 8 min |
| loop | 26.3 to 32.0 min | 15 min (issue), 20 min (plan) |
| spur | 4.2 to 4.7 min a run | 3 min (plan) |
| quad | 0.9 to 1.9 min a run | 2 min (plan) |
| start | 14.4 to 33.3 min | none given |
| pump | 1.3 min | none given |
| logic | 0.5 min | 2 min |

CI's wall time is 5398 s (90 minutes) in a clean clone with an empty HOME (commit a0afc3d): over
the 45 minutes that the issue allows and the aim of 30, and under CI's own limit of 120 by 30
minutes. `signoff run` took 4912 s for the rows and 472 s for the four planted faults, which run
after the rows. The cores were all busy until 75 minutes in; the start bench's runs begin after
every locked row's runs (48 minutes in), and its run at ff (33.3 minutes) ended the rows alone. The
machine's speed varies from day to day: the same benches ran 1.3 to 1.6 times as long on 24 Dec
2026 from 01:17 UTC as on 23 Dec from 13:13 UTC (doc/attempts/ci-time.md, attempts 4 and 5). The
target is out of reach with these benches (pending row `bench_time`).

### Open items

`signoff/pending` lists every row, part and case not built or not met, each with its reason and
best figure; CI prints it after the verdict. In short: `hold_margin` (the ring's drift at a fixed
code and control is 11 to 13 % against about 4 %), the logic's flow rows (the next issue), the
ring's layout with its fault and the datasheet; and, as the project's own rows, the drift after
lock, the ring's centring, the ring's creep, R4's trim span, the crossings' misses (park, duty
skew and reach, buffer rise over fall, the pump's static offset), the bench times and the jitter
stretch at ff; and the quadrature after trim under mismatch at ss with I at 600 MHz. The review table is
[doc/design_review.rst](doc/design_review.rst), the crossings [doc/crossings.md](doc/crossings.md),
design failures [doc/failures/](doc/failures/) and attempts at missed targets
[doc/attempts/](doc/attempts/).

## Commands on a fresh machine

- `make` is the main job: the transistor loop at tt (N = 12, I at 600 MHz) from the preset that
  band search and park leave, by the specification's two runs, with the model's response to the
  same 1 ns step beside it (`signoff sim signoff/lepus_quad.toml loop --corner tt`).
- `make test` is what `.ci/run` calls: the unit tests, `signoff run` whole on each configuration
  in `signoff/`, then the pending list `signoff/pending`.
- `make sim-BENCH CORNER=tt|ss|ff` runs one bench through `signoff sim`: the signoff benches ring,
  loop, spur, quad, model, pump and logic, and the block benches bias, cp, lpf, park, pfd, ndiv, pre16,
  duty, div2, obuf, qdet, cmp, blockchar and noise.
- Longer runs outside CI: `make loop-settle CORNER=..` (the whole transistor settle, 30 to 40
  minutes a corner), `make crossings` (every block bench at the four crossings of process, supply
  and temperature, doc/crossings.md) and `make swap` (the loop closed on behavioural blocks, then
  swapped to transistors one block at a time, doc/loop-swap.md).

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), with
ngspice, Icarus Verilog, Yosys and the sky130 kit under `$PDK_ROOT`; `.ci/run` installs the Python
packages (numpy, scipy, cocotb). `signoff run` ends in one verdict line, and only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

The folders of the repository are listed below.

| folder | what |
|---|---|
| `cells/` | one SPICE subcircuit a block, written by hand; `lq_top.spice` holds only instances |
| `rtl/` | the control logic `lq_ctrl` in SystemVerilog, one module a file, with its rules (rtl/README.md) |
| `model/` | the edge-by-edge loop model, its fit to the block tables, jitter by source (model/README.md) |
| `benches/` | the signoff benches (ring, loop, spur, quad, model, pump, logic, powerup, start) and a bench a block (`blocks.toml`, `crossings.toml`) |
| `signoff/` | the sign-off configuration, the locked limits' copy, the pending list |
| `tests/` | unit tests of every measurement and the model, the logic's cocotb bench, behavioural blocks and the swap test, planted test bugs (`tests/faults/`), generated corner tables (`tests/cases/`) |
| `doc/` | ports and conventions, the design review table, crossings, noise, design failures and attempts |
