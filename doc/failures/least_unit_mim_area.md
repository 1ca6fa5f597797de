# MDAC bank: the least capacitor unit is under the MIM minimum area

## Symptom

The first layout of mdac_bank passed LVS (146 devices and 35 ports) but the kit's KLayout deck reported MIM.f (minimum MIM area 1.30 um2) on the 1.14 x 1.14 um cap_cmim, which is placed 84 times (46 units and 38 dummies).

## Cause

The least unit was sized at the minimum MIM width of 1.14 um on both sides, which gives 1.2996 um2, just under the minimum area. The width rule alone was checked when it was sized.

## Fix

The least unit is 1.14 x 1.15 um (1.311 um2) in spice/mdac_bank.sp and in the drawing. The drawn core is
clean in the kit's KLayout deck (signoff/mdac_core.toml, CI of 6f0af01), and trim_search on its extraction
at tt, 25 C chose the held codes 8 and 7 again.
