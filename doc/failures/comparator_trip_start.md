# Comparator: trip point from a fresh operating point

## Symptom

comp_delay found the trip point by bisection with one strobe after the operating point and then applied 1 mV of overdrive. At ss_cold and ff_cold the comparator did not change its decision at -1 mV.

## Cause

At the operating point the tail nodes (ta, tb) sit close to the input voltage, charged by leakage with nothing to oppose it. In operation they are pulled to ground by each strobe and recover only by subthreshold current during the reset, reaching about 1 V one phase later. The different starting point changes the kickback and the integration, and moved the trip point by about 4 mV at ss_cold (291.0 mV fresh, 287.4 mV one phase after a previous decision, with both comparators on one input fed through 1 kohm as in comp_delay).

## Fix

Every bisection step in comp_offset and comp_delay now strobes twice, one phase apart (5 ns and 88.5 ns), and judges the second decision. The trip points after a 0 and after a 1 differ by 0.1 mV, so the first strobe needs no particular input.
