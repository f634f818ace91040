# Quadrature fix under mismatch: CI time-outs and cold start duty

Commit 45565aa (lq_obuf first stage in four fingers, lq_duty X0a to X4 wider, ten fixed trim
units, noisechar.py's C_OBUF 5 to 30 fF) met the quad bench's mismatch rows at every corner, but
its CI run failed: the model bench at tt and the start bench at ff did not finish within 60
minutes (rows 8128 s against 4129 s), and start_duty_cold read 2.195 % at ss and -40 C against 2 %.

Cause: not traced. The start duty follows lq_obuf's first stage, whose duty on its own bench rose
to 1.006 % at ss. The time-outs follow either the wider cells or the larger C_OBUF.

Fix: none yet; both commits were reverted (3d1a675, 48acc2f). The attempt and its figures are in
doc/attempts/quad-mismatch-corners.md, section 6.
