# lepus-quad review table

Each finding of the plan's design review (R1 to R15) and of the second review of the plan (S1 to
S3), with the test or run that covers it and where it stands. "Open" means the test is not built
yet; the issue or list that holds it is named. Figures name the run that made them.

## Design review of the plan

| finding | test or run | status |
|---|---|---|
| R1 range margin at the parked control and after extraction | ring bench at tt, ss, ff prints `f0_park_mhz`, `f63_park_mhz` beside the range rows; range and step rows on the extracted ring | schematic part: the ring rows are met at tt, ss and ff (README); f(63, 0.9 V) at ss is 1301 MHz, above 1200 MHz + 1 step; f(0, 0.9 V) at ff is 615.7 MHz, above R1's 600 MHz - 1 step (about 583 MHz), so that margin is still open (the range row itself holds: f_low 585.4 MHz at ff). Open: the extracted ring (layout issue) |
| R2 loop-gain spread through Icp·R | bias bench prints `icp_r_v` at each corner (`make sim-bias CORNER=..`); model bandwidth and margin rows | block part met: bias bench `icp_r_v` 3.233 / 3.247 / 3.262 V at tt / ss / ff (+0.4 / +0.9 %). Open: kappa spreads from 4.9 %/V at ss to 10.9 %/V at ff (ring bench), against +-15 %; bandwidth rows wait for the model; the two park levels for a kappa count are built (S3) |
| R3 frequency-count lock detector calls a slipping loop locked | PFD `wide` output (pfd bench `wide_threshold_ns`); logic bench case with a slipping loop; model lock_us from edge times | PFD part built: pfd bench `wide_threshold_ns` 0.92 / 1.25 / 0.65 at tt / ss / ff. Open: the logic case and the model's lock time (next issue) |
| R4 duty trim range at a fixed step, hang at its end | duty bench `range_pct`, `step_pct` with t6; quad rows at 300 and 600 MHz with 45 and 55 % input; logic case with a stuck comparator | duty bench at 600 and 1200 MHz rings: range 8.42 / 7.32 / 8.82 %, step 0.273 / 0.247 / 0.298 % at tt / ss / ff; t6 and a binary trim in the quad bench. Still open (listed): with one 2x step ratio the range and step hold at the 600 and 1200 MHz rings but not across: a 900 MHz ring with t6 = 0 gets +-6.5 %, an 800 MHz ring with t6 = 1 a 0.36 % step. The stuck-comparator case waits for the logic |
| R5 ring bias-current noise | lq_bias: degenerated, RC-filtered ib_ring (bias bench `ring_pole_khz`); model jitter by source | bias part built: ib_ring's gate filter pole 151 / 120 / 200 kHz at tt / ss / ff (bias bench `ring_pole_khz`), noise 4.6 pA/rtHz at 1 MHz at tt. Open: the model's jitter by source |
| R6 parking does not stop the pump; C1 presets slowly | lq_cp park opens the switches, its buffer drives vctl and vc1; park bench `park_settle_us`, `first_up_ns`, `first_dn_ns` | met: park bench `park_settle_us` 0.071 / 0.107 / 0.043 us at tt / ss / ff (vctl and vc1 to vpark), first up pulse after release 1.17 ns for a 1 ns error |
| R7 whole prescaled periods too coarse | lq_pre16 stops cleanly on en (pre16 bench `count_err` after en=0); logic bench count check; model lock_us | prescaler part met: pre16 bench `count_err` 0 at tt / ss / ff with the count read after en = 0, fmax 4 / 3.0 / 4 GHz. Open: the logic's count and the model's lock time |
| R8 sticky loss of lock | logic bench cases: disturb and recover; never recover and cal_fail | open: the logic cases (next issue) |
| R9 register writes glitch N | lq_ndiv clamps 6..12, loads N at terminal count (ndiv bench `ratio_err_codes` over codes 0..15); logic case writing N while locked | NDIV part met: ndiv bench `ratio_err_codes` 0 over codes 0..15 at 600 and 800 MHz at tt / ss / ff. Open: the logic case writing N while locked |
| R10 no prescaled clock in reset or with a dead ring | reset test with no prescaled edges; logic case with a dead ring | open: the reset test and the dead-ring case (next issue) |
| R11 search ends on the code below the target | model rows lock_control_low and lock_control_high; the loop bench's preset already takes the nearer of c and c+1 | the loop bench's preset takes the nearer of c and c+1. Open: the model rows |
| R12 the feedback divider loads one phase | lq_div2 carries four identical taps, `itap` clocks NDIV; quad rows with the taps in the bench | built: lq_div2 has four identical taps, `itap` clocks NDIV; the quad bench carries the taps (10 fF on itap). Quad rows: see the README |
| R13 sign-off run did not fit CI's time | each bench's time and CI's wall time in the README's results | recorded: each bench's time in the README (the loop about 27 minutes a corner, three side by side); CI's whole wall time not yet measured, estimated about 50 minutes |
| R14 half-period delay misstates margin | model test against the continuous loop at a low bandwidth | open: the model (next issue) |
| R15 unmatched PFD inputs | identical input stages in lq_pfd (pfd bench `in_offset_ps`); loop_lock measured at the PFD's flops (`refs`, `fbs`) | met: identical input stages in lq_pfd (pfd bench `in_offset_ps` 41.5 / 60.3 / 23.9 ps at the pins, from the edge rates); loop_lock measured at `refs` and `fbs` (loop bench, README); at ss the loop misses 50 ps from its preset, not from an input offset (pending) |

## Second review of the plan (cases read from the plan, nothing simulated by the reviewers)

| case | test or run | status |
|---|---|---|
| S1 supply or temperature drift after lock leaves the chosen band's control range | scratch ring runs at fixed ib, code 32: +4.5 % for +5 % vdd, -7.7 % / +7.3 % at -40 / 105 C (tt models), against +-3.2 % of control range; the model case that searches at one extreme and holds lock at the other comes with the model | still open (listed as `drift_after_lock`) |
| S2 a loss-of-lock rule of one count drops a good lock | the rule is in `rtl/README.md` (`lq_lock_det`: loss by count only at two or more counts); a logic bench case with a prescaled edge on the sampling edge comes with the logic | not built yet (`lq_lock_det` pending) |
| S3 one park voltage cannot measure kappa for the bandwidth fallback | lq_bias `pk_lo`, `pk_hi` select 7/18, 9/18 or 11/18 of vdd; bias bench prints `vpark_lo_v`, `vpark_v`, `vpark_hi_v`: 0.701, 0.901, 1.101 V at tt | fixed |
