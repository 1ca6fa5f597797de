# Benches: every analysis ran twice

## Symptom

adc_dc, mdac_gain and mdac_settle printed "Total analysis time" twice, and the second figure was twice the
first.

## Cause

In batch mode ngspice runs the netlist's .tran after the .control block, so a deck that also calls `run`
inside .control simulates twice.

## Fix

These decks start the analysis with a `tran` command inside .control and carry no .tran line. The whole
converter run became half as long.
