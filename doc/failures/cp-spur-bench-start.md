# spur bench: a cycle slip at start read as a -57 dBc spur

- Symptom: spur.py (tt) gave vm = 2.6-3.1 mV, ref_spur_dbc = -57 with a 2 us run, -81 with 3 us.
- Cause: the PFD ran from t = 0 while fb and ref were aligned only at the pins; the first edges
  slipped a cycle, vctl fell to 0.13 V and the loop was still settling at the end, so the DFT
  window held settling ripple, not lock ripple.
- Fix: rstb held low until 0.5 ns after the ref edge at 90 ns (as the sequencer releases it);
  the loop then starts in lock: vm = 49 uV, -92.6 dBc (tt, before the pump's TG switches).
