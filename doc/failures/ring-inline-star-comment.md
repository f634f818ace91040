# lq_ring: a '*' comment after a device line stops ngspice

The first include of the cell gave `unknown parameter (*)` and "incomplete or empty netlist".

ngspice takes '*' as a comment only at the start of a line. After a device it is read as a
parameter.

Inline comments use '$ ', ngspice's inline comment, so the wire estimates read
`Cw1 n1 vss 13f $ wire estimate`. The run was /tmp/ring/tc.sp (scratch).
