# ring: the frequency creeps for microseconds after the ring starts

- Symptom: the loop bench's transistor step run (tt, 20 Dec 2026, 17:20 UTC, cells of 17:03
  UTC) pulled vc1 from its preset of 0.869 V to 0.852 V within 0.55 us and was still pulling,
  although the preset was the control for 1200 MHz measured on the same ring parked in the loop.
  The ring alone (code 39, vctl 0.869 V, its real bias) ran 1203.4 MHz 21 ns after ring_en,
  1206.1 MHz at 0.1 us, 1208.5 MHz at 0.5 us and 1210.0 MHz at 1.4 us, still rising by about
  0.1 %/us.
- Cause (not yet confirmed by a fix): the ring's bias nodes do not move (the gate filter node
  gf, the sum node sx and the supply leg's vgy hold within 0.1 mV from 20 ns on), so the slow
  part lies in the bank. Each unit capacitor's bottom plate floats while its switch is off, and
  its level settles only through the switch's junction and subthreshold leakage as the stage
  node swings, which takes microseconds. Every code change of the band search starts it again.
- Effect on the benches: the preset search and the ring bench time the ring tens of
  nanoseconds after it starts, so both read it about 0.5 % slow against the running loop, and
  the transistor step response carries a frequency error of that size besides its 1 ns step.
- Fix: open, with the ring's design (for instance a bias path for each off bottom plate).
