# CMFB: output common mode 21 mV below VCM

## Symptom

In mdac_gain at tt the output common mode sat at 1.629 V during the amplify phases, against 1.650 V and the 20 mV budget. A DC operating point of the OTA alone, with the charge balance of the CMFB imposed, gives 1.649 V.

## Cause

Each phase the refreshed capacitors (62 fF) leave their vcm and vcmref switches and join cmc. The switches (1 um NMOS, 2 um PMOS) release a net charge that adds to the stored vcm - vcmref every phase, so the steady state of cmc, and with it the output common mode, moves by that charge over the switched capacitance.

## Fix

All 32 CMFB switches are now 0.5 um wide, which still settles the capacitors within a phase, and the switched capacitors were raised to 123 fF, equal to the sensing capacitors. The output common mode in mdac_gain is now within 11 mV of VCM at tt and 5 mV at ss_cold. The added load is 62 fF a side, 1.5% of the amplify load.
