# lq_ring: a '*' comment after a device line stops ngspice

- Symptom: `unknown parameter (*)` and "incomplete or empty netlist" on the first include of the
  cell.
- Cause: ngspice takes '*' as a comment only at the start of a line; after a device it is read
  as a parameter.
- Fix: inline comments use '$ ' (ngspice's inline comment); the wire estimates read
  `Cw1 n1 vss 13f $ wire estimate`.
- Run: /tmp/ring/tc.sp (scratch).
