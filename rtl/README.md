# lepus-quad control logic

## 1. Design

`lq_ctrl` is the control logic of lepus-quad, synthesisable SystemVerilog for the sky130hd
library. It starts the bias and the ring, parks the loop filter, searches the ring's band,
measures the band's gain and sets the pump current to match, releases the loop, detects lock
and its loss, and trims quadrature. An APB register block sets the feedback ratio N and reports
the state. Every module is one file in this folder.

The modules and their tasks are listed below.

| module | task |
|---|---|
| `lq_ctrl` | top level: resets, clock-domain crossings, the blocks below, the status word |
| `lq_seq` | start-up sequencer (bias, ring, park, search, release, lock, trim), with a new search after a loss of lock and cal_fail after three failed tries |
| `lq_band_search` | SAR on the band code b[5:0], nearest of codes c and c+1, counts at pk_lo and pk_hi, the end-of-bank rule, itrim |
| `lq_lock_det` | lock after 128 reference cycles without `wide`, and loss of lock on `wide` or on a prescaled count off by two or more |
| `lq_qtrim` | binary search of t[5:0] from the comparator, t6 from N, trim_fail |
| `lq_regs` | APB registers on pclk, applied as a set through one synchronised request, and the status snapshot |
| `lq_pcount` | counter of prescaled edges, clocked by p3, Gray-coded output |
| `lq_sync` | two-flop synchroniser with asynchronous reset |

## 2. Ports

The ports of `lq_ctrl` are given in the table below. The analog pins carry the names of
`cells/lq_top.spice`, with the numbered pins gathered into buses (b0 is bit 0 of `b`).

| port | direction | width | meaning |
|---|---|---|---|
| rst_n | in | 1 | asynchronous reset, active low |
| ref_clk | in | 1 | 50 MHz reference, the clock of the control domain |
| p | in | 4 | prescaler state (p3 clocks the prescaled domain) |
| wide | in | 1 | PFD pulse longer than about 1 ns |
| dec | in | 1 | comparator decision |
| en | out | 1 | bias enable |
| ring_en | out | 1 | ring enable |
| park | out | 1 | pump switches open, filter driven to the park level |
| rstb | out | 1 | PFD, div2 and NDIV out of reset |
| b | out | 6 | band code |
| n | out | 4 | feedback ratio N, 6 to 12 |
| t | out | 7 | duty trim: t[5:0] binary, t6 doubles the step |
| itrim | out | 4 | pump current trim, Icp = 100 uA x (8 + itrim) / 16 |
| pk_lo, pk_hi | out | 1 each | park level 0.7 or 1.1 V at tt (0.9 V with neither) |
| pre_en | out | 1 | prescaler enable |
| cmp_clk | out | 1 | comparator clock |
| lock, cal_fail, trim_fail | out | 1 each | status |
| pclk, psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | | APB |
| prdata[31:0], pready, pslverr | out | | APB (pready is always high) |

## 3. Sequence

The sequencer runs in the reference domain and moves through the states in the table below.
Waits are counted in reference cycles of 20 ns. After reset the configuration holds N = 12 and
run = 1, so the sequence starts without a register write.

| state | outputs | leaves |
|---|---|---|
| OFF | en, ring_en and rstb low, park high | to BIAS when run is set |
| BIAS | en high | after 150 cycles (3.0 us), to RING |
| RING | ring_en high | after 25 cycles (0.5 us), to SEARCH, loading N |
| SEARCH | the band search drives b, pk_lo, pk_hi, pre_en and itrim | to LOCKWAIT on success (park and rstb released on one reference edge), or to FAIL on cal_fail |
| LOCKWAIT | released, pre_en high for the lock detector | to TRIM on lock, or a failed try after 1024 cycles (20.5 us) without lock or on loss of lock |
| TRIM | the quadrature trim drives t and cmp_clk | to LOCKED when done, or a failed try on loss of lock |
| LOCKED | released | a failed try on loss of lock |
| PARK | park high, rstb low | after 25 cycles, to SEARCH |
| FAIL | cal_fail and park high, ring_en and rstb low | to RING on an applied register set |

A failed try parks the loop and searches again. The third failed try in a row raises cal_fail
(with `lock_fail` in STATUS). Lock held for 1024 cycles clears the count of failed tries. An
applied register set parks the loop and searches again from any running state, so N and the band
change only through park, search and release. N changes on the last cycle of park, with rstb low.

## 4. Band search

Each count opens the prescaler for a window of 32 reference cycles and stops it. The count is
16 times the prescaled rising edges in the window, plus the stopped prescaler's state at the end,
less its state at the start (each taken as p XOR 8, so that a p3 edge and the state agree). It
therefore resolves one ring cycle, fref / 32 = 1.56 MHz. A ring at 2N x fref gives 64N.

