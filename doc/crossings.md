# Crossing runs of the block benches

## 1. Crossing corners

The locked corners pair slow devices with low supply, heat and high resistors and capacitors, and
fast devices with the opposite. The supply and temperature ranges also allow the points below, which
the configuration `benches/crossings.toml` defines. It is run by hand, not by CI, and includes no
locked file.

| corner | devices | vdd | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot_low | ff | 1.71 V | 105 C | low |
| ss_lowrc | ss | 1.80 V | 27 C | low |
| ff_highrc | ff | 1.80 V | 27 C | high |

## 2. Runs

Each block bench ran once at each crossing with `signoff sim benches/crossings.toml BENCH --corner
CORNER`, and at tt (and at ss and ff where a block was changed) with `benches/blocks.toml`, all on 20
Dec 2026, one ngspice process a run. The quadrature path ran as the specification's rows run it, at
300 and 600 MHz with 45 and 55 % input duty, with `--at f_i_mhz=300,600 --at duty_in_pct=45,55
--samples 0`, through `benches/crossings.toml` at the crossings and `signoff/lepus_quad.toml` at
tt, ss and ff.

Every figure below comes from a run whose netlists hold the devices of the cells as they now stand
(each run folder keeps the netlists it simulated, and these were compared with the cells device by
device). The obuf and div2 benches ran again after lq_obuf's last change, which touched only its
comments, and gave the same figures to the printed digit. lq_ring and lq_bias belong to another
work item, and their own benches were not judged here. The park, cp and quad runs used lq_bias as
it now stands.

## 3. Results by block

The table gives each block's figures at tt for reference and at the four crossings, with the
budget from the architecture's block table.

| block | bench | figure | tt | ss_cold | ff_hot_low | ss_lowrc | ff_highrc | budget |
|---|---|---|---|---|---|---|---|---|
| lq_pfd | pfd | reset_delay_ps | 142.6 | 179.7 | 142.3 | 165.8 | 122.5 | 100 to 200 ps |
| lq_pfd | pfd | deadzone_ps | 0 | 0 | 0 | 0 | 0 | 0 |
| lq_pfd | pfd | width_err_ps | 9.6 | 11.9 | 9.3 | 10.9 | 9.1 | none |
| lq_pfd | pfd | skew_ps | 5.9 | 8.5 | 5.7 | 5.6 | 8.0 | none |
| lq_pfd | pfd | rst_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| lq_cp | cp | mismatch_pct | 0.70 | 1.08 | 2.14 | 1.11 | 0.45 | 2 % at tt, 5 % elsewhere |
| lq_cp | cp | icp_min_ua | 50.7 | 50.4 | 51.3 | 51.0 | 50.5 | 50 uA (8/16 of nominal) |
| lq_cp | cp | icp_max_ua | 141.5 | 142.0 | 139.2 | 139.9 | 142.3 | 143.75 uA (23/16 of nominal) |
| lq_cp | cp | trim_err_pct | 1.56 | 1.15 | 2.91 | 2.33 | 1.18 | none |
| lq_cp | cp | qnet_offset_ps | -11.3 | -13.0 | -6.6 | -11.6 | -8.3 | well inside 50 ps |
| lq_cp | park | park_settle_us | 0.150 | 0.600 | 0.600 | 0.117 | 0.230 | 0.45 us |
| lq_lpf | lpf | r_kohm | 11.99 | 13.06 | 10.86 | 10.07 | 13.86 | none (12 kohm by design) |
| lq_lpf | lpf | c1_pf | 35.2 | 39.5 | 31.1 | 31.1 | 39.5 | none (35.2 pF by design) |
| lq_lpf | lpf | c2_pf | 1.08 | 1.22 | 0.95 | 0.95 | 1.22 | none (1.07 pF by design) |
| lq_duty | duty | range_pct | 8.44 | 7.49 | 7.61 | 8.18 | 8.72 | 7 % or more |
| lq_duty | duty | step_pct | 0.282 | 0.263 | 0.249 | 0.268 | 0.293 | 0.3 % or less |
| lq_duty | duty | skew_ps | 1.56 | 5.57 | 7.06 | 0.66 | 3.39 | 2 ps |
| lq_div2 | div2 | ok_1600 | 1 | 1 | 1 | 1 | 1 | 1 |
| lq_div2 | div2 | release_fail | 0 | 0 | 0 | 0 | 0 | 0 |
| lq_div2 | div2 | reset_rail_mv | 0.41 | 0.42 | 0.47 | 0.43 | 0.41 | at a rail |
| lq_div2 | div2 | duty_err_pct | 0.26 | 1.12 | 1.14 | 0.01 | 0.56 | 2 % (duty row) |
| lq_obuf | obuf | duty_err_pct | 0.33 | 0.14 | 0.80 | 0.13 | 0.57 | 1 % |
| lq_obuf | obuf | rise_fall | 1.068 | 1.295 | 0.966 | 1.081 | 1.060 | 0.9 to 1.1 |
| lq_ndiv | ndiv | ratio_err_codes | 0 | 0 | 0 | 0 | 0 | 0 |
| lq_ndiv | ndiv | ratio_err_codes_800 | 0 | 0 | 0 | 0 | 0 | 0 |
| lq_ndiv | ndiv | fb_rst_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| lq_pre16 | pre16 | count_err | 0 | 0 | 0 | 0 | 0 | 0 |
| lq_pre16 | pre16 | fmax_ghz | 4.0 | 2.3 | 4.0 | 3.0 | 4.0 | 1.2 x the fastest band |
| lq_qdet | qdet | settle_ns | 35.6 | 44.7 | 30.6 | 30.6 | 44.0 | 50 ns |
| lq_qdet | qdet | offset_deg | -0.006 | -0.006 | -0.005 | -0.005 | -0.007 | 0.5 deg |
| lq_cmp | cmp | offset_mv | -0.10 | -0.10 | -0.10 | -0.10 | -0.10 | 10 mV (3 sigma) |
| lq_cmp | cmp | tdec_ps | 589 | 851 | 521 | 710 | 494 | 4000 ps (quad bench) |
| lq_cmp | cmp | offset_low_mv | -0.10 | 0.30 | -0.10 | -0.10 | -0.10 | 10 mV (3 sigma) |
| lq_cmp | cmp | tdec_low_ps | 1386 | 3806 | 837 | 2008 | 994 | 4000 ps (quad bench) |

