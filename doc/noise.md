# lepus-quad: noise sources for the jitter estimate

## 1. Function

`benches/noisechar.py` measures, at one corner, the noise sources that the model shapes by the
loop's transfer functions to estimate jitter on I at 600 MHz. ngspice has no periodic noise
analysis and its devices are silent in transient, so every source is built from two kinds of
run: transients that give sensitivities (charge kicks, nudged bias and control), and `.noise`
analyses at frozen bias points that give the devices' noise. The figures are estimates from
simulated sensitivities and device noise.

`characterise(env, folder, code, vctl)` runs at the ring code and control that the caller gives
(the lock point of a 1200 MHz ring), writes `noise.csv` and `noise_params.csv` in `folder`, and
returns its figures. It raises `NoiseError` with the cause when a simulation or a measure fails,
and then writes no table. Run as a command bench, the script first finds the lock point itself
(section 7) and prints its figures as `name = number`.

## 2. Outputs

Every density is one-sided and given on 51 points, ten a decade, from 1 kHz to 100 MHz. The
columns of `noise.csv` are listed in the following table.

| column | unit | meaning |
|---|---|---|
| f_hz | Hz | offset frequency |
| ring_sphi_rad2_hz | rad²/Hz | free-running phase noise of the ring from its own devices, at the ring's frequency |
| ib_ring_sin_a2_hz | A²/Hz | current noise of `lq_bias`'s ib_ring into the ring, as the ring's frequency sees it |
| cp_sin_a2_hz | A²/Hz | pump output current noise in lock, averaged over the reference period |
| ref_div_sphi_rad2_hz | rad²/Hz | reference input, PFD input stages and feedback divider, referred to the reference phase |

The parameters in `noise_params.csv` (columns `name`, `value`) are listed in the next table.

| name | unit | meaning |
|---|---|---|
| kvco_hz_v | Hz/V | ring gain at the lock point, central difference over ±20 mV of control |
| kib_hz_a | Hz/A | ring frequency change per ampere of ib, central difference over ±2 % of ib_ring |
| f_ring_hz | Hz | ring frequency at the lock point |
| r_ohm | Ω | `lq_lpf`'s resistor at this corner, from an operating point with 10 mV across it |
| temp_k | K | the corner's temperature, for the resistor's 4kTR |

A third file, `ring_parts.csv` (f_hz, stage_sphi_rad2_hz, bias_network_sphi_rad2_hz), splits the
ring's density into the part from its stage devices and the part from its own bias network
(section 3); the two add up to `ring_sphi_rad2_hz`, and the model does not read it.

The ring's phase density becomes time jitter by dividing by (2π f_ring)². The bias current
density becomes the ring's phase density as kib² S_ib / f². The pump's density, divided by
(Icp · fref)², is a time error at the reference.

## 3. Ring devices

### 3.1 Impulse sensitivity

The ring is simulated with an ideal ib equal to `lq_bias`'s ib_ring at this point (measured by an
operating point of `lq_bias` into the ring held at its operating point). Each kick transient holds a quiet ring and,
beside it, one identical ring for each node that is kicked, so that every difference between them
shares the same time steps and the same slow settling. The kicked nodes are the stage node `n1`
and the inner nodes of the stage that drives it (the starvers' drains and the node between the
series NMOS devices, `pA`, `qA` and `nA` in the present cell). After 12 ns of start-up each of
these rings receives 24 triangular charge kicks of 4 ps, one every three cycles, each placed
1/24 cycle later in the cycle than the one before. The charge is 1 % of a stage's charge swing,
taken as the ring's supply current over three times its frequency. The kicked ring's lead over its
quiet twin is averaged over the edges of all three stage nodes in the window from one cycle after
a kick to the next kick; the change of that lead across a kick, in radians, over the kick's charge
gives the sensitivity Γ in rad/C at the phase where the kick fell, counted from the rising
crossing of `n1`. The runs use trap with at most 4 ps a step (200 a cycle). The 24 samples of
each node are resampled onto 64 phases, periodically and linearly.

