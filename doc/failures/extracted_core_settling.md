# MDAC core: the drawn core settles too slowly at ss_hot

## Symptom

With the redrawn bank channel, mdac_settle on the extraction of the whole core (fingers merged) settled
bank A's 2 V step to 0.959 mV at ss_hot against 0.5 mV, where the schematic had reached 0.314 mV. At tt the
same extraction settled to 0.094 mV.

## Cause

The wiring adds about 114 fF to each top plate and 118 to 132 fF to each summing node of the core, which
lowers the feedback factor, and 425 to 464 fF to each output. At ss_hot, where the input pair has the least
gm, the loop's time constant grew by about 9%, enough to double the error left after 70 ns.

## Fix

Every main device of the OTA has 1.4 times its fingers at the same width a finger (tail 126 fingers,
folding sources, cascodes and sinks 63 each), so each bias voltage and saturation margin is unchanged and
every current is 1.4 times larger, with the input pair kept at 99 um. On the extraction mdac_settle then
settles to 0.225 mV at ss_hot, the phase margin at ss_hot is 74.1 degrees (84.4 before), the gain over the
swing 76.9 dB, and the power at tt 5.02 mW against 6 mW. The OTA's DC gain in the drawn core falls to
79.4 dB at ss_hot, under the 80 dB of the stretch row ota_gain.
