# Clock generator: no operating point at ff_cold

## Symptom

The clock_gen bench stopped at ff_cold before the transient started. Dynamic and true gmin stepping, source stepping and the transient operating point all failed, and every node voltage read nan. The same deck found its operating point at tt after source stepping.

## Cause

The delay elements use rppd resistors. With the level shifter and the clock generator alone the failure remained. With each rppd replaced by a plain resistor of the same value the operating point converged, and swapping the rppd terminals or moving it to the drain side did not help. During gmin stepping the kit resistor model warns of internal voltages above its vmax, and at ff_cold the iteration then diverged to nan. A .nodeset on the phases did not help either.

## Fix

The benches that contain the clock generator set `.option rshunt=1e12`, which puts 1 Tohm from every node to ground. This adds about 4 pA a node at 3.6 V and moves no timing figure. The operating point then converges at every corner. Any other deck that instantiates clock_gen, such as a whole-converter run, needs the same option, so it belongs in the project's spice options.