On the first-cut cell at tt, twice the kick charge changed Γ by less than 1 % of its peak, a
step of 2 ps instead of 4 ps by less than 1 %, reading the phase 0.7 to 2.5 cycles after a kick
by less than 1 %, and 48 kicks a node instead of 24 changed the phase densities by less than
1.2 % (on a draft of the re-designed cell). As a check made once outside the bench, a seeded white current
(a piecewise-linear source with a new value every 4 ps) injected into `n1` of the first-cut ring
at tt spread its phase over 1, 2 and 4 cycles by 1.03, 1.07 and 1.14 times the spread that
mean(Γ²) predicts, over 200 cycles (statistical uncertainty 10 to 20 %).

### 3.2 Device noise at frozen phases

The devices of the kicked stage (those whose channels connect to `n1` without passing a supply or
another stage node) are taken alone at 64 phases of one cycle. Every node they touch is held by an
ideal source at its value in a free-running transient at that phase: the stage's nodes, its input
from the previous stage and the starvers' bias gates. `.noise` then gives each device's current
noise at that bias point, its flicker part (the models' `1overf` generators) apart from the
rest. With every terminal held, a device's noise current runs from its source node to its drain
node, so its effective sensitivity is Γd = Γ(drain) − Γ(source), zero at a supply.

### 3.3 Phase noise

With S_w and S_f the white and flicker parts of a device's current density (one-sided), and the
mean taken over the phases of one cycle, the ring's phase density is

    S_phi(f) = 3 · Σ_devices [ mean(Γd² · S_w) + mean(Γd · √S_f)² ] / (2π f)²

The white part is the usual cyclostationary ISF result, noise near every harmonic folding down
through Γd. The flicker part is slow, so it reaches the phase through the dc value of Γd weighted
by the noise's modulation over the cycle. The factor 3 takes the two other stages as alike to the
kicked one; the enable stage differs by its two enable devices.

### 3.4 The ring's own bias network

The starvers' gates are held in the frozen runs, so the noise of the ring's own mirror and control
legs is taken apart. The same frozen runs give the slope of each held node's current against each
bias gate (±1 mV), and the mean of Γ times that slope, summed over the stage's nodes and times 3,
is the angular frequency change per volt on that gate, K_g. A `.noise` run of `lq_bias` into the
ring at its operating point (enable high, as in lock, so that its gate filter is in place; enable
low closes the filter's start-up bypass) then has as its output
Σ K_g · v(g). The part of it from the ring's devices, over (2π f)², is added to the ring's phase
density; the part from `lq_bias`'s devices is the ib_ring source (section 4).

Two figures check the chain from kicks to frequency. `isf_kvco_ratio` is the ring gain that the
K_g predict with the gates' dc shift per volt of control, over the measured kvco; `isf_kib_ratio`
is the same for ib (a current entering the ring). Section 9 gives them. On the first-cut cell at
tt, before the inner nodes were kicked (the starvers' currents taken into `n1` at once), they were
1.34, which is why those nodes are kicked.

## 4. Ring bias current

`lq_bias` drives the ring's ib input through a 0 V source, the ring's own ib diode being
its load, in the `.noise` run of section 3.4. A twin of the ring, fed by a noiseless copy of the
same current (a current-controlled source), takes an ac current at its ib input and gives the gain
from a current entering the ring to the weighted output. The bias devices' contribution to the
output over that squared gain is `ib_ring_sin_a2_hz`: the noise current that enters the ring, as
the ring's frequency sees it. The part of `lq_bias`'s own noise current that flows back through
its finite output resistance never reaches the ring and is left out, and above a filter in the ring's own
bias path the density is reduced by that filter, so that kib, a dc sensitivity, applies at every
offset. kib itself comes from two free-running rings with ib nudged by ±2 %, beside a nominal
one in the same transient, all fed by ideal current sources.

## 5. Pump

`lq_cp` is run with its bias from `lq_bias`, itrim = 8 (100 µA), park low and its output held at
the lock control by an ideal source, whose current is the output. Its noise is taken with both
switch pairs on, as during the reset overlap of lock, and with both off. The overlap is the
shorter of the last up and dn pulses of the PFD run of section 6 (about 180 ps at tt). With d the
overlap over the reference period,

    S_cp = d · S_on,white + d² · S_on,flicker + (1 − d) · S_off

White noise gated for a share d of each period keeps that share of its density. Slow noise acts
only within the window, so the charge it moves each period scales with d and its density with d².
Switching transients add noise that this does not count. The filter resistor's 4kTR is left to
the model, from `r_ohm` and `temp_k`.

## 6. Reference, PFD and dividers

One transient drives `lq_pfd`'s ref pin from a 50 Ω source with 300 ps edges, and an ideal
1200 MHz clock (30 ps edges) into `lq_div2`, whose I tap clocks `lq_ndiv` at N = 12, whose fb
drives `lq_pfd`'s fb pin. Each pump switch gate is a 10 fF load. The timing paths are the node
chains along which each stage's channel group is gated by the node before it: ref to refs in
`lq_pfd`, and the I tap (`lq_div2`), ck to fb (`lq_ndiv`) and fb to fbs (`lq_pfd`) for the
feedback. For the last rising edge of refs and of fbs, each node on the path is taken at its
mid-supply crossing: its channel group alone, the node held at mid-supply, the group's gates at
their values at that instant (the ref pin through its 50 Ω, whose noise is counted), and `.noise`
gives the current noise S into the node while the operating point gives the current I that moves
it. The noise is integrated on the node's capacitance over the time τ the node took from its rail
(10 % of the swing) to mid-supply, and divided by the slope I/C:

    σ_t² = S_w · τ / (2 I²),    slow part:  S_t(f) = S_f(f) · (τ / I)²

One reference and one feedback edge a period give a sampled timing error, so the phase density at
the reference is

    S_phi,ref(f) = (2π fref)² · (2 Σσ_t² / fref + Σ S_t(f))

flat up to fref/2 in its white part. The PFD's flops and drivers, `lq_div2` before its tap,
`lq_duty` and the output buffers are not counted, nor the reference source's own phase noise.

## 7. Bench and lock point

Run as a command bench (`python3 benches/noisechar.py [--processes N]`, the corner from signoff's
environment), the script first finds the lock point as the band search does: the code whose ring
at vdd/2 on the control is nearest 1200 MHz (successive approximation on one-ring transients), then
the control that puts that code on 1200 MHz within 0.01 % (secant, at most six tries). It then
runs `characterise` and prints its figures, listed in the following table.

| figure | meaning |
|---|---|
| lock_code, lock_vctl_v | lock point found |
| f_ring_mhz, kvco_mhz_v, kappa_pct_v | ring at the lock point |
| kib_pct_pct, ib_ring_ua | (ib/f)·df/dib, and ib_ring |
| r_kohm | filter resistor |
| isf_rms, isf_dc | Γ of `n1` over a stage's charge swing: rms and mean |
| isf_kvco_ratio, isf_kib_ratio | checks of section 3.4 |
| ring_local_dbc_1mhz, ring_bias_dbc_1mhz | ring phase noise at 1 MHz (S_phi/2) from the stage devices and from the ring's own bias network |
| ib_ring_pa_1mhz | ib_ring noise into the ring at 1 MHz, as its frequency sees it |
| cp_on_pa_1mhz, cp_lock_pa_1mhz, cp_on_ps | pump noise with both switches on, in lock, and the overlap |
| ref_edge_fs, fb_edge_fs | rms timing noise of one reference and one feedback edge |
| nominal_jitter_*_ps, nominal_icp_ua | jitter on I by source through a nominal loop (section 8) |
| nominal_jitter_ring_stage_ps, nominal_jitter_ring_network_ps | the ring's share split into its stage devices and its own bias network |
| char_min, sim_min | wall time of `characterise` and of the whole bench |

The bench uses up to three ngspice processes at once (one thread each): the free-running rings,
the two kick transients, the frozen runs and the PFD run share them.

## 8. Nominal loop

The `nominal_jitter_*` figures are this script's own estimate, not the model's: a continuous
charge-pump loop with the plan's first-cut filter (C1 = 35 pF, C2 = 1.2 pF, R from `r_ohm`),
the measured kvco, N = f_ring / fref, and the pump current set so that the closed-loop -3 dB
bandwidth is 3 MHz. Ring and bias noise are high-passed by 1/(1 + G), pump and resistor noise
reach the phase through the filter and the ring's gain, reference noise is multiplied by N and
low-passed by G/(1 + G). Each is integrated from 10 kHz to 25 MHz and given as time jitter.

## 9. Results at the three corners

The following figures come from the bench run through `signoff sim` on a scratch configuration
on 20 Dec 2026 (tt at 16:36 UTC with two processes, ss at 16:43 and ff at 16:51 UTC with one
process), with the cells then in the tree: the re-designed `lq_ring` and `lq_bias` (κ about
20 %/V) and the re-planned filter (R of 12 kΩ at tt). The machine was shared with other runs, so
the times are long.

| figure | tt | ss | ff |
|---|---|---|---|
| lock point: code, control | 39, 0.954 V | 58, 0.805 V | 25, 0.946 V |
| kvco (κ) | 234 MHz/V (19.5 %/V) | 199 MHz/V (16.6 %/V) | 315 MHz/V (26.3 %/V) |
| (ib/f)·df/dib; ib_ring | 2.03; 47.8 µA | 1.41; 39.7 µA | 2.89; 57.9 µA |
| Γ of n1 over a stage's charge swing: rms, dc | 1.74, 0.11 | 1.78, 0.06 | 1.85, 0.13 |
| isf_kvco_ratio, isf_kib_ratio | 0.925, 0.927 | 0.867, 0.874 | 0.947, 0.948 |
| ring phase noise at 1 MHz: stage devices, own bias network | −99.1, −85.4 dBc/Hz | −98.3, −87.8 dBc/Hz | −98.6, −83.2 dBc/Hz |
| ib_ring noise into the ring as its frequency sees it, at 1 MHz | 0.16 pA/√Hz | 0.09 pA/√Hz | 0.29 pA/√Hz |
| pump at 1 MHz: both on, in lock; overlap | 27.9, 1.91 pA/√Hz; 184 ps | 25.1, 2.15 pA/√Hz; 239 ps | 32.3, 1.72 pA/√Hz; 144 ps |
| one edge: reference, feedback | 147, 161 fs | 186, 231 fs | 154, 177 fs |
| R | 11.99 kΩ | 14.02 kΩ | 10.11 kΩ |
| characterise, whole bench | 2.7, 3.5 min | 7.3, 8.2 min | 6.9, 7.9 min |

Through the nominal loop of section 8 (pump current 119, 119 and 105 µA for 3 MHz), the
estimated rms jitter on I from 10 kHz to 25 MHz is given in the next table, in ps.

| source | tt | ss | ff |
|---|---|---|---|
| ring, of which its stage devices and its own bias network | 8.26 (1.63, 8.10) | 6.53 (1.86, 6.26) | 10.22 (1.66, 10.08) |
| ib_ring | 2.90 | 1.46 | 4.98 |
| pump | 0.66 | 0.73 | 0.68 |
| filter resistor | 0.37 | 0.38 | 0.40 |
| reference, PFD and dividers | 0.10 | 0.13 | 0.10 |
| total | 8.79 | 6.75 | 11.40 |

The ring's own bias network sets the jitter at every corner, through the flicker noise of its
NMOS starver reference diode (XMNS, W = 1 µm, L = 0.3 µm, two units), which gives 50 to 73 % of
that network's noise at 100 kHz to 1 MHz. The stage devices alone stay under 2 ps.
