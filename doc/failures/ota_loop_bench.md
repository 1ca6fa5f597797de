# ota_loop: operating point and false common-mode margin

## Operating point

The first deck set the DC level of cmc with a behavioural source, cmc = vcmref + vocm - vcm, through a 1 GH inductor. This is the charge balance of the switched-capacitor CMFB, but with the cmfb cell connected the operating point failed in every stepping method and fell back to a transient operating point that had not settled (the summing nodes sat 36 mV away from the outputs that they were tied to). Two linear VCVSs in series give the same DC equation, and with them the operating point converges by gmin stepping at every corner.

## Common-mode margin

Tian's method needs a voltage injection and a current injection at the same break. To keep both results in one plot, the bench holds four copies of the circuit, one for each injection. With the references shared, the 1 A injected into the outputs of one copy flowed through the 10 ohm feed of vcm and moved the summing nodes of the other copies by volts. The common-mode loop read 12 degrees at 20 MHz. Each copy now has its own supplies and references, and the common-mode margin reads 90 degrees at tt. The method was checked against a gm-C loop with a known gain, which it reproduces to 0.01% above 10 kHz.
