# spur: the transient stalled at the first pump pulse

The spur bench's lock runs stopped at 109.85 ns, the first reference edge after release, on
"Timestep too small", at tt on the schematic cells of this issue. The node named changed from run
to run.

No cause was found in the circuit. The stall follows the solver's settings alone: it comes with a
20 ps maximum step whatever the integration method, gmin, rshunt or solver, and goes away with a
16 ps or 10 ps maximum step or with reltol at 1e-4. A 50 ps or 100 ps maximum step also ran
through but read the 50 MHz ripple of vctl 1.8 to 13 times the 10 ps value, so a long step is no
way out.

The lock runs now take the loop's 16 ps maximum step, which reads the ripple within 10 % of the
10 ps run. Setting reltol to 1e-4 took 20 times longer. The runs were scratch decks of the 0.9 V lock
point at tt on 20 Dec 2026, 15:35 to 15:45 UTC.