The runs that made these figures started at the following times (UTC, 20 Dec 2026). The tt runs
used `benches/blocks.toml`, the crossing runs `benches/crossings.toml`.

| bench | tt | ss_cold | ff_hot_low | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|
| pfd | 17:41 | 17:42 | 17:42 | 17:42 | 17:42 |
| cp | 18:36 | 18:38 | 18:39 | 18:39 | 18:39 |
| park | 18:34 | 18:35 | 18:35 | 18:36 | 18:36 |
| lpf | 16:49 | 16:49 | 16:49 | 16:49 | 16:49 |
| duty | 16:57 | 16:55 | 16:55 | 16:56 | 16:57 |
| div2 | 20:40 | 20:29 | 20:32 | 20:35 | 20:38 |
| obuf | 20:29 | 20:29 | 20:29 | 20:29 | 20:29 |
| ndiv | 17:10 | 17:06 | 17:06 | 17:08 | 17:08 |
| pre16 | 17:15 | 17:11 | 17:12 | 17:13 | 17:13 |
| qdet | 17:46 | 17:46 | 17:46 | 17:47 | 17:47 |
| cmp | 19:23 | 19:25 | 19:25 | 19:25 | 19:26 |

The status of each block at the crossings follows.

| block | status |
|---|---|
| lq_pfd | met after the mend of section 5 (reset delay 230 ps at ss and 229 ps at ss_cold before it) |
| lq_cp, pump | mismatch met; the trim spans 50.4 to 51.3 uA up to 139.2 to 142.3 uA against 50 to 143.75 uA by design (trim error at most 2.9 %) |
| lq_cp, park | missed at ss_cold and ff_hot_low (0.6 us, the bench's window); section 5 |
| lq_lpf | no budget of its own; R follows the resistor corner by -16 to +16 %, as lq_bias's V/R does |
| lq_duty | skew missed at ss_cold, ff_hot_low and ff_highrc; step and reach on lq_bias's current missed; section 5 |
| lq_div2 | met; pin duty within the 2 % row |
| lq_obuf | duty met; rise over fall missed at ss_cold (1.295), as at ff (1.152); section 5 |
| lq_ndiv | met |
| lq_pre16 | met; see below |
| lq_qdet | met after the mend of section 5 (54.7 and 54.0 ns at ss_cold and ff_highrc before it) |
| lq_cmp | met after the mend of section 5 (no decision at ss_cold's common mode before it) |

The prescaler counts right at 2.3 GHz at ss_cold and fails at the bench's next frequency, 3.0 GHz.
The ring's fastest band there is 1.364 GHz (code 63, vctl 1.3 V, 1.71 V and -40 C on ss devices,
from the ring drift table of the model bench at ss, 20 Dec 2026, 19:20 UTC), so 1.2 times it is
1.64 GHz. At the fast points the prescaler counts right at the bench's highest frequency, 4.0 GHz,
against 2.81 GHz, 1.2 times the ring's fastest band at ff (2.338 GHz at 1.89 V and -40 C, from the
model bench at ff, 19:32 UTC). At ss_lowrc it counts right at 3.0 GHz, above that figure too.

