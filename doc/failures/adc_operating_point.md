# Whole converter: operating point did not converge

## Symptom

adc_dc stopped before the first time step with "Transient op failed, timestep too small", after gmin and
source stepping had failed. Every block converged in its own bench.

## Cause

Replacing one block at a time by an empty subcircuit showed that the MDAC banks were needed for the failure.
In the state that Newton reaches first, the mode latches of switch_ctrl hold no defined value, every bank
switch is open, and the capacitor plates between them are tied to the rest of the circuit only through
switch junctions. The kit's PSP and r3_cmc models, loaded through OSDI, add no gmin across those junctions.

## Fix

adc_dc sets `.option rshunt=1e9`, 1 Gohm from every node to ground. On a sampled top plate at 1.65 V it draws
1.65 nA, which moves 2.6 pF by 0.05 mV in a phase, equally on both sides, so the differential residue is not
affected. Node sets on the latches alone did not help, and a shunt of 1e11 or 1e12 ohm did not converge.
