========================
lepus-quad design review
========================

This document holds in one table every finding of the design reviews of lepus-quad, namely the
first review of the plan (R1 to R15), the second review of the plan (S1 to S3), the review of the
first-cut netlists and benches (D1 to D17), the review of the revised plan (E1 to E3) and the
review of the band search's end-of-bank rule (B1 to B9), with the faults found after landing, at
power-up, in the quadrature trim, at the range's end and under mismatch at ss (P1 to P5), and the
review of the tied output buffers proposed for P5 (P6). Each row
gives the failing case with its numbers, its severity, the fix or the reason for none, the test or
run that covers it, and where the finding stands.

1. Severity and status
----------------------

High marks a case that breaks a locked row of the specification or lets one read met on a broken
circuit. Medium marks a case that takes margin from a row or breaks another rule of the
specification, and low marks a case that does neither. A status gives the figures of the bench
that covers the finding at tt, ss and ff, or the issue that holds its test while the test is open.
Every figure in a status comes from a schematic, not from an extracted layout.

2. Findings
-----------

The following table lists the findings in the order of the reviews.

.. list-table::
   :header-rows: 1
   :widths: 13 25 7 22 17 16

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - R1, range margin at the parked control and after extraction
     - With ±20 % drift a 500 to 1500 MHz range at tt ends exactly at 1200 MHz at ss with vctl at
       1.3 V. Parked at 0.9 V the search finds code 63 about two steps short, and an extracted
       ring (0.45 to 0.8 of bare) turns a step ratio of 1.8 into 2.4 to 2.85.
     - high
     - A range of 470 to 1570 MHz at tt, so that f(63, 0.9 V) ≥ 1200 MHz plus one step at ss and
       f(0, 0.9 V) ≤ 600 MHz less one step at ff. Step ratio ≤ 2.0 on the schematic, and the
       drawn bank re-based on its own extraction.
     - Ring bench at tt, ss and ff, rows ``park_reach_low`` and ``park_reach_high`` (the end bands
       at the park level, in steps beyond 600 and 1200 MHz). Range and step rows on the extracted
       ring.
     - Ring rows met on the schematic. At the park level f(0) at ff is 572.9 MHz, 1.43 steps below
       600 MHz, and f(63) at ss 1245.5 MHz, 2.11 steps above 1200 MHz (ring bench in CI, 23
       December 2026, 13:13 UTC). The extracted ring is open (issue 'Ring layout').
   * - R2, loop gain spreads 1.7 to 1 through Icp·R
     - A beta-multiplier pump current gives Icp·R ∝ 1/(µR), which is ×1.29 at ss and ×0.77 at
       ff. With κ within ±15 % the bandwidth reaches 4.8 MHz at ss and 1.99 MHz at ff.
     - high
     - ib_cp = V/R on a res_high_po matched to the filter's resistor (Icp·R within ±6 %), κ
       within ±15 %, and a κ count at two control voltages with itrim if the model still shows
       more.
     - Bias bench ``icp_r_v`` at each corner. Model bandwidth and margin rows at tt, ss and ff.
     - Block part met, with ``icp_r_v`` 1.202, 1.204 and 1.214 V at tt, ss and ff (bias bench, 18:12
       UTC). The chord κ spans 16.9 to 24.0 %/V over the corners and the band search's κ count sets
       itrim; the model's bandwidth is 3.05 to 3.53 MHz over tt, ss and ff (model bench, CI run of
       23:12 UTC at tt and ss, 21:54 UTC at ff), within 2 to 4.5 MHz.
   * - R3, a frequency-count lock detector calls a slipping loop locked
     - At ss, N = 12, with vctl railed and the ring 0.5 % short, fb slips once in 200 cycles, so
       most 32-cycle windows compare equal. After the search the counts differ by at most one
       while the phase is still up to 20 ns off.
     - high
     - The PFD gives ``wide`` (up or dn longer than about 1 ns), lock needs K cycles with
       ``wide`` low, and the model's lock time ends when every feedback edge stays within 50 ps.
     - PFD bench ``wide_threshold_ns``. A logic bench case with a slipping loop. Model
       ``lock_us`` from edge times.
     - Met. The PFD bench gives ``wide_threshold_ns`` 0.92, 1.25 and 0.65 at tt, ss and ff, the
       logic bench's case ``slipping_loop_no_lock`` keeps lock low on a slipping loop (logic bench,
       20 December 2026, 21:53 UTC), and the model's ``lock_us`` ends when every feedback edge stays
       within 50 ps.
   * - R4, the duty trim's range at a fixed step, and a hang at its end
     - A 0.25 % step at 1200 MHz gives only ±3.9 % at 600 MHz (±2.8 % at ss), which leaves about
       4° at I = 300 MHz with 45 % input duty. A comparator that never flips never stops the trim.
     - high
     - t6 doubles the step below a 900 MHz ring (set from N). The trim is a binary search, and its
       counter saturates and raises ``trim_fail``.
     - Duty bench ``range_pct`` and ``step_pct`` with t6. Quad rows at 300 and 600 MHz with 45
       and 55 % input. A logic case with a stuck comparator.
     - Trim and hang parts met: the duty bench gives a range of 8.44 % and a step of 0.282 % at tt
       (16:55 UTC), and the logic cases ``stuck_comparator_high`` and ``stuck_comparator_low`` end
       in ``trim_fail`` (logic bench, 20 December 2026, 21:53 UTC). The span between 600 and 1200
       MHz rings stays open (``r4_trim_span``).
   * - R5, the ring's bias-current noise is missing from the jitter budget
     - With κ = 8 %/V over 90 % of the ring's current comes from ib_ring, so δf/f = δI/I. A
       25 µA mirror at gm/I ≈ 10 gives 12 to 19 ps on I after the loop, against 14 ps.
     - high
     - Degenerate the ring's mirror and RC-filter its gate (pole ≤ 300 kHz), and carry the bias
       noise in the model through the ring's (1/f)·df/dib.
     - Bias bench ``ring_pole_khz``. Model jitter by source.
     - Met at tt and ss. The ring's gate filter has its pole at 132, 100 and 174 kHz at tt, ss and
       ff (bias bench, 18:12 UTC), and the model's jitter by source gives the bias 2.74, 1.32 and
       4.46 ps of 8.36, 5.91 and 10.95 ps (model bench, CI run of 23:12 UTC at tt and ss, 21:54 UTC
       at ff); ff's bias share is open (``bias_noise_ff``).
   * - R6, parking does not stop the pump, and C1 presets slowly
     - With NDIV in reset the PFD's up stays high and pushes 100 µA into an unbuffered vpark tap,
       which lifts the parked vctl by about 0.6 step. The first correction after release is a
       20 ns pulse, and C1 behind R charges in 5·R·C1 ≈ 2.2 µs.
     - medium
     - The PFD's rstb is held through park and released on a reference edge with NDIV's. Park
       opens the pump's switches, and the pump's buffer drives vctl and vc1 to vpark within
       0.2 µs.
     - Park bench (pump, filter and PFD) ``park_settle_us``, ``first_up_ns`` and
       ``first_dn_ns``.
     - Met at the locked corners, with ``park_settle_us`` 0.150 µs at tt (park bench, 18:34 UTC).
       Missed at two crossings (0.60 µs, ``park_crossings``).
   * - R7, whole prescaled periods are too coarse for a 20 µs lock
     - Over W reference cycles whole prescaled periods resolve 16·fref/W, which is 6.25 MHz (0.4
       step) at W = 128. Six such decisions take 15 µs, and the lock budget added up to 18 µs,
       not 16.
     - medium
     - The stopped prescaler's state is read at each window's end, a count to one ring cycle
       (1.6 MHz at W = 32). Windows of 32 cycles, and a lock budget of 3 + 6 + 2 + 4 = 15 µs.
     - Pre16 bench ``count_err`` after en = 0. The logic bench's count against the model's
       edges. Model ``lock_us`` at every corner and ratio.
     - Met. The prescaler's ``count_err`` is 0 at tt, ss and ff with the count read after en = 0,
       the logic bench checks the count against the plant's edges, and the model's ``lock_us`` is
       13.32 to 13.70 µs over tt, ss and ff (model bench, CI run of 23:12 UTC at tt and ss, 21:54
       UTC at ff).
   * - R8, loss of lock is sticky
     - After a loss of lock nothing parks or searches again, so the loop stays unlocked.
     - medium
     - Loss of lock parks and searches again, and after three failed tries raises ``cal_fail``.
     - Logic bench cases that disturb the loop after lock and see it recover, and that never
       recover and end in ``cal_fail``.
     - Met in the logic bench: ``cycle_slip_relock`` recovers after a disturbance and
       ``three_tries_cal_fail`` ends in ``cal_fail`` (logic bench, 20 December 2026, 21:53 UTC).
   * - R9, register writes while running glitch N
     - A write from 7 to 8 (0111 to 1000) through per-bit synchronisers can show 0000 or 1111 for
       a cycle. NDIV can then stall below 2, and a 14 % frequency move needs a new band.
     - medium
     - One synchronised request applies a register set, and N and band change only by park,
       search and release. NDIV clamps N to 6 to 12 and loads it from an I-domain register.
     - Ndiv bench ``ratio_err_codes`` over codes 0 to 15. A logic case writing N while locked.
     - Met. The NDIV bench gives ``ratio_err_codes`` 0 over codes 0 to 15 at 600 and 800 MHz at tt,
       ss and ff, and the logic case ``ndiv_write_while_locked`` holds N until the next park (logic
       bench, 20 December 2026, 21:53 UTC).
   * - R10, no prescaled clock in reset or with a dead ring
     - Synchronously reset flops in the prescaled domain stay unknown, and a count handshake never
       completes, so ``cal_fail`` never comes.
     - high
     - Asynchronous reset in the prescaled domain, counts that cross in Gray code, and a time-out
       in the reference domain.
     - A reset test with no prescaled edges (no unknown output). A logic case with a dead ring
       (``cal_fail``).
     - Met. The Icarus reset test with no prescaled clock gives no unknown output (``logic_reset``),
       and the logic case ``dead_ring`` ends in ``cal_fail`` (logic bench, 20 December 2026, 21:53
       UTC).
   * - R11, the search ends on the code below the target
     - A plain SAR keeps the highest code at or below the target, which can sit a whole step
       (3.2 %) above the parked point. Lock then needs 0.9 V + 3.2 %/κ, which is 1.30 V at
       nominal κ and 1.37 V at κ 15 % low, failing ``lock_control_high``.
     - high
     - A final decision keeps the nearer of codes c and c+1.
     - Model rows ``lock_control_low`` and ``lock_control_high`` at every corner and ratio.
     - Met. The band search keeps the nearer of c and c+1, and the model's lock control spans 0.738
       to 0.975 V over tt, ss and ff (model bench, CI run of 23:12 UTC at tt and ss, 21:54 UTC at
       ff).
   * - R12, the feedback divider loads one phase
     - NDIV clocked from div2's I latch adds 15 to 40 fF to one output, which is 25 to 70 ps or 5
       to 15° on I, and the quad bench would not see it.
     - high
     - Every div2 output drives its buffer and one identical tap. The I tap clocks NDIV, and
       three dummies balance it.
     - Quad rows with the taps in the bench.
     - Built, with the quad bench carrying the taps. ``quad_trimmed`` is met at tt, ss and ff (quad
       bench, CI run of 23:12 UTC).
   * - R13, the sign-off run did not fit CI's time
     - The ring sweep repeated in the ring, model and loop benches and the faults, 52 quad runs of
       linear trims over 150 ns, and an hour-long loop settle need 15 to 40 CPU-hours against 16.
     - medium
     - A time for each bench (ring 4, quad 2, spur 3, model 8 and loop 25 minutes), a binary
       trim, faults on short benches, and the specification's two-run loop if the transistor
       settle passes 30 minutes a corner.
     - CI's wall time and each bench's time in the results of the README.
     - Open, out of reach after three attempts. The loop bench no longer runs the ring sweep, the
       pump fault runs the model at tt alone, and the spur's lock runs take half the time on
       Gear-2; the ring and model benches each run their own sweep, as benches share no results.
       Inside CI the benches take ring 22.4 to 27.8, model 33.1 to 35.7 and loop 22.7 to 25.5
       minutes a corner, spur 5.0 to 10.2 and quad 2.2 to 13.6 a run; CI's clean-clone run takes
       105 minutes (21 Dec 2026, 09:21 UTC), over its aim of 30 and the issue's 45, and the work
       that the specification's rows ask for needs about 66 minutes on 8 cores at best
       (``bench_time``, doc/attempts/ci-time.md).
   * - R14, a half-period delay misstates a charge-pump loop's margin
     - The e^(−sT/2) rule gives 49 to 52° at ss, where the impulse-invariant sampled loop gives
       63 to 66° for the same gain, so ``phase_margin`` (55°) would read missed.
     - high
     - The model computes bandwidth and margin from the impulse-invariant loop gain and says so.
     - A model test against the continuous loop at a low bandwidth, where both must agree.
     - Met. The model computes bandwidth and margin from the impulse-invariant loop gain, and its
       unit test ``test_margins_agree_with_closed_form`` checks them against the continuous loop at
       a low bandwidth.
   * - R15, unmatched PFD inputs leave a static offset
     - Buffering only the 300 ps reference leaves 70 to 110 ps between the PFD's pins at lock,
       over the 50 ps of ``loop_lock`` if measured there.
     - high
     - Identical input stages on ref and fb, and the loop bench measures at the PFD's flops.
     - PFD bench ``in_offset_ps``. ``loop_lock`` at every corner, taken at ``refs`` and ``fbs``.
     - Met, with ``in_offset_ps`` 41.5, 60.3 and 23.9 ps at the pins and ``loop_lock`` measured at
       the flops: 3.62, 5.96 and 0.86 ps at tt, ss and ff (loop bench, 22:14 to 23:03 UTC).
   * - S1, drift after lock leaves the band's control range
     - Scratch ring runs at a fixed ib, code 32, on the tt models move the ring +4.5 % for +5 %
       vdd, and −7.7 % and +7.3 % at −40 and 105 °C, against ±3.2 % of control range at κ
       8 %/V.
     - high
     - κ raised to about 20 %/V with Icp·R lowered in proportion, and ib_ring's supply and
       temperature coefficients set against the ring's own (revised plan, with D9 and E1).
     - A model case that searches at one end of the supply and temperature range and holds lock
       at the other.
     - Open, listed as ``drift_after_lock``. The ring drifts 11.2, 11.8 and 13.3 % at a fixed code
       and control at tt, ss and ff against about 4 % (ring bench, 17:44 to 18:02 UTC; three
       attempts recorded), and the model's drift case gives a loss of lock at tt by 21 mV of
       control, a hold at ss with 0.108 V to spare, and no band at ratio 12 at two ends of the range
       at ff.
   * - S2, a loss-of-lock rule of one count drops a good lock
     - A window of 32 reference cycles at N = 12 holds exactly 48 prescaled edges, so with a
       prescaled edge on the sampling edge jitter alone moves the count by one. A ratio wrong by
       one moves it by four.
     - medium
     - Loss of lock by count only at two or more counts, kept in the rules for ``lq_lock_det``.
     - A logic bench case with a prescaled edge on the sampling edge.
     - Met in the logic bench: ``prescaled_edge_on_sampling_edge`` holds lock (logic bench, 20
       December 2026, 21:53 UTC).
   * - S3, one park voltage cannot measure κ for the bandwidth fallback
     - With the control parked at 0.9 V alone the band search has no second point, so the itrim
       fallback of R2 has no κ to act on.
     - medium
     - ``pk_lo`` and ``pk_hi`` on lq_bias select 7/18, 9/18 or 11/18 of vdd for vpark.
     - Bias bench ``vpark_lo_v``, ``vpark_v`` and ``vpark_hi_v``.
     - Fixed, with ``vpark_lo_v``, ``vpark_v`` and ``vpark_hi_v`` 0.705, 0.899 and 1.096 V at tt
       (bias bench, 18:12 UTC).
   * - D1, no device has junction areas
     - The kit's wrapper passes ad = as = pd = ps = 0. The first-cut ring at ss, code 63, vctl
       1.3 V gives 1323 MHz as written and 1144 to 1148 MHz with junctions, so ``range_high`` and
       ``band_overlap`` (0.3285 against 0.3333) miss.
     - high
     - ad, as, pd and ps on every MOSFET of every cell as xschem writes them (nf-aware), and the
       ring re-centred with margin for extraction.
     - The ring rows at every corner on cells that carry them.
     - Fixed. Every MOSFET of every cell carries ad, as, pd and ps, and the re-planned ring meets
       its rows with them: ``f_high_mhz`` 1775, 1343 and 2343 and ``overlap_steps`` 1.98, 1.14 and
       3.05 at tt, ss and ff (ring bench, 17:44 to 18:02 UTC).
   * - D2, the bank's unit MIM is smaller than the generator draws
     - The unit is 1.06 µm square (2.9 fF), and the kit's Magic generator raises a cap_mim_m3_1
       below 2 µm to 2 µm, so the drawn bank is 3.2 times the schematic or fails LVS.
     - high
     - The bank planned on a unit the generator draws (a 2 µm MIM, two in series, or a kit vpp
       cell), with the ring's current scaled to it.
     - The ring rows on that unit, drawn unchanged in the layout issue.
     - Fixed on the schematic. The bank's unit is a 2 µm cap_mim_m3_1 (about 9 fF) with the ring's
       current scaled to it; the drawn bank is open (issue 'Ring layout').
   * - D3, the ring's bias noise exceeds its jitter line about three times
     - ib_ring's 4.6 pA/√Hz at 1 MHz through (I/f)·df/dI ≈ 0.45 gives about 62 Hz/√Hz at 1.2 GHz,
       about 8 ps integrated at nominal loop gain and 10 ps at ss's, against 3 ps. The ring's own
       unfiltered L = 0.3 mirror adds as much.
     - high
     - ib_ring degenerated by at least 0.4 V and the ring's mirror gate filtered, with the
       control legs summed after the filter.
     - Ring bench (1/f)·df/dib and the mirror's noise. The model's jitter by source.
     - Met at tt and ss, open at ff (listed as ``bias_noise_ff``). ib_ring is degenerated and its
       gate filtered (pole 132, 100 and 174 kHz), the ring bench prints (1/f)·df/dib of 1.83, 1.10
       and 2.79 %/% at tt, ss and ff, and the model gives the bias 2.74, 1.32 and 4.46 ps of the
       jitter at tt, ss and ff against 3 ps (model bench, CI run of 23:12 UTC at tt and ss, 21:54
       UTC at ff).
   * - D4, div2's reset loses to its widened stacks in park
     - The reset devices were sized for stacks of W = 1.5 and 3, and the pfets are now W = 6. In
       each ck-high phase the master fights its reset, so I, IB and the I tap sit near mid-rail
       through the whole band search, with crowbar current in the buffers.
     - medium
     - The reset sized for the stack, or ck stopped in lq_duty during reset.
     - Div2 bench holding every output at a rail with the ring's clock running and rstb low, at
       ss and ff.
     - Fixed. The div2 bench holds every output within 0.41, 0.42 and 0.47 mV of a rail with the
       clock running and rstb low at tt and at the slow and fast crossings (div2 bench, 16:57 to
       17:09 UTC).
   * - D5, the bias's V/R amplifier is compensated on the wrong node
     - Unity gain near 190 MHz against a pole at vx near 100 MHz gives about 27° of margin, and
       less after layout.
     - medium
     - Miller compensation from vg to vx, or a larger capacitor on vg.
     - A loop-gain run of the bias amplifier at ss and ff.
     - Fixed, with the amplifier's loop margin 68.7, 71.8 and 65.1° at tt, ss and ff (bias bench,
       18:12 UTC).
   * - D6, MIMs wider than the generator's 30 µm
     - C1 is 83.5 µm and the bias filter's MIM 44.5 µm square.
     - low
     - Arrays of units 2 to 30 µm a side, so that the perimeter term is modelled.
     - The filter bench on the arrays.
     - Fixed. C1, C2 and the bias filter's MIMs are arrays of units within 2 to 30 µm a side, and
       the filter bench reads 35.2 pF and 1.08 pF at tt on them (lpf bench, 16:49 UTC).
   * - D7, the spur bench passes with a dead pump
     - The behavioural oscillator starts at the control and phase of lock, so a loop that never
       pumps stays locked with no ripple and reads −272 dBc.
     - high
     - Start off lock (a phase or control offset), require the loop to pull in, and run at lock
       controls of 0.5, 0.9 and 1.3 V.
     - The spur rows, and a dead pump that must fail the bench.
     - Fixed. The spur bench starts off lock (5 mV of control since 21 Dec 2026, 20 mV before) at
       lock controls of 0.5, 0.9 and 1.3 V and needs the loop to pull in: −87.25, −83.28 and
       −86.86 dBc at tt, ss and ff, every lock point pulled in, and −83.54 dBc at worst over ten
       samples at tt (clean-clone CI run of 21 Dec 2026 from 09:21 UTC). The planted fault
       ``cp_park_switch_phase`` (park switches on the wrong phase, a dead pump) must fail
       ``ref_spur``; it gives 0 dBc, missed, at tt, ss and ff (CI runs of 21 Dec 2026).
   * - D8, the ring's netlist is written by a script
     - The specification asks for hand-written SPICE, and a schematic writer hides the devices
       from review.
     - medium
     - lq_ring.spice maintained by hand, the bank's arithmetic kept as a short comment table, and
       the generator removed.
     - Reading.
     - Fixed. cells/lq_ring.spice is written by hand with the bank's arithmetic as a comment table,
       and the generator and its JSON are gone.
   * - D9, the ring's supply gain is six times its tuning gain
     - +4.5 % for +5 % vdd is about 600 MHz/V at 1.2 GHz, against κ·f ≈ 96 MHz/V.
     - high
     - A compensated ring bias, as part of S1, and the supply gain reported in the datasheet.
     - Ring bench drift at the supply's ends.
     - Open. The supply gain is 23.8, -17.0 and 37.8 %/V at tt, ss and ff, from a compensated ring
       bias (ring bench, 17:44 to 18:02 UTC), and the drift it leaves is listed as
       ``drift_after_lock`` and ``hold_margin``.
   * - D10, the locked corners are not the only extremes
     - The supply and temperature range crosses each process corner, and the ring's slowest and
       fastest points depend on its bias's coefficients.
     - medium
     - Crossing runs of every block's shortest bench, and a row of the project's own
       configuration for each case that fails there.
     - Those rows.
     - Handled. Every block's shortest bench ran at four crossings (doc/crossings.md). lq_pfd,
       lq_qdet, lq_cmp and lq_cp were mended; the cases still missed are listed
       (``park_crossings``, ``duty_skew``, ``duty_reach``, ``obuf_rise_fall``,
       ``cp_static_offset``). f(0, 0.5 V) at ff, 1.89 V, 105 C is 575.1 MHz, within the range.
   * - D11, the loop's time step differs from its preset search's
     - The loop runs at 20 ps (42 steps a 1.2 GHz cycle) and the preset search at 10 ps. Trap's
       frequency error then differs by about 0.14 %, about 26 mV of control at ss, which is part
       of the 34 mV preset error that left ss unsettled.
     - high
     - One maximum step of 16 ps or less in both.
     - ``loop_lock`` at every corner.
     - Fixed. One maximum step of 16 ps serves the preset search and every loop run, and
       ``loop_lock`` is met at 3.62, 5.96 and 0.86 ps at tt, ss and ff (loop bench, 22:14 to 23:03
       UTC).
   * - D12, the quad bench feeds the duty adjuster from ideal sources
     - ib is an ideal 20 µA and the clock a 0 Ω source, so the trim's step and range do not move
       with the bias over corners and mismatch.
     - medium
     - ib from lq_bias, and the clock through the ring's output stage.
     - Quad rows.
     - Fixed. The quad bench takes ib from lq_bias and its clock through a copy of the ring's output
       stage; ``quad_trimmed`` is met at tt, ss and ff, 0.38, 1.07 and 0.36 deg at worst (CI run
       of 21 Dec 2026, 04:49 UTC).
   * - D13, the loop runs with the prescaler stopped
     - The lock detector counts prescaled edges while locked, so the prescaler acts during the
       run, and its load and power are missing.
     - medium
     - ``pre_en`` high in the loop run.
     - ``power`` and ``loop_lock``.
     - Fixed. ``pre_en`` is high in the loop's transistor runs, and ``power`` is 9.48 mW at tt (loop
       bench, 22:14 to 23:03 UTC).
   * - D14, the loop's edge pairing checks reference edges only
     - A feedback at twice the reference rate still pairs, and a transient that stopped early is
       not caught.
     - high
     - Exactly one feedback edge a reference period, and the run must reach its stop time.
     - The measurement's own short tests.
     - Fixed. The pairing needs exactly one feedback edge a reference period and the run to reach
       its stop time, with unit tests of a known answer, a doubled feedback rate and a truncated run
       (tests/unit/test_loop_measure.py).
   * - D15, one lock row at every corner leaves the typical lock ungated
     - With ss missed the whole ``loop_lock`` row stands pending, so a broken loop at tt would
       pass CI.
     - high
     - A locked row ``loop_lock_typical`` at tt alone, beside ``loop_lock``.
     - That row, met.
     - Fixed. ``loop_lock_typical`` is met at tt with 2.73 ps on the settling run (CI run of 21 Dec
       2026, 04:49 UTC). The whole transistor settle (``make loop-settle``, 06:27 UTC) gives 66.2 ps
       at tt after 1.5 µs, draining the ring's creep (``ring_creep``).
   * - D16, CI takes about 50 minutes against its aim of 30
     - The three loops run after the other benches at about 30 minutes each, and spur's ten
       samples take 45 CPU-minutes.
     - medium
     - A preset that settles within 1 µs (D11), a loop bench under 20 minutes a corner, and the
       two-run method if a corner's transistor settle still passes 30 minutes.
     - CI's wall time in the README.
     - Open. The loop serves by the specification's two runs (22.7 to 25.5 minutes a corner inside
       CI). CI's clean-clone run takes 6302 s, 105 minutes (21 Dec 2026, 09:21 UTC, commit
       6ceb7ef), against the issue's 45 and the aim of 30; the run before the cuts of
       doc/attempts/ci-time.md did not end within 120 (``bench_time``).
   * - D17, the transistor loop's gain is about 0.7 of the chord κ's
     - The loop bench's response to a 1 ns step at N = 12 fits a linear loop built from the
       pump's 100.7 µA, R, C1, C2 and the ring bench's 0.7 to 1.1 V chord κ only with κ scaled by
       0.72 at tt and ss and 0.84 at ff (rms misfit 9 ps at tt and ff, 35 ps at ss). A model on
       the chord would miss ``model_agreement`` by about 30 %.
     - high
     - The model takes κ's local slope at the lock point and the pump's charge for the short
       pulses of lock from their benches, and this table says which block's gain differed.
     - ``model_agreement``.
     - Fixed. The gain that differed was the ring's frequency: it creeps up by 0.4 to 0.9 % over the
       first 0.5 µs after start as the bank's bottom plates settle. The model takes κ's local slope
       from its per-band table and the pump's measured short-pulse charge, and the loop bench gives
       it the creep measured on a separate run of the ring alone; ``model_agreement`` is met at
       7.29, 9.02 and 9.02 % at tt, ss and ff (loop bench, 22:14 to 23:03 UTC), against 29.4, 66.4
       and 29.3 % without the creep.
   * - E1, the drift rule passed only on the wrong inputs
     - The rule used the 1200 MHz step (1.5 %) where the 600 MHz end's is about 3 %, the chord κ
       where the gain above the park is 0.85 to 0.91 of it, and 0.4 V of reach where the park
       follows vdd. At κ 15.3 %/V, a 600 MHz ring and a search at 1.89 V it has 4.6 % of reach
       against 6.6 % needed, so vctl would need 1.41 V.
     - high
     - The ring bench checks the reach at every code from the real park level, with that code's
       step and the measured drift. Drift ≤ 4 % with κ ≈ 20 %/V.
     - Ring bench ``hold_margin_pct`` ≥ 0 at every corner. The model's drift case.
     - Open. The ring bench checks the reach from the real park level at every code with that code's
       step and the measured drift, and ``hold_margin`` misses at -0.61, -1.33 and -1.98 % at tt, ss
       and ff (ring bench, 17:44 to 18:02 UTC), with drift of 11 to 13 % against 4 % (three attempts
       recorded). The model's drift case gives a loss of lock at tt by 21 mV of control, a hold at
       ss with 0.108 V to spare, and no band at ratio 12 at two ends of the range at ff.
   * - E2, the κ count and a 3-bit itrim hold loop gain to about ±20 %
     - Park moves with the larger C1 settle in 0.38 to 0.42 µs against 0.2, the buffer
       reproduces 0.37 to 0.40 V of the 0.4 V span, ±1 count in a 32-cycle window is ±4 %, and
       an itrim step of 1/8 quantises to ±9.5 %. After drift κ's local slope moves 0.72 to 1.28
       of the chord, so loop gain could reach 0.6 to 1.5, outside the bandwidth window.
     - high
     - A 4-bit itrim (Icp from 0.5 to 1.44 of nominal in 1/16 steps), 0.45 µs a park move, the
       park span as the bias bench measures it, and κ's local slope within ±20 % of its chord.
     - Model bandwidth rows at every ratio and corner, with the search's itrim and after drift.
     - Fixed at the locked corners. itrim has four bits (the pump's ``icp_min_ua`` 50.7 and
       ``icp_max_ua`` 141.5 at tt), park settles in 0.150 µs at tt, κ's local slope stays within
       0.89 to 1.09 of its chord at tt, ss and ff, and the model's bandwidth is 3.05 to 3.53 MHz
       (model bench, CI run of 23:12 UTC at tt and ss, 21:54 UTC at ff). Park misses 0.45 µs at two
       crossings (``park_crossings``).
   * - E3, a 9 fF unit triples the ring's capacitance, current and power
     - A 2.9 fF cell gives steps of 1.1 to 1.4 % at the top and a 9 fF cell on the same ring
       3.6 to 4.3 %. Holding the step needs about three times the node capacitance and current,
       about 4.5 mW for the ring and 10 mW in all against 18.
     - medium
     - Budgets re-planned for the larger unit with ib_ring and the control legs scaled, or two
       MIMs in series.
     - The ring rows and power on the chosen unit.
     - Fixed. The ring takes 4.14, 3.17 and 5.34 mW at tt, ss and ff (ring bench), and the whole
       loop 9.48 mW at tt (loop bench, 22:14 to 23:03 UTC) against 18.
   * - B1, a lock kept at code 0 near pk_lo has too little reach for drift
     - At ff, 1.71 V, searched at 105 C, code 0 at pk_lo (0.665 V) counts the target, so the loop
       locks at 0.665 V. A 4 % speed-up on cooling to −40 °C then needs 0.45 V at 16 to 24 %/V,
       below the 0.5 V of ``lock_control_low``, while ``hold_margin_pct``, taken from vpark,
       reads met.
     - high
     - Code 0 is kept only while the excess at vpark is at most 0.65 of the count span from pk_lo
       to vpark, which holds the lock control at about 0.77 V or above at 1.8 V (or within the old
       half-band rule).
     - Unit tests of the rule at the boundary. Logic cases on an end-of-bank plant, kept and one
       count past it. The model at ff, N = 6.
     - Fixed. The rule is in ``lq_band_search`` and the model's search, with unit tests at the boundary and
       the logic cases ``end_of_bank_kept_low`` and ``end_of_bank_cal_fail_low`` met (logic bench,
       20 December 2026, 21:53 UTC). At ff, N = 6, code 0 is kept and the model locks at 0.830 V
       (model bench, ff, 21:54 UTC).
   * - B2, the same at code 63 near pk_hi
     - At ss, 1.89 V, −40 °C, code 63 kept at pk_hi (1.155 V) leaves 2.3 to 3.2 % of reach up to
       1.3 V against a 4 % slow-down, so the loop would need about 1.41 V.
     - high
     - The mirror of B1: code 63 is kept only while the shortfall at vpark is at most 0.65 of the
       span from vpark to pk_hi (lock control at about 1.05 V or below).
     - Unit tests of the rule at code 63.
     - Fixed, with the logic cases ``end_of_bank_kept_high`` and ``end_of_bank_cal_fail_high`` met (logic
       bench, 21:53 UTC).
   * - B3, the end rule hides a ring-centring miss
     - The plan's range asks f(0, park) ≤ 600 MHz less one step at ff, about 582 MHz; the ring gives
       617 MHz, and f(0, 0.5 V) keeps about 7 % of margin to 600 MHz where 15 % was planned.
     - medium
     - Re-centre the bank about 6 % lower at ff, or state the range at the real vpark; the end rule
       stays behind the hold limit of B1.
     - The ring bench's ``f0_park_mhz`` and ``f63_park_mhz`` at every corner, and the crossing runs.
     - Park margin fixed (``park_reach_low`` 1.43 steps at ff), and f(0, 0.5 V) at ff, 1.89 V,
       105 C is 575.1 MHz; ``ring_centring`` open.
   * - B4, κ normalised by the park count misreads the gain near pk_lo
     - With lock below vpark the count at vpark exceeds the lock frequency's by up to about 4.5 %,
       so itrim raises Icp by as much, and with the local slope 1.2 times the chord below the park
       the loop gain reaches about 1.40, the plan's ceiling.
     - medium
     - itrim from the measured κ normalised by the target count (the lock frequency), in the logic
       and the model alike.
     - The model's bandwidth rows at ff.
     - Fixed. itrim is normalised by the target count in the logic and the model; the model's bandwidth at
       ff is 3.05 to 3.22 MHz (model bench, ff, 21:54 UTC).
   * - B5, a lock at the reach's edge can fail and retry in the field
     - If drift takes the control to its limit the loop slips, parks and searches again, may then
       find code 0 out of reach, and raises ``cal_fail`` after three tries with the clocks stopped.
     - medium
     - B1 and B2 keep the lock point inside the reach for the plan's drift; the try counter's reset
       on a held lock is a rule of ``lq_seq``.
     - A drift ramp across the boundary in the model and the logic bench.
     - Open: the ramp case is not built; the model's drift case holds lock at ss and misses at tt
       by 21 mV from the ring's drift of 11 to 13 % (``drift_after_lock``).
   * - B6, the rule's boundary under one-count quantisation
     - A count equal to the target allows f(pk_lo) up to 601.56 MHz, so lock may sit about 12 mV
       below pk_lo. No band that cannot lock is accepted.
     - low
     - None needed beyond B1; the logic cases sit on the boundary.
     - Logic cases kept and one count past the boundary.
     - Met, with the four end-of-bank logic cases on the boundary and one count past it (21:53 UTC).
   * - B7 to B9, pull-in, lock time and spur
     - Pull-in from vpark with up to 4.5 % of start error slips no cycle; lock time grows by about
       0.5 µs to about 17.8 µs; the spur bench already covers lock controls of 0.5 to 1.3 V.
     - low
     - None needed.
     - ``lock_time`` at every corner; ``ref_spur``.
     - Met: ``lock_time`` 13.32 µs at ff, N = 6 (model bench, 21:54 UTC).
   * - P1, lq_bias's second stable state
     - From power-up at -40 C the injector held su high: ib_duty 5.8 µA at tt, 1.9 at ss.
     - high
     - Injector into vss, weaker pull-up.
     - ``powerup`` rows, five points.
     - Fixed: su 5 to 9 mV (powerup bench, 23 December 2026, 01:45 UTC).
   * - P2, the quadrature trim's keep rule against the transistors' sense
     - lq_qtrim kept the bit on a high dec (Q lagging past 90°): t ran to 0 or 63, 24.4 to 27.2° at tt.
     - high
     - Keep on a low dec.
     - ``test_qtrim_rule``, quad and logic benches.
     - Fixed: 0.38, 1.08, 0.36° (quad bench, 00:32 to 01:38 UTC).
   * - P3, ring far below its frequency in the first search
     - gf charged through RF and ib_ring slewed: 152.5 MHz against 585.7 in the first window at tt.
     - high
     - RF bypassed while en is low, bias bypass a transmission gate, T_BIAS 3 µs.
     - ``start_ring_window``, ``lock_time``.
     - Fixed: within 0.12 % (start bench, 02:05 UTC).
   * - P4, code 0 at ff kept by the reach rule alone
     - At ff f(0) at the park level was 617 MHz, so N = 6 locked within 0.23 % of the reach rule's edge.
     - high
     - Fixed part of each node as gate capacitance, 54 starver units.
     - ``park_reach_low``, ``park_reach_high``.
     - Fixed: 1.43 steps below 600 MHz at ff (CI, 13:13 UTC).
   * - P5, quadrature after trim under mismatch at ss
     - At ss, 600 MHz: 10 of 20 samples above 3°, 6.647° worst.
     - high
     - None kept: four-finger lq_obuf met 3° but widened the cold duty error.
     - ``quad_trimmed_mismatch_corners``.
     - Open: pending row, nine attempts.
   * - P6, tied complementary output buffers (a plan for P5)
     - A weak cross-coupled pair between the two first stages of I and IB (a third of a stage)
       cuts the buffers' share of the I-to-IB skew by 7 to 20 %, against 50 % for the four-finger
       stage, and adds its own offset; at 0.79 of a stage a side no longer switches alone (hand
       analysis, 24 Dec 2026).
     - high
     - Not built: with lq_obuf's mismatch taken out the worst sample still reads 2.975° at ss,
       600 MHz, 50 % input (attempts, section 5.1), so the buffers alone cannot carry the row.
     - Quad bench at ss, 600 MHz, mismatch on one block at a time.
     - Open.
