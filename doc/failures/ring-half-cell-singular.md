# lq_ring: a half unit cell from two MIMs in series left a floating node

- Symptom: ngspice "singular matrix: check node xring.l32bn1h" and "Dynamic gmin stepping failed"
  at tt, ss and ff; the ff operating point came out wrong (f63 1587 MHz instead of ~2000).
- Cause: two unit MIMs in series (for a 1/2-cell weight) leave their middle node with no DC path.
- Fix: whole cells only (the generator refuses other counts); the needed resolution came from
  removing the boundary residuals instead (ring-level-switch-residual.md).
- Run: cell c2, /tmp/ring2/w/c2_*.log (scratch).