## 4. Quadrature rows at the crossings

The quad bench carries the specification's quadrature and duty rows through lq_duty, lq_div2, four
lq_obuf, lq_qdet and lq_cmp, with lq_bias's ib_duty. The table gives the worst of the four cases at
each point and the trim code that ended each 600 MHz case.

| point | quad_err_deg, worst | duty_err_pct, worst | quad_raw_deg, worst | code, 600 MHz, 45 % | code, 600 MHz, 55 % | run start (UTC) |
|---|---|---|---|---|---|---|
| tt | 0.36 | 0.45 | 11.2 | 52 | 13 | 19:39 |
| ss | 1.05 | 0.94 | 14.2 | 63 | 14 | 19:40 |
| ff | 0.72 | 0.38 | 11.0 | 46 | 12 | 20:17 |
| ss_cold | 1.22 | 0.85 | 30.4 | 61 | 16 | 19:26 |
| ff_hot_low | 0.23 | 1.27 | 10.0 | 63 | 5 | 19:26 |
| ss_lowrc | 0.34 | 0.23 | 11.8 | 62 | 10 | 19:27 |
| ff_highrc | 0.62 | 0.73 | 11.0 | 45 | 14 | 19:39 |

Every point meets the quadrature row (3 deg), its 1.5 deg stretch and the duty row (2 %). The
600 MHz case with 45 % input needs the most trim, and it ends at code 63 of 63 at ss and
ff_hot_low and at 61 and 62 at ss_cold and ss_lowrc. At ss that case stops at 1.05 deg
for want of reach, so the trim has no margin left at the ring duty's 45 % limit.

## 5. Mends and open cases

Four blocks were changed. Each has a note among the design-failure notes.

- lq_pfd: the two stages that end the reset are faster ("lq_pfd: reset delay over its budget at ss
  and at the slow crossing"). The transfer error rose by about 2.5 ps and the up-to-upb skew by up
  to 4 ps.
- lq_qdet: every filter capacitor is 0.77 of its value ("lq_qdet: settling over 50 ns wherever the
  resistors and capacitors are high").
- lq_cmp: an lvt input pair ("lq_cmp: no decision at ss, 1.71 V, -40 C, so the quadrature trim went
  astray"). Before it the quad bench at ss_cold, 600 MHz and 55 % input ended at 6.04 deg (run of
  18:45 UTC).
- lq_cp: lvt nfets in the park and input gates ("lq_cp: park not settled at ss, 1.71 V, -40 C and
  at ff, 1.71 V, 105 C").

Five cases stay open. The park's record is its design-failure note, the others' are among the
attempt notes.

- Park at ss_cold and ff_hot_low. At ss_cold lq_bias's vpark select gate recovers slowly from the
  buffer's input kick (0.229 us with an lvt nfet there, in a scratch run). At ff_hot_low the park
  buffer settles in 0.15 us but 9 mV above vpark, outside the bench's 5 mV.
- lq_duty's ck-to-ckb skew, 5.6 and 7.1 ps at ss_cold and ff_hot_low and 3.4 ps at ff_highrc
  ("lq_duty: ck to ckb skew").
- lq_duty's step and reach on lq_bias's ib_duty, which spans 14.6 to 26.7 uA over the crossings
  ("lq_duty: trim step at ff and the trim's reach with lq_bias's ib_duty"). The quad bench ends at
  code 63 of 63 at ss and ff_hot_low (section 4).
- lq_obuf's rise over fall ("lq_obuf: rise equal to fall within 10 % into 250 fF").
- The pump's static charge at 1.3 V ("lq_cp: net charge at zero offset at vctl = 1.3 V, ss"), now
  about 52 ps.