| step | code and park level | wait before the window |
|---|---|---|
| SAR, bits 5 to 0 | trial code, 0.9 V | 10 cycles (0.2 us) |
| missing count of c or c+1 | c or c+1, 0.9 V | 10 cycles |
| neighbour at the top | 62, 0.9 V (only when c = 63) | 10 cycles |
| high level | chosen code, pk_hi | 24 cycles (0.48 us) |
| low level | chosen code, pk_lo | 24 cycles |
| return | chosen code, 0.9 V | 24 cycles, no window |

The rules are those of `model/search.py`, which the model uses for its figures.

1. A trial bit stays when the count is at or below the target 64N.
2. The final code is the nearer of c and c+1 by count, and a tie keeps c.
3. When the search ends at code 0 with the target below the count at the park level by more
   than half the count step to code 1, the band is counted at pk_hi and pk_lo as any other, and
   is then kept only if 20 (n_park - target) <= 13 (n_park - n_lo), that is, if the excess is at
   most 0.65 of the count span from pk_lo to the park level. At code 63 with the target above the
   count by more than half the step to code 62, the band is kept only if 20 (target - n_park) <=
   13 (n_hi - n_park). A band that fails this raises cal_fail. A target within half a step
   beyond an end keeps the end band without this test.
4. cal_fail is also raised when a window holds no prescaled edge (a dead ring), or when the
   count at pk_hi does not exceed that at pk_lo.
5. itrim is the code from 0 to 15 that brings 25 x (8 + itrim) x (n_hi - n_lo) nearest to
   32 x target, a tie taking the higher code. This holds Icp x kappa, with kappa taken at the
   lock frequency, at 16 x 0.20 /V x 0.4 V = 1.28 times the nominal current's, the aim of the
   loop's gain, within one itrim step.

The fraction 0.65 in rule 3 comes from the design review of the band search's end rule. At 1.8 V,
with the park levels at 0.7, 0.9 and 1.1 V, it keeps the lock control at or above about 0.77 V at
code 0 and at or below about 1.05 V at code 63, which leaves the reach to 0.5 V or 1.3 V for 4 % of
drift and one count at the planned kappa. The ring's end bands lie at least one step beyond 600
and 1200 MHz at the park level at every corner (rows park_reach_low and park_reach_high), so at N = 6
and 12 the SAR ends inside the bank and rule 3 decides only for a ring off its tables.

A search takes about 445 cycles (8.9 us) when the SAR's last trial leaves c+1 counted, and one
more count (0.94 us) when it does not. A target beyond an end band also raises cal_fail only
after the counts at pk_hi and pk_lo.

## 5. Lock and loss of lock

The lock detector runs while the loop is released, with the prescaler running. Its rules are
given below.

| quantity | value |
|---|---|
| window | 32 reference cycles, holding 4N prescaled edges (48 at N = 12) |
| lock | 128 cycles in a row without a `wide` pulse, and the last window within one count of 4N |
| loss by `wide` | a leaky count, up one a cycle with a pulse and down one a cycle without, reaching 16 |
| loss by count | a window off 4N by two or more counts |

An error of one count is no loss: an edge that falls on the sampling edge moves the count by one
through jitter alone, while a ratio wrong by one moves it by four. A slipping loop shows `wide` in
most cycles and never completes 128 quiet cycles, so it gets no lock flag.

## 6. Quadrature trim

The trim runs once lock is detected. t6 is set when N < 9 (a ring below 900 MHz), and t[5:0]
starts at 32. A higher t[5:0] delays Q against I, and `dec` is high when Q lags I by more than
90 degrees. Each of six decisions sets a trial bit, waits 5 cycles for the detector, clocks the
comparator for one cycle and reads `dec` 3 cycles later. A low `dec` keeps the bit and a high
`dec` clears it. The quad bench's search takes the same rule, and a unit test
(`tests/unit/test_qtrim_rule.py`) runs `lq_qtrim` in Icarus against it. The code saturates at 0
or 63 by construction, and trim_fail is raised when the six decisions were all equal, that is,
when the comparator never flipped.

## 7. Registers

The registers lie on the APB clock, and pready is always high. An access to an unknown address, a
write to a read-only register, or a write to CONFIG or APPLY while a request is pending answers
pslverr, and such a write is not taken.

| address | name | access | fields |
|---|---|---|---|
| 0x00 | CONFIG | read, write | [3:0] N (reset 12, clamped to 6 to 12 when applied), [8] run (reset 1) |
| 0x04 | APPLY | write, read | a write of 1 to [0] applies CONFIG, [0] reads 1 while the request is pending |
| 0x08 | STATUS | read | [0] lock, [1] cal_fail, [2] trim_fail, [3] locked and trimmed, [7:4] state, [9:8] failed tries, [10] no prescaled edges, [11] three failed tries, [12] no gain, [21:16] band, [27:24] itrim |
| 0x0C | RESULT | read | [11:0] count at the search level, [23:12] count at pk_hi less that at pk_lo, [30:24] t |

