# lq_cp: Icp 9 % low from the input diode's Vds

- Symptom: scratch op at tt: Icp = 90.7 uA at itrim=3 (expected 100 uA).
- Cause: ib entered a plain NMOS diode (Vds 0.67 V) while the trim leg's units sat under a
  cascode at Vds 0.18 V; L = 1 um NMOS still changes its current ~9 % over that step.
- Fix: a low-voltage cascode on the input diode too (Vds 0.17 V, same as the trim leg). The
  cascode bias comes from ib alone (a PMOS and an NMOS diode stack), so nothing can latch off.
  Icp = 100.6 uA (cp bench, tt).
