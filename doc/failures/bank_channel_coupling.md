# MDAC bank: channel tracks couple the output into the summing node

## Symptom

The first extraction of the drawn banks, simulated in mdac_settle in place of their schematic at ss_hot,
moved the held residue from -1.001 to -0.907 V and left a settling error of 4.23 mV against 0.5 mV
(schematic: 0.314 mV). At tt the figures were 4.74 mV and a step of 1.823 V instead of 2 V.

## Cause

Every channel track of the bank ran over the whole 222 um width of the bank at 0.3 um spacing, in the order
in which the switches named their nets, so outp lay beside sump and outn beside sumn. Each pair coupled
34 fF, which adds to the 1.3 pF of Cf and lowers the residue gain by about 3%, far outside the trim range.
bfn coupled 47 fF to topn (15 fF on the p side), sump 34 fF to vrefp and inn 35 fF to tb3p. Runs with
some couplings removed from the extracted netlist showed the share of each: without the output to summing
couplings the step was right (1.999 V) but the error stayed at 3.6 mV; with every coupling of the bank
moved to ground the error at tt was 0.149 mV, and with none 0.038 mV.

## Fix

The channel was redrawn: each track spans only its connections, the summing and top plate tracks sit above
the others between vss shields at 1.4 um pitch, the sum and top switches stand nearest the ports, and each
capacitor row keeps its bottom plate buses on the side away from its top plate bus. Per bank the output to
summing coupling fell to 0.16 fF, bf to top to 7.9 and 8.2 fF (about 6 fF of it the units' own fringe),
and the totals on topp and sump to 114 and 28 fF. mdac_settle on the new extraction at tt settles to
0.094 mV with a step of 1.997 V.
