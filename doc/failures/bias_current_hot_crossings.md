# Bias: live current above 1.4 times typical at the hot crossings

## Symptom

`make crossings` on the schematic of d17f882 put the live current of the bias at 15.07 uA at ff_hot, 14.80 uA at ff_hot_low and 15.75 uA at ss_hot_fast_rc, above the 14 uA of bias_live_current (0.6 to 1.4 times 10 uA). At the four signed-off corners it lies between 7.49 and 11.15 uA, and at the cold crossings between 7.33 and 9.89 uA.

## Cause

The constant-gm current follows 1/(mobility R^2). At 125 C the mobility is low, and the fast resistor corners (bcs) lower the rppd resistor, so both raise the current together. The spread over all ten corners is 7.33 to 15.75 uA, a ratio of 2.15, which fits the window's ratio of 2.33 only if the typical current is lowered to about 8.5 uA.

## Status

Not fixed. Lowering every current by 15% would also lower the OTA's gm at ss_hot, where settling has 0.31 mV of its 0.5 mV used, so it needs its own settling and trim runs. At the hot crossings the converter itself is unaffected: settling is 0.008 mV or less, the phase margin 76 degrees or more, and the 16 conversions of make crossings-converter (ff_hot_low and ss_hot_fast_rc) are within 0.48 LSB, with 5.06 mW at most. The crossings row of signoff/pending names it.
