========================
lepus-quad design review
========================

This document holds in one table every finding of the design reviews of lepus-quad, namely the
first review of the plan (R1 to R15), the second review of the plan (S1 to S3), the review of the
first-cut netlists and benches (D1 to D17), the review of the revised plan (E1 to E3) and the
review of the band search's end-of-bank rule (B1 to B9). Each row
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
     - Ring bench at tt, ss and ff printing ``f0_park_mhz`` and ``f63_park_mhz`` beside the range
       rows. Range and step rows on the extracted ring.
     - Ring rows met on the schematic. f(63, 0.9 V) at ss is 1301 MHz, above 1200 MHz plus one
       step. f(0, 0.9 V) at ff is 615.7 MHz against about 583 MHz asked, so that margin is open
       while the range row holds (``f_low_mhz`` 585.4 at ff). The extracted ring is open (layout
       issue).
   * - R2, loop gain spreads 1.7 to 1 through Icp·R
     - A beta-multiplier pump current gives Icp·R ∝ 1/(µR), which is ×1.29 at ss and ×0.77 at
       ff. With κ within ±15 % the bandwidth reaches 4.8 MHz at ss and 1.99 MHz at ff.
     - high
     - ib_cp = V/R on a res_high_po matched to the filter's resistor (Icp·R within ±6 %), κ
       within ±15 %, and a κ count at two control voltages with itrim if the model still shows
       more.
     - Bias bench ``icp_r_v`` at each corner. Model bandwidth and margin rows at tt, ss and ff.
     - Block part met, with ``icp_r_v`` 3.233, 3.247 and 3.262 V at tt, ss and ff (+0.4 and
       +0.9 %). Open, as κ spreads from 4.9 %/V at ss to 10.9 %/V at ff (ring bench) and the
       bandwidth rows wait for the model.
   * - R3, a frequency-count lock detector calls a slipping loop locked
     - At ss, N = 12, with vctl railed and the ring 0.5 % short, fb slips once in 200 cycles, so
       most 32-cycle windows compare equal. After the search the counts differ by at most one
       while the phase is still up to 20 ns off.
     - high
     - The PFD gives ``wide`` (up or dn longer than about 1 ns), lock needs K cycles with
       ``wide`` low, and the model's lock time ends when every feedback edge stays within 50 ps.
     - PFD bench ``wide_threshold_ns``. A logic bench case with a slipping loop. Model
       ``lock_us`` from edge times.
     - PFD part built, with ``wide_threshold_ns`` 0.92, 1.25 and 0.65 at tt, ss and ff. The logic
       case and the model's lock time are open.
   * - R4, the duty trim's range at a fixed step, and a hang at its end
     - A 0.25 % step at 1200 MHz gives only ±3.9 % at 600 MHz (±2.8 % at ss), which leaves about
       4° at I = 300 MHz with 45 % input duty. A comparator that never flips never stops the trim.
     - high
     - t6 doubles the step below a 900 MHz ring (set from N). The trim is a binary search, and its
       counter saturates and raises ``trim_fail``.
     - Duty bench ``range_pct`` and ``step_pct`` with t6. Quad rows at 300 and 600 MHz with 45
       and 55 % input. A logic case with a stuck comparator.
     - At 600 and 1200 MHz rings the duty bench gives a range of 8.42, 7.32 and 8.82 % and a step
       of 0.273, 0.247 and 0.298 % at tt, ss and ff. Open and listed, as a 900 MHz ring with
       t6 = 0 gets ±6.5 % and an 800 MHz ring with t6 = 1 a 0.36 % step (scratch duty runs, tt).
       The stuck-comparator case waits for the logic.
   * - R5, the ring's bias-current noise is missing from the jitter budget
     - With κ = 8 %/V over 90 % of the ring's current comes from ib_ring, so δf/f = δI/I. A
       25 µA mirror at gm/I ≈ 10 gives 12 to 19 ps on I after the loop, against 14 ps.
     - high
     - Degenerate the ring's mirror and RC-filter its gate (pole ≤ 300 kHz), and carry the bias
       noise in the model through the ring's (1/f)·df/dib.
     - Bias bench ``ring_pole_khz``. Model jitter by source.
     - Bias part built, with the gate filter's pole at 151, 120 and 200 kHz at tt, ss and ff and
       4.6 pA/√Hz at 1 MHz at tt (bias bench). The model's jitter by source is open.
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
     - Met, with ``park_settle_us`` 0.071, 0.107 and 0.043 µs at tt, ss and ff and a first up
       pulse of 1.17 ns after release for a 1 ns error.
   * - R7, whole prescaled periods are too coarse for a 20 µs lock
     - Over W reference cycles whole prescaled periods resolve 16·fref/W, which is 6.25 MHz (0.4
       step) at W = 128. Six such decisions take 15 µs, and the lock budget added up to 18 µs,
       not 16.
     - medium
     - The stopped prescaler's state is read at each window's end, a count to one ring cycle
       (1.6 MHz at W = 32). Windows of 32 cycles, and a lock budget of 3 + 6 + 2 + 4 = 15 µs.
     - Pre16 bench ``count_err`` after en = 0. The logic bench's count against the model's
       edges. Model ``lock_us`` at every corner and ratio.
     - Prescaler part met, with ``count_err`` 0 at tt, ss and ff with the count read after
       en = 0, and fmax 4, 3.0 and 4 GHz. The logic's count and the model's lock time are open.
   * - R8, loss of lock is sticky
     - After a loss of lock nothing parks or searches again, so the loop stays unlocked.
     - medium
     - Loss of lock parks and searches again, and after three failed tries raises ``cal_fail``.
     - Logic bench cases that disturb the loop after lock and see it recover, and that never
       recover and end in ``cal_fail``.
     - Open, with the logic.
   * - R9, register writes while running glitch N
     - A write from 7 to 8 (0111 to 1000) through per-bit synchronisers can show 0000 or 1111 for
       a cycle. NDIV can then stall below 2, and a 14 % frequency move needs a new band.
     - medium
     - One synchronised request applies a register set, and N and band change only by park,
       search and release. NDIV clamps N to 6 to 12 and loads it from an I-domain register.
     - Ndiv bench ``ratio_err_codes`` over codes 0 to 15. A logic case writing N while locked.
     - NDIV part met, with ``ratio_err_codes`` 0 over codes 0 to 15 at 600 and 800 MHz at tt, ss
       and ff. The logic case is open.
   * - R10, no prescaled clock in reset or with a dead ring
     - Synchronously reset flops in the prescaled domain stay unknown, and a count handshake never
       completes, so ``cal_fail`` never comes.
     - high
     - Asynchronous reset in the prescaled domain, counts that cross in Gray code, and a time-out
       in the reference domain.
     - A reset test with no prescaled edges (no unknown output). A logic case with a dead ring
       (``cal_fail``).
     - Open, with the logic.
   * - R11, the search ends on the code below the target
     - A plain SAR keeps the highest code at or below the target, which can sit a whole step
       (3.2 %) above the parked point. Lock then needs 0.9 V + 3.2 %/κ, which is 1.30 V at
       nominal κ and 1.37 V at κ 15 % low, failing ``lock_control_high``.
     - high
     - A final decision keeps the nearer of codes c and c+1.
     - Model rows ``lock_control_low`` and ``lock_control_high`` at every corner and ratio.
     - The loop bench's preset takes the nearer of c and c+1. The model rows are open.
   * - R12, the feedback divider loads one phase
     - NDIV clocked from div2's I latch adds 15 to 40 fF to one output, which is 25 to 70 ps or 5
       to 15° on I, and the quad bench would not see it.
     - high
     - Every div2 output drives its buffer and one identical tap. The I tap clocks NDIV, and
       three dummies balance it.
     - Quad rows with the taps in the bench.
     - Built, with the quad bench carrying the taps (10 fF on ``itap``). ``quad_trimmed`` met at
       0.443, 0.913 and 0.500° at tt, ss and ff (quad bench, clean-clone run of 20 December 2026,
       11:02 UTC).
   * - R13, the sign-off run did not fit CI's time
     - The ring sweep repeated in the ring, model and loop benches and the faults, 52 quad runs of
       linear trims over 150 ns, and an hour-long loop settle need 15 to 40 CPU-hours against 16.
     - medium
     - A time for each bench (ring 4, quad 2, spur 3, model 8 and loop 25 minutes), a binary
       trim, faults on short benches, and the specification's two-run loop if the transistor
       settle passes 30 minutes a corner.
     - CI's wall time and each bench's time in the results of the README.
     - Each bench's time is recorded, the loop at about 27 minutes a corner with three side by
       side. CI's whole wall time is not measured yet and is estimated at about 50 minutes.
   * - R14, a half-period delay misstates a charge-pump loop's margin
     - The e^(−sT/2) rule gives 49 to 52° at ss, where the impulse-invariant sampled loop gives
       63 to 66° for the same gain, so ``phase_margin`` (55°) would read missed.
     - high
     - The model computes bandwidth and margin from the impulse-invariant loop gain and says so.
     - A model test against the continuous loop at a low bandwidth, where both must agree.
     - Open, with the model.
   * - R15, unmatched PFD inputs leave a static offset
     - Buffering only the 300 ps reference leaves 70 to 110 ps between the PFD's pins at lock,
       over the 50 ps of ``loop_lock`` if measured there.
     - high
     - Identical input stages on ref and fb, and the loop bench measures at the PFD's flops.
     - PFD bench ``in_offset_ps``. ``loop_lock`` at every corner, taken at ``refs`` and ``fbs``.
     - Met, with ``in_offset_ps`` 41.5, 60.3 and 23.9 ps at the pins (from the edge rates) and
       ``loop_lock`` measured at the flops. At ss the loop misses 50 ps from its preset, not from
       an input offset (pending).
   * - S1, drift after lock leaves the band's control range
     - Scratch ring runs at a fixed ib, code 32, on the tt models move the ring +4.5 % for +5 %
       vdd, and −7.7 % and +7.3 % at −40 and 105 °C, against ±3.2 % of control range at κ
       8 %/V.
     - high
     - κ raised to about 20 %/V with Icp·R lowered in proportion, and ib_ring's supply and
       temperature coefficients set against the ring's own (revised plan, with D9 and E1).
     - A model case that searches at one end of the supply and temperature range and holds lock
       at the other.
     - Open, listed as ``drift_after_lock``.
   * - S2, a loss-of-lock rule of one count drops a good lock
     - A window of 32 reference cycles at N = 12 holds exactly 48 prescaled edges, so with a
       prescaled edge on the sampling edge jitter alone moves the count by one. A ratio wrong by
       one moves it by four.
     - medium
     - Loss of lock by count only at two or more counts, kept in the rules for ``lq_lock_det``.
     - A logic bench case with a prescaled edge on the sampling edge.
     - Not built yet (``lq_lock_det`` pending).
   * - S3, one park voltage cannot measure κ for the bandwidth fallback
     - With the control parked at 0.9 V alone the band search has no second point, so the itrim
       fallback of R2 has no κ to act on.
     - medium
     - ``pk_lo`` and ``pk_hi`` on lq_bias select 7/18, 9/18 or 11/18 of vdd for vpark.
     - Bias bench ``vpark_lo_v``, ``vpark_v`` and ``vpark_hi_v``.
     - Fixed, with 0.701, 0.901 and 1.101 V at tt.
   * - D1, no device has junction areas
     - The kit's wrapper passes ad = as = pd = ps = 0. The first-cut ring at ss, code 63, vctl
       1.3 V gives 1323 MHz as written and 1144 to 1148 MHz with junctions, so ``range_high`` and
       ``band_overlap`` (0.3285 against 0.3333) miss.
     - high
     - ad, as, pd and ps on every MOSFET of every cell as xschem writes them (nf-aware), and the
       ring re-centred with margin for extraction.
     - The ring rows at every corner on cells that carry them.
     - open: issue 'Logic, model and corners'
   * - D2, the bank's unit MIM is smaller than the generator draws
     - The unit is 1.06 µm square (2.9 fF), and the kit's Magic generator raises a cap_mim_m3_1
       below 2 µm to 2 µm, so the drawn bank is 3.2 times the schematic or fails LVS.
     - high
     - The bank planned on a unit the generator draws (a 2 µm MIM, two in series, or a kit vpp
       cell), with the ring's current scaled to it.
     - The ring rows on that unit, drawn unchanged in the layout issue.
     - open: issue 'Logic, model and corners'
   * - D3, the ring's bias noise exceeds its jitter line about three times
     - ib_ring's 4.6 pA/√Hz at 1 MHz through (I/f)·df/dI ≈ 0.45 gives about 62 Hz/√Hz at 1.2 GHz,
       about 8 ps integrated at nominal loop gain and 10 ps at ss's, against 3 ps. The ring's own
       unfiltered L = 0.3 mirror adds as much.
     - high
     - ib_ring degenerated by at least 0.4 V and the ring's mirror gate filtered, with the
       control legs summed after the filter.
     - Ring bench (1/f)·df/dib and the mirror's noise. The model's jitter by source.
     - open: issue 'Logic, model and corners'
   * - D4, div2's reset loses to its widened stacks in park
     - The reset devices were sized for stacks of W = 1.5 and 3, and the pfets are now W = 6. In
       each ck-high phase the master fights its reset, so I, IB and the I tap sit near mid-rail
       through the whole band search, with crowbar current in the buffers.
     - medium
     - The reset sized for the stack, or ck stopped in lq_duty during reset.
     - Div2 bench holding every output at a rail with the ring's clock running and rstb low, at
       ss and ff.
     - open: issue 'Logic, model and corners'
   * - D5, the bias's V/R amplifier is compensated on the wrong node
     - Unity gain near 190 MHz against a pole at vx near 100 MHz gives about 27° of margin, and
       less after layout.
     - medium
     - Miller compensation from vg to vx, or a larger capacitor on vg.
     - A loop-gain run of the bias amplifier at ss and ff.
     - open: issue 'Logic, model and corners'
   * - D6, MIMs wider than the generator's 30 µm
     - C1 is 83.5 µm and the bias filter's MIM 44.5 µm square.
     - low
     - Arrays of units 2 to 30 µm a side, so that the perimeter term is modelled.
     - The filter bench on the arrays.
     - open: issue 'Logic, model and corners'
   * - D7, the spur bench passes with a dead pump
     - The behavioural oscillator starts at the control and phase of lock, so a loop that never
       pumps stays locked with no ripple and reads −272 dBc.
     - high
     - Start off lock (a phase or control offset), require the loop to pull in, and run at lock
       controls of 0.5, 0.9 and 1.3 V.
     - The spur rows, and a dead pump that must fail the bench.
     - open: issue 'Logic, model and corners'
   * - D8, the ring's netlist is written by a script
     - The specification asks for hand-written SPICE, and a schematic writer hides the devices
       from review.
     - medium
     - lq_ring.spice maintained by hand, the bank's arithmetic kept as a short comment table, and
       the generator removed.
     - Reading.
     - open: issue 'Logic, model and corners'
   * - D9, the ring's supply gain is six times its tuning gain
     - +4.5 % for +5 % vdd is about 600 MHz/V at 1.2 GHz, against κ·f ≈ 96 MHz/V.
     - high
     - A compensated ring bias, as part of S1, and the supply gain reported in the datasheet.
     - Ring bench drift at the supply's ends.
     - open: issue 'Logic, model and corners'
   * - D10, the locked corners are not the only extremes
     - The supply and temperature range crosses each process corner, and the ring's slowest and
       fastest points depend on its bias's coefficients.
     - medium
     - Crossing runs of every block's shortest bench, and a row of the project's own
       configuration for each case that fails there.
     - Those rows.
     - open: issue 'Logic, model and corners'
   * - D11, the loop's time step differs from its preset search's
     - The loop runs at 20 ps (42 steps a 1.2 GHz cycle) and the preset search at 10 ps. Trap's
       frequency error then differs by about 0.14 %, about 26 mV of control at ss, which is part
       of the 34 mV preset error that left ss unsettled.
     - high
     - One maximum step of 16 ps or less in both.
     - ``loop_lock`` at every corner.
     - open: issue 'Logic, model and corners'
   * - D12, the quad bench feeds the duty adjuster from ideal sources
     - ib is an ideal 20 µA and the clock a 0 Ω source, so the trim's step and range do not move
       with the bias over corners and mismatch.
     - medium
     - ib from lq_bias, and the clock through the ring's output stage.
     - Quad rows.
     - open: issue 'Logic, model and corners'
   * - D13, the loop runs with the prescaler stopped
     - The lock detector counts prescaled edges while locked, so the prescaler acts during the
       run, and its load and power are missing.
     - medium
     - ``pre_en`` high in the loop run.
     - ``power`` and ``loop_lock``.
     - open: issue 'Logic, model and corners'
   * - D14, the loop's edge pairing checks reference edges only
     - A feedback at twice the reference rate still pairs, and a transient that stopped early is
       not caught.
     - high
     - Exactly one feedback edge a reference period, and the run must reach its stop time.
     - The measurement's own short tests.
     - open: issue 'Logic, model and corners'
   * - D15, one lock row at every corner leaves the typical lock ungated
     - With ss missed the whole ``loop_lock`` row stands pending, so a broken loop at tt would
       pass CI.
     - high
     - A locked row ``loop_lock_typical`` at tt alone, beside ``loop_lock``.
     - That row, met.
     - open: issue 'Logic, model and corners'
   * - D16, CI takes about 50 minutes against its aim of 30
     - The three loops run after the other benches at about 30 minutes each, and spur's ten
       samples take 45 CPU-minutes.
     - medium
     - A preset that settles within 1 µs (D11), a loop bench under 20 minutes a corner, and the
       two-run method if a corner's transistor settle still passes 30 minutes.
     - CI's wall time in the README.
     - open: issue 'Logic, model and corners'
   * - D17, the transistor loop's gain is about 0.7 of the chord κ's
     - The loop bench's response to a 1 ns step at N = 12 fits a linear loop built from the
       pump's 100.7 µA, R, C1, C2 and the ring bench's 0.7 to 1.1 V chord κ only with κ scaled by
       0.72 at tt and ss and 0.84 at ff (rms misfit 9 ps at tt and ff, 35 ps at ss). A model on
       the chord would miss ``model_agreement`` by about 30 %.
     - high
     - The model takes κ's local slope at the lock point and the pump's charge for the short
       pulses of lock from their benches, and this table says which block's gain differed.
     - ``model_agreement``.
     - open: issue 'Logic, model and corners'
   * - E1, the drift rule passed only on the wrong inputs
     - The rule used the 1200 MHz step (1.5 %) where the 600 MHz end's is about 3 %, the chord κ
       where the gain above the park is 0.85 to 0.91 of it, and 0.4 V of reach where the park
       follows vdd. At κ 15.3 %/V, a 600 MHz ring and a search at 1.89 V it has 4.6 % of reach
       against 6.6 % needed, so vctl would need 1.41 V.
     - high
     - The ring bench checks the reach at every code from the real park level, with that code's
       step and the measured drift. Drift ≤ 4 % with κ ≈ 20 %/V.
     - Ring bench ``hold_margin_pct`` ≥ 0 at every corner. The model's drift case.
     - open: issue 'Logic, model and corners'
   * - E2, the κ count and a 3-bit itrim hold loop gain to about ±20 %
     - Park moves with the larger C1 settle in 0.38 to 0.42 µs against 0.2, the buffer
       reproduces 0.37 to 0.40 V of the 0.4 V span, ±1 count in a 32-cycle window is ±4 %, and
       an itrim step of 1/8 quantises to ±9.5 %. After drift κ's local slope moves 0.72 to 1.28
       of the chord, so loop gain could reach 0.6 to 1.5, outside the bandwidth window.
     - high
     - A 4-bit itrim (Icp from 0.5 to 1.44 of nominal in 1/16 steps), 0.45 µs a park move, the
       park span as the bias bench measures it, and κ's local slope within ±20 % of its chord.
     - Model bandwidth rows at every ratio and corner, with the search's itrim and after drift.
     - open: issue 'Logic, model and corners'
   * - E3, a 9 fF unit triples the ring's capacitance, current and power
     - A 2.9 fF cell gives steps of 1.1 to 1.4 % at the top and a 9 fF cell on the same ring
       3.6 to 4.3 %. Holding the step needs about three times the node capacitance and current,
       about 4.5 mW for the ring and 10 mW in all against 18.
     - medium
     - Budgets re-planned for the larger unit with ib_ring and the control legs scaled, or two
       MIMs in series.
     - The ring rows and power on the chosen unit.
     - open: issue 'Logic, model and corners'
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
     - Open, listed as ``r1_ff_park_margin``, ``ring_centring`` and ``ring_range_ff_hot``.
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
