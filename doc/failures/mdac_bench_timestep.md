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
| 167 ns, no resistor | 1 ns | | finished; stopped at 1100.54 ns at tt | finished, 188 s; stopped at 1100.54 ns at tt |
| 167 ns, no resistor | 1 ns | breakpoints every 0.25 ns for 8 ns after each CLK edge | finished at tt, 190 s | not run |
| 166.667 ns, 50 ohm | 1 ns | breakpoints as above | finished, 199 s | not run |

Every stop fell within 5 ns of a falling CLK edge, 0.6 to 0.7 ns in where the level shifter's input crosses its threshold, or about 5 ns in where clock_gen moves the phases. Each change of the deck moved the stops to other runs rather than removing them, so the time points, not any one circuit node, decide which run stops.

## Fix

A breakpoint-only PWL source (vbreak, on a 1 Mohm load) repeats every clock period and puts a breakpoint every 0.25 ns for 8 ns after each CLK edge, so that no step crosses the edges of the level shifters and clock_gen. It finished both runs that had stopped with the 1 ns maximum step. The benches keep every source corner on a 0.5 ns grid with a 167 ns clock, as the comparator benches do, and feed CLK through 50 ohm as adc_dc does. The phases are 0.17 ns longer than at 6 MHz, which leaves the settling window unchanged, because mdac_settle times its 70 ns from the step itself. The breakpoints raise the time points from about 1700 to about 3000 a microsecond, and the CPU time by about half. A stop can still come back, because the cause is in ngspice and not in the deck.
