# lepus-quad loop model

## 1. Design

The model is an edge-by-edge simulation of the charge-pump loop built from one corner's block
tables. Reference edges, feedback edges, the end of the PFD's reset and the logic's pin changes are
events. Between two events the pump current is constant, so the filter's two states (vctl on C2,
vc1 on C1, R between them) follow their exact solution: the total charge rises linearly and the
difference vctl - vc1 relaxes with the time constant R C1 C2 / (C1 + C2). The ring's phase is the
integral of f(code, vctl) over each interval (eight-point Gauss-Legendre), and a feedback edge
leaves the ring 2N cycles after the previous one and reaches the PFD's flops one measured chain
delay later.

The PFD sets up on a reference edge and dn on a feedback edge, and ends both one reset delay after
the later edge. The single current flows alone for the offset between the edges, and during the
reset the model delivers whatever charge the pump bench measured beyond it, so each pulse carries
the measured net charge of `pump_charge.csv` for its offset. `wide` rises when up or dn has been
high for 1 ns and falls 1 ns after the pulse ends.

## 2. Tables

The model reads only the CSV files that this run's benches wrote into one folder. The following
table lists them with the part of the model that each one sets.

| file | written by | sets |
|---|---|---|
| ring_table.csv | ring bench | f(code, vctl): a least-squares cubic per code (a quadratic from three controls, or where the cubic does not rise), continued by its end slope beyond the measured controls |
| ring_drift.csv | ring bench | f at the supply and temperature ends, as a ratio to the corner's, linear in vctl and code |
| pump_table.csv | pump characterisation | up and down currents against vctl and itrim |
| pump_charge.csv | pump characterisation | net charge of one pulse against fb - ref, vctl and itrim |
| lpf.csv | filter characterisation | R, C1, C2 (C2 with the pump and ring attached) |
| delays.csv | delay characterisation | ring edge to fb at the flops (fb_n6, fb_n12, linear in N between them), reference pin to refs (ref_refs), PFD reset (pfd_reset) |
| corner.csv | model bench | supply, temperature and the three park levels from the ring bench |
| ring_start.csv | ring start characterisation | the ring's frequency over its settled frequency by time since ring_en, after a power-up in the sequencer's order; 1 after the table |
| noise.csv, noise_params.csv | noise characterisation | one-sided noise densities and the ring's sensitivities |

A missing or unreadable file, a row of the wrong length, a cell that is not a number, codes other
than 0 to 63, a band whose curve does not rise with vctl, or a pump charge whose sign does not
follow fb - ref raises `FitError` with the cause. The optional files (corner, drift, noise) raise
when a part that needs them is used.

## 3. Loop gain, bandwidth and margin

The loop gain is the impulse-invariant sampled loop: each pulse is a charge impulse at its
reference edge, and the PFD reads the ring's phase one feedback delay earlier. With
h(t) = (t + (R C1 - tau2)(1 - exp(-t / tau2))) / (C1 + C2),

    G(z) = Icp kappa sum over k >= 1 of h(k T - delay) z^-k,

where Icp is the pump's short-pulse gain (the slope of the pulse charge over offsets within
0.3 ns) and kappa is the ring's local (1/f) df/dvctl at the lock control. The closed loop is
H = G / (1 + G); the bandwidth is the lowest frequency where |H| falls to 1/sqrt 2, and the phase
margin is 180 degrees plus the phase of G where |G| = 1.

## 4. Jitter

Integrated jitter on I from 10 kHz to 25 MHz is the root sum of five sources, each a one-sided
density shaped by the sampled loop. The following table gives each source's transfer to output
time jitter.

| source | density to output time |
|---|---|
| ring devices | S_phi / (2 pi f_ring)^2 times abs(1 - H)^2 |
| ring bias current | kib^2 S_ib / f^2 / (2 pi f_ring)^2 times abs(1 - H)^2 |
| pump current | S_i / (Icp fref)^2 times abs(H)^2 |
| filter resistor | 4 k T R (C1 / (C1 + C2))^2 / abs(1 + j w tau2)^2 times kappa^2 / w^2 times abs(1 - H)^2 |
| reference, PFD and dividers | S_phi_ref / (2 pi fref)^2 times abs(H)^2 |

These figures are estimates from simulated sensitivities and device noise.

## 5. Drift after lock

The drift case searches the band at one supply and temperature end of the ring bench's drift table,
with the corner's park level, and then moves the ring along a straight line to another end. The
ring's frequency at an end is the corner's curve times the measured ratio, interpolated linearly in
vctl and in code between the drift table's points. Along each ramp the lock control is the control
that gives 2N fref in the chosen band, and `drift_hold_margin_v` is its least distance from 0.5
and 1.3 V over every ratio and every ordered pair of ends. A negative margin means that the
control leaves the range that the ring bench measured. When the margin is positive, the worst ramp
is also run edge by edge over 40 us, and a feedback edge that finds no reference edge fails the
case. When no control reaches the goal the case reports the loss and gives no margin.

## 6. Comparison with the transistor loop

