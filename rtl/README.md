# lepus-quad logic: what each module must do (not built yet)

The SystemVerilog of `lq_ctrl` is the next issue's work. Until it exists, this page holds the rules
that the reviews put on it, so that they are built in from the start; each module is on the
pending list (`signoff/pending`) until its bench passes.

| module | rules it must keep |
|---|---|
| `lq_seq` | bias on, then ring (`ring_en`) once the bias has settled (about 2 us at every corner, bias bench `startup_us`), park (PFD, div2 and NDIV in reset, `park` = 1: the pump's buffer drives vctl and vc1 to vpark), band search, release on a reference edge, lock, trim. Loss of lock parks and searches again; after three tries, `cal_fail` (R8). |
| `lq_band_search` | SAR on b[5:0] with the control parked at 0.9 V; each window counts prescaled edges plus the stopped prescaler's state (a count to one ring cycle, R7); ends with the nearer of codes c and c+1 (R11); `cal_fail` when the target lies beyond code 0 or 63 by more than half a band or no edges arrive within a time-out (R10). For the bandwidth fallback (R2) it counts the chosen band at the two other park levels (`pk_lo`: 0.7 V, `pk_hi`: 1.1 V at tt) and sets itrim from the measured kappa (second review S3). |
| `lq_lock_det` | lock after K reference cycles with `wide` low (R3); loss of lock on `wide` for K' cycles, or on a frequency count that is off by **two or more** prescaled counts in a window. An error of one count is no loss: a window of 32 reference cycles at N = 12 holds exactly 48 prescaled edges, so where a prescaled edge falls on the sampling edge jitter alone moves the count by one, while a divider ratio wrong by one moves it by four (second review S2). |
| `lq_qtrim` | binary search of t[5:0] from the comparator's decisions, t6 from N (set below a 900 MHz ring), saturating, `trim_fail` (R4). |
| `lq_regs` | APB on its own clock; one synchronised request applies a register set; N and band change only by park, search, release (R9). |

Domains: reference, prescaled ring, APB, I (NDIV's load). Prescaled flops reset asynchronously,
counts cross in Gray code, and no output is unknown after reset (R10).
