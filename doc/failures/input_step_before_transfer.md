# MDAC bank: an input step just before the transfer is sampled reaches the output

## Symptom

On the extracted core mdac_gain measured bank B's gain as 1.9943 at its upper end point and 2.0035 at its
lower one at tt (0.285% error at the worse end, limit 0.1%), while bank A stayed at 1.9994 and 1.9991. On
the schematic bank B had 1.9998 and 2.0013. Removing bank A's own wiring capacitance from the extraction
restored bank B, and printing the output around bank B's sampling edge showed it rising by 3.5 mV within the
2 ns before the edge, while no drive of the core moved.

## Cause

The bench stepped the converter's input at the CLK edge that ends the transfer, 2.3 ns before bank B's top
plate opens. In the first drawing of the channel the inp track lay beside bank A's bsp track (35 fF) and inn
beside bsn (40 fF), so the step kicked bank A's bottom plates, and through them the output that bank B was
about to sample, with no time left for the loop to recover. The schematic has only the switches' own
junctions there.

## Fix

The channel places vrefp between bsp and inp, and vrefn between bsn and inn, which takes the coupling from
35 and 40 fF down to 7.7 and 9.1 fF, most of it in the open input switches themselves. mdac_gain steps its
input 20 ns after bank B has sampled the transfer, still while bank A does not track. With the new channel
alone bank B measured 1.9976 and 2.0013; with the later step and the OTA currents raised for settling (see
"MDAC core: the drawn core settles too slowly at ss_hot") it measures 1.9995 and 2.0000 at tt. A fast input
edge within a few nanoseconds of a transfer's sampling edge still disturbs that conversion by the
feedthrough of the open input switches.