STATUS and RESULT are a snapshot that the reference domain refreshes every 16 cycles.

## 8. Clock domains and crossings

The logic has four clock domains: the reference (`ref_clk`), the prescaled ring (`p[3]`), the
pulse domain of `wide`, and APB (`pclk`). NDIV's I-domain register, in the analog top, loads n
only while rstb holds it in reset, so n is still whenever that domain samples it. Every crossing
is listed in the table below.

| crossing | from, to | how |
|---|---|---|
| reset release | rst_n to reference, APB | asserted at once, released through `lq_sync` on each clock |
| reset release | rst_n to p3, wide | asserted and released directly, since pre_en and rstb are low through reset and for microseconds after and neither clock moves near the release |
| prescaled count | p3 to reference | 8-bit Gray counter (`lq_pcount`), `lq_sync` on each bit, converted to binary |
| prescaler state | p[3:0] to reference | `lq_sync`, read only while the prescaler has been stopped for 3 cycles or more |
| wide | pulse to reference | a flop clocked by `wide` toggles at each pulse, then `lq_sync` and an edge detector |
| dec | comparator to reference | `lq_sync`, read 3 cycles after the comparator's clock |
| apply request | APB to reference | toggle through `lq_sync`, with CONFIG held still while the request is pending |
| acknowledge | reference to APB | toggle through `lq_sync` |
| status | reference to APB | 64-bit snapshot held 16 reference cycles, published by a toggle through `lq_sync` and captured on its change (pclk above 10 MHz) |

Every analog output comes from a flop of the reference domain, except pre_en, the OR of the band
search's window and the released state, which never change on the same edge.

## 9. Reset

Every flop has an asynchronous reset, so no output is unknown from the moment rst_n falls, and
the prescaled domain, which may have no clock, is reset without one. The reset values are en,
ring_en, rstb, pk_lo, pk_hi, pre_en, cmp_clk and the status low, park high, b = 32, n = 12,
t = 32 and itrim = 8.

## 10. Verification

The logic bench (`benches/logic.py`, bench `logic` of `signoff/lepus_quad.toml`) runs the cocotb
cases of `tests/logic/test_lq_ctrl.py` in Icarus around the model's plant (`model/plant.py`) on the
committed tables in `tests/cases/`, and the reset test `tests/logic/tb_reset.sv`. It prints a line
a case and the figures `failures` and `unknown_outputs`. The cases are listed below.

| case | what it shows |
|---|---|
| lock_tt_n6 .. lock_ff_n12 | lock at N = 6, 9 and 12 at each corner's tables: lock flag, feedback edges within 50 ps, the search's decisions by the model's rules on the logic's own counts, counts within one of the model's ring edges, band within one of the model's search, trim at the crossing |
| cal_fail_above_bank, cal_fail_below_bank | a target beyond code 63 or below code 0 (ring scaled by 0.6 or 1.6): cal_fail, no release |
| end_of_bank_kept_low, end_of_bank_cal_fail_low | tt tables at N = 6, ring scaled by 1.51748 or 1.52133: the target below code 0 by 10 or 11 counts, more than half a step; the first is the last count that rule 3 keeps (code 0, lock), the second one count past it (cal_fail after the counts at pk_hi and pk_lo, no release) |
| end_of_bank_kept_high, end_of_bank_cal_fail_high | the same at code 63, ss tables at N = 12, ring scaled by 0.94740 or 0.94580 (13 or 14 counts short) |
| dead_ring | no prescaled edge: cal_fail within 5 us of reset release, no hang |
| stuck_comparator_high, _low | trim_fail, t saturated at 0 or 63, lock kept |
| cycle_slip_relock | a removed feedback edge: loss of lock, park, re-search, lock again |
| slipping_loop_no_lock | a band out of reach (tables_slip): slips, no lock flag, the try ends by time-out |
| three_tries_cal_fail | the same: three searches, then cal_fail |
| ndiv_write_while_locked | N = 9 written over APB while locked: park, N moves while parked, search, lock at N = 9 |
| prescaled_edge_on_sampling_edge | a p3 edge held on the sampling edge with 5 ps of dither: counts off by one, no loss of lock |

The reset test holds the prescaler still, releases reset after 100 ns, and checks every output of
`lq_ctrl` for x or z at 1 ns and at each falling reference edge up to 8 us, past the search's
time-out. The bench compares its list of checked outputs with the output ports that Yosys reads.
`tests/logic/run_lock.py TABLE_DIR` prints the lock time at N = 6 to 12 for the model bench.

`tests/logic/synth.sh` runs `yosys -p "read_slang rtl/*.sv --top lq_ctrl; synth -top lq_ctrl;
check"` with TMPDIR=/tmp, asserts that no latch is inferred, and fails on any warning. One message
remains and is excluded: ABC's note that a network it was handed is combinational, which concerns
ABC's own partitioning and not the design.
