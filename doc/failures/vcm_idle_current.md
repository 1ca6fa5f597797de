# Whole converter: VCM pulled up while the OTA idles

## Symptom

The first whole-converter runs converted correctly at tt, but VCM, the middle tap of the reference ladder, sat
at 3.1 V after the operating point and fell only slowly, to 2.1 V at the transfer phase and 1.76 V at the end
of the run. The OTA outputs and top plates followed it, far from their 1.65 V design point.

## Cause

In idle the OTA outputs were switched onto VCM and the CMFB output was held on its replica level, so the CMFB
loop was open and any imbalance of the output stage (up to about 225 uA) flowed through the idle switches into
the ladder tap, whose source resistance is about 31 kohm. The MDAC benches drive VCM from an ideal source, so
they could not show it.

## Fix

The idle switches short the two OTA outputs to each other instead, which still starts the transfer phase
from zero differential, and the CMFB keeps the common mode while the OTA idles. The summing nodes are still
held on VCM, which draws only gate current. mdac_gain now runs two clock cycles of track and idle before its
first level, because the CMFB needs them to settle from the operating point (the converter itself tracks for
seven cycles).
