# MDAC benches: time step collapsed at a CLK fall at ff_cold

## Symptom

With a 1 ns maximum step, mdac_gain and mdac_settle both stopped at ff_cold with "Timestep too small" at 93.97 ns, 0.6 ns into the first falling CLK edge, with the step at 1.25e-21 s and node vrefp blamed. The other three corners finished.

## Cause

This is the ngspice 45 hazard described in the sign-off notes: a large step across a fast edge of the clock level shifter is rejected, and the retry starts from the diverged solution. The clock of 166.667 ns also put its edges at times off the 0.5 ns grid, which the comparator benches had found to set off the same stop at a source corner.

## Fix

On mdac_settle at ff_cold, each of three changes finished the run at the same settling error within 0.3 uV: a clock of 167 ns, so that every source corner lies on a 0.5 ns grid (125 CPU-seconds), a 0.5 ns maximum step (152 s), and reltol=1e-4 (243 s). With the grid alone, mdac_gain at ff_cold still stopped, at 1764.14 ns, again 0.6 ns into a CLK fall. Both benches now use the grid and the 0.5 ns maximum step. The phases are 0.17 ns longer than at 6 MHz, which leaves the settling window unchanged, because mdac_settle times its 70 ns from the step itself.
