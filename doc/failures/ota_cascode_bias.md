# OTA: gain lost at full swing when hot

## Symptom

With the real bias, ladder and comparators around it, ota_loop at ss_hot gave 79.2 dB of incremental gain at balance but 61.8 dB with the differential output held at plus or minus 1.0 V (77.0 dB at 0.5 V). The 72 dB needed over the whole swing was met only near balance.

## Cause

The cascode gate levels came from single diodes (xmb6, xmb8) running at many times the current density of the devices that they bias, so their voltage moved with temperature and process unlike the saturation voltage that it had to cover. At ss_hot the sinks sat at 0.82 V against a saturation voltage of 0.24 V and the folding sources at 0.59 V against 0.26 V. At an output of 2.145 V this left 0.27 V across the PMOS cascode, whose output conductance rose from 6 uS to 114 uS.

## Fix

Each cascode level now comes from a replica of the stack that it biases at 10 uA. The replica of the lower device (xmb6 for the folding sources, xmb9 for the sinks) has the gate voltage of the devices it copies and is 1.25 times wider than its share, so it runs just out of saturation and its drain follows its own saturation voltage. A narrow replica of the cascode (one sixth of its share on the PMOS side, one tenth on the NMOS side) sits on top as a diode and adds the margin. The folding sources and PMOS cascodes are about twice as wide as before, because at 3.0 V the PMOS stack has only 0.85 V under a 2.15 V output.

A first replica with a 1.5 times wider lower device and a cascode replica of one quarter of its share held the lower devices only 60 to 70 mV above saturation. Their output conductance is still several times its flat value there, and the gain at balance fell to 71.7 dB at ss_hot. With the PMOS devices 1.5 times wider the four corners passed (75.4 dB at ss_hot), but the crossing at ss and 125 C with fast resistors, where the bias gives 1.58 times its typical current, read 71.0 dB. Twice the width gives 73.9 dB there.

At ss_hot the folding sources now sit at 0.35 V against a saturation voltage of 0.21 V, the sinks at 0.53 V against 0.24 V, and the PMOS cascode keeps 0.51 V at the top of the swing. The smallest gain over the swing is 76.7 dB at ss_hot and at least 78.7 dB at the other three corners. In a supply ramp from 0 V over 1 us, with the bias cell feeding the OTA, the supply current is within 2% of its final value 2 us after the ramp begins and within 0.1% at 5 us at each corner, and the cascode levels reach their operating-point values.

The wider controlled half (xm5, xm6) doubles the gate load on cmc to about 1.1 pF, so the switched-capacitor CMFB takes longer to bring the output common mode up from the operating point, where mdac_gain starts it near 0 V. At ss_hot the common mode in mdac_gain reads 1.473 V at the first sampled level (498 ns) against 1.535 V with the earlier OTA, and both are within 20 mV of VCM from 831 ns on. The levels that mdac_gain takes before then carry this settling, so its gain rows at ss_hot depend on the length of its CMFB pre-roll. The CMFB loop margin is unchanged at about 85 degrees.
