# ota_loop: operating point and false common-mode margin

## Operating point

The first deck set the DC level of cmc with a behavioural source, cmc = vcmref + vocm - vcm, through a 1 GH inductor. This is the charge balance of the switched-capacitor CMFB, but with the cmfb cell connected the operating point failed in every stepping method and fell back to a transient operating point that had not settled (the summing nodes sat 36 mV away from the outputs that they were tied to). Two linear VCVSs in series give the same DC equation, and with them the operating point converges by gmin stepping at every corner.

## Common-mode margin

Tian's method needs a voltage injection and a current injection at the same break. To keep both results in one plot, the bench holds four copies of the circuit, one for each injection. With the references shared, the 1 A injected into the outputs of one copy flowed through the 10 ohm feed of vcm and moved the summing nodes of the other copies by volts. The common-mode loop read 12 degrees at 20 MHz. Each copy now has its own supplies and references, and the common-mode margin reads 90 degrees at tt. The method was checked against a gm-C loop with a known gain, which it reproduces to 0.01% above 10 kHz.

## Gain over the swing

The swing gain was first taken by stepping the output level with alterparam, an operating point and an AC run at each level. The level read from the operating point was gone by the time the AC result came, because a vector made with let belongs to the plot that was current when it was made, and ngspice reported no such variable. Five more copies of the circuit now hold the differential output at -1, -0.5, 0, 0.5 and 1 V through DC sources in series with the 1 GH feedback paths, which keeps the summing nodes at VCM. The levels are checked once on the operating point and the gains are read from the two AC runs that give the margins. The running minimum is kept in a shell variable (set), and each gain is preset to 0 before it is computed, because a let that fails leaves the old vector in place and would otherwise pass on the previous copy's value.
