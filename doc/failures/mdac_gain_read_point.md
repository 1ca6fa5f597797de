# mdac_gain: gain moved with the read point by 0.7%

## Symptom

With the residues read where the sampling bank's top-plate drive crossed half of AVDD, mdac_gain gave gains of 2.0015 to 2.0023 for both banks at tt. Reading the same waveforms 0.3 ns earlier gave 1.994 to 2.008, and the transfer of 1.0 V read 0.9974 to 0.9988.

## Cause

The amplifying bank's summing switches open on the same early edge as the sampling bank's top plates. Their charge kicks the open-loop OTA, and the output moved by 1.3 mV within the 0.5 ns of the top-plate edge, so a read on the edge depended on where in the edge it fell, and on the output level through the OTA's drive.

## Fix

Each residue is now read 2 ns before its top-plate edge is found, where the output has settled and no switch has moved. The same tt waveforms then give 2.0005 and 2.0004 for bank A and 1.9984 and 1.9994 for bank B, and the transfers read 0.49995 and 0.99971 V. The part of the kick that the sampling bank keeps is counted in the gain of the bank that amplifies it next, which is the gain that the conversion sees.
