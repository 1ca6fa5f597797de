# MDAC benches: time step collapsed at a CLK fall at ff_cold

## Symptom

With a 1 ns maximum step, mdac_gain and mdac_settle both stopped at ff_cold with "Timestep too small" at 93.97 ns, 0.6 ns into the first falling CLK edge, with the step at 1.25e-21 s and node vrefp blamed. The other three corners finished.

## Cause

This is the ngspice 45 hazard described in the sign-off notes: a large step across a fast edge of the clock level shifter is rejected, and the retry starts from the diverged solution. Which runs stop depends on the time points, so single changes were tried on the ff_cold runs.

| Clock | Maximum step | Other | mdac_settle | mdac_gain |
|---|---|---|---|---|
| 166.667 ns, 50 ohm | 1 ns | | stopped at 93.97 ns | stopped at 93.97 ns |
| 166.667 ns, 50 ohm | 0.5 ns | | finished, 152 s | not run |
| 166.667 ns, 50 ohm | 1 ns | reltol=1e-4 | finished, 243 s | not run |
| 167 ns, 50 ohm | 1 ns | | finished, 125 s | stopped at 1764.14 ns |
| 167 ns, 50 ohm | 0.5 ns | | stopped at 1096.19 ns | stopped at 1096.19 ns |
| 167 ns, 50 ohm | 1 ns | breakpoints every 0.2 ns through each CLK edge | not run | finished, 232 s |
| 167 ns, no resistor | 1 ns | | see the corner runs | finished, 188 s |

Every stop fell 0.6 to 0.7 ns into a falling CLK edge, where the level shifter's input crosses its threshold. The 50 ohm in series with the clock source, taken from the whole-converter bench, makes a node with a time constant well under a picosecond at that input.

## Fix

The MDAC benches drive CLK straight from its source, keep every source corner on a 0.5 ns grid with a 167 ns clock, as the comparator benches do, and keep the 1 ns maximum step. The phases are 0.17 ns longer than at 6 MHz, which leaves the settling window unchanged, because mdac_settle times its 70 ns from the step itself. A stop can still come back, because the cause is in ngspice and not in the deck.
