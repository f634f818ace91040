# lepus-quad review table

Each finding of the plan's design review (R1 to R15) and of the second review of the plan (S1 to
S3), with the test or run that covers it and where it stands. "Open" means the test is not built
yet; the issue or list that holds it is named. Figures name the run that made them.

## Design review of the plan

| finding | test or run | status |
|---|---|---|
| R1 range margin at the parked control and after extraction | ring bench at tt, ss, ff prints `f0_park_mhz`, `f63_park_mhz` beside the range rows; range and step rows on the extracted ring | STATUS_R1 |
| R2 loop-gain spread through Icp·R | bias bench prints `icp_r_v` at each corner (`make sim-bias CORNER=..`); model bandwidth and margin rows | STATUS_R2 |
| R3 frequency-count lock detector calls a slipping loop locked | PFD `wide` output (pfd bench `wide_threshold_ns`); logic bench case with a slipping loop; model lock_us from edge times | STATUS_R3 |
| R4 duty trim range at a fixed step, hang at its end | duty bench `range_pct`, `step_pct` with t6; quad rows at 300 and 600 MHz with 45 and 55 % input; logic case with a stuck comparator | STATUS_R4 |
| R5 ring bias-current noise | lq_bias: degenerated, RC-filtered ib_ring (bias bench `ring_pole_khz`); model jitter by source | STATUS_R5 |
| R6 parking does not stop the pump; C1 presets slowly | lq_cp park opens the switches, its buffer drives vctl and vc1; park bench `park_settle_us`, `first_up_ns`, `first_dn_ns` | STATUS_R6 |
| R7 whole prescaled periods too coarse | lq_pre16 stops cleanly on en (pre16 bench `count_err` after en=0); logic bench count check; model lock_us | STATUS_R7 |
| R8 sticky loss of lock | logic bench cases: disturb and recover; never recover and cal_fail | STATUS_R8 |
| R9 register writes glitch N | lq_ndiv clamps 6..12, loads N at terminal count (ndiv bench `ratio_err_codes` over codes 0..15); logic case writing N while locked | STATUS_R9 |
| R10 no prescaled clock in reset or with a dead ring | reset test with no prescaled edges; logic case with a dead ring | STATUS_R10 |
| R11 search ends on the code below the target | model rows lock_control_low and lock_control_high; the loop bench's preset already takes the nearer of c and c+1 | STATUS_R11 |
| R12 the feedback divider loads one phase | lq_div2 carries four identical taps, `itap` clocks NDIV; quad rows with the taps in the bench | STATUS_R12 |
| R13 sign-off run did not fit CI's time | each bench's time and CI's wall time in the README's results | STATUS_R13 |
| R14 half-period delay misstates margin | model test against the continuous loop at a low bandwidth | STATUS_R14 |
| R15 unmatched PFD inputs | identical input stages in lq_pfd (pfd bench `in_offset_ps`); loop_lock measured at the PFD's flops (`refs`, `fbs`) | STATUS_R15 |

## Second review of the plan (cases read from the plan, nothing simulated by the reviewers)

| case | test or run | status |
|---|---|---|
| S1 supply or temperature drift after lock leaves the chosen band's control range | STATUS_S1_TEST | STATUS_S1 |
| S2 a loss-of-lock rule of one count drops a good lock | STATUS_S2_TEST | STATUS_S2 |
| S3 one park voltage cannot measure kappa for the bandwidth fallback | STATUS_S3_TEST | STATUS_S3 |
