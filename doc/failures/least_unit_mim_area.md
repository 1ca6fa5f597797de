# MDAC bank: the least capacitor unit is under the MIM minimum area

## Symptom

The first layout of mdac_bank passed LVS (146 devices and 35 ports) but the kit's KLayout deck reported MIM.f (minimum MIM area 1.30 um2) on the 1.14 x 1.14 um cap_cmim, which is placed 84 times (46 units and 38 dummies).

## Cause

The least unit was sized at the minimum MIM width of 1.14 um on both sides, which gives 1.2996 um2, just under the minimum area. The width rule alone was checked when it was sized.

## Fix

Not made yet. A unit of 1.14 x 1.15 um (1.311 um2) should clear the rule, and it raises the fixed eight units and the trim step by about 0.9%, which moves the residue gain by about 0.01%. The schematic, the held trim codes and the MDAC rows must change together, so it waits for the next run of trim_search with the drawn core.
