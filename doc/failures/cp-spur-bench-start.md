# spur bench: a cycle slip at start read as a -57 dBc spur

spur.py at tt gave vm = 2.6 to 3.1 mV and ref_spur_dbc = -57 with a 2 us run, and -81 with 3 us.

The PFD ran from t = 0 while fb and ref were aligned only at the pins. The first edges slipped a
cycle, vctl fell to 0.13 V and the loop was still settling at the end, so the DFT window held
settling ripple, not lock ripple.

rstb is now held low until 0.5 ns after the reference edge at 90 ns, as the sequencer releases it.
The loop then starts in lock and gives vm = 49 uV and -92.6 dBc (tt, before the pump's
transmission-gate switches).
