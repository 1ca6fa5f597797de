# Clock generator: no operating point at ff_cold

## Symptom

The clock_gen bench stopped at ff_cold before the transient started. Dynamic and true gmin stepping, source stepping and the transient operating point all failed, and every node voltage read nan. The same deck found its operating point at tt after source stepping.

## Cause

The delay elements use rppd resistors. With the level shifter and the clock generator alone the failure remained. With each rppd replaced by a plain resistor of the same value the operating point converged, and swapping the rppd terminals or moving it to the drain side did not help. During gmin stepping the kit resistor model warns of internal voltages above its vmax, and at ff_cold the iteration then diverged to nan. A .nodeset on the phases did not help either.

## Fix

The benches that contain the clock generator set `.option rshunt=1e12`, which puts 1 Tohm from every node to ground. This adds about 4 pA a node at 3.6 V and moves no timing figure. The operating point then converges at every corner. Any other deck that instantiates clock_gen, such as a whole-converter run, needs the same option, so it belongs in the project's spice options.

## Mismatch samples at ff_cold

With 1 Tohm, five of the 30 comp_offset samples at ff_cold (1, 9, 11, 14 and 15) still found no operating point, and gmin and source stepping failed as above. With `.option rshunt=1e9`, as the MDAC benches already use, sample 1 converged and all 30 samples at ff_cold gave a trip point (largest offset 28.75 mV, `signoff sim signoff/rajca.toml comp_offset --corner ff_cold`, schematic). The shunt adds at most 3.6 nA a node at 3.6 V, which moves an input behind its 1 kohm source by 3.6 uV, so comp_offset now uses 1 Gohm.