`compare.step_error` runs the model from the transistor run's preset (code, itrim, vctl and the
step as applied) and returns the largest difference of fb - ref over the first 0.5 us, in percent
of the step. The loop bench starts the model at the preset control, as the transistor run starts.

The transistor ring runs faster at a fixed code and control for microseconds after it starts,
while the bottom plates of its off capacitors settle, by about 0.4 to 0.9 % over the window. The
loop bench measures that creep on a separate run of the ring alone with its real bias, at the
preset code and control and started as the loop starts it, and passes it as `creep`: the model's
ring then runs at its table's frequency times the measured ratio at each instant. Nothing from
the transistor loop's own run is fed to the model. `vctl_end`, the transistor run's control at
lock, starts the model as far from its own lock control as the transistor run started from its
own; the loop bench no longer uses it.

## 7. Band search

`search.py` holds the rules that the logic builds. A window is 32 reference cycles and counts ring
rising edges to one ring cycle. Successive approximation on b[5:0] keeps a trial bit while the
band's count at vpark does not exceed the goal 32 R, and the nearer of codes c and c + 1 ends the
search (a tie keeps c). The chosen band is then counted at pk_lo and pk_hi.

A goal within half a band beyond code 0 or 63 keeps the end band. When the search ends at code 0
with the goal more than half a band below the count at vpark, the band is still kept if the excess
is at most 0.65 of the count span from pk_lo to vpark, that is 20 (n_park - goal) <= 13 (n_park -
n_lo), and `cal_fail` is raised otherwise. Code 63 is the mirror with the span from vpark to pk_hi,
20 (goal - n_park) <= 13 (n_hi - n_park). The fraction 0.65 comes from the design review of the
band search's end rule. At 1.8 V, with the park levels at 0.7, 0.9 and 1.1 V, it keeps the lock
control at or above about 0.77 V at code 0 and at or below about 1.05 V at code 63, which leaves
the reach to 0.5 V or 1.3 V for 4 % of drift and one count at the planned kappa. A band whose count
at pk_hi does not exceed that at pk_lo raises `cal_fail` as well.

itrim is the integer nearest to 32 goal / (25 (n_hi - n_lo)) - 8, clamped to 0 to 15. The span is
normalised by the goal, the count at the lock frequency, and not by the count at vpark, since the
loop's gain depends on kappa at the frequency where it locks. This holds Icp kappa at 0.20 /V over
a 0.4 V span within half an itrim step (2 to 6 % from itrim 15 to 0) while the clamp is not
reached, also where an end band locks well away from vpark.

## 8. Plant for the logic bench

`plant.Plant(fit, seed=1, faults=None)` stands for the analog blocks behind the logic's pins. The
logic calls `apply(t, **pins)` at each change of its outputs and `run_until(t)` for the events up
to t. Parking drives vctl and vc1 to the selected park level with a 75 ns time constant. The
prescaler's state changes on every ring rising edge while pre_en is high and holds while it is
low. The quadrature error, the I-to-Q lag less 90 degrees, rises by 0.4 degrees a trim step (0.8
with t6) as it does on transistors, and crosses zero within 10 steps of mid-scale, drawn from the
seed. dec is high while the error is positive, 1 ns after each cmp_clk rise.
From ring_en's rise the ring's frequency is its table's times the start curve of ring_start.csv,
one factor a step of at most 10 ns. `edge_errors()` pairs every reference edge since release with the nearest feedback edge within half
a period, giving nan where none lies there.

## 9. The model bench

`benches/model.py` runs every characterisation at signoff's corner in one process, fits the model
to the tables and prints the figures. The following table lists its runs and what each one
writes.

| run | function | writes |
|---|---|---|
| ring | `ring.measure`, 64 codes with the drift ends | ring_table.csv, ring_drift.csv, and corner.csv from its park levels |
| noise | `noisechar.lock_point`, then `noisechar.characterise` at its band and control | noise.csv, noise_params.csv |
| pump | `blockchar.pump` | pump_table.csv, pump_charge.csv |
| lpf | `blockchar.lpf` | lpf.csv |
| delays | `blockchar.delays` | delays.csv |
| start | `blockchar.ring_start`, code 32 parked, from a power-up with ring_en T_BIAS after en | ring_start.csv |

The noise run does not wait for the ring table. `noisechar.lock_point` finds the band nearest
1200 MHz at vdd / 2 and the control that gives 1200 MHz in it by single-code runs, and the noise
characterisation starts there while the other runs go on beside it. The bench prints that band
and control beside the band and control that the search chooses at ratio 24 from the full table.

All ngspice runs share one pool of four processes. A free process goes first to the noise run,
then to the ring start, pump, filter and delay runs, and last to the ring table. Until the noise run ends, one
process is kept for it whenever none of its own runs is going, so that its chain of short runs is
not held up behind long ones, and no process stands idle while the chain waits on its own runs.
Each run's folder, deck and times are logged in `ngspice_runs.csv`. The bench prints which runs
each figure comes from, and it exits with the cause and prints no figure when a run fails, a
table is missing or garbled, the fit fails, or the band search raises cal_fail at any ratio (the
rows span every ratio, so a ratio that cannot be calibrated leaves them without a figure).
