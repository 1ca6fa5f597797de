# Benches: time step too small at a strobe edge

## Symptom

comp_delay stopped with "Timestep too small" at 133.33 ns, at the second rising edge of a pulse() strobe with an 83.33 ns period, and a trial deck stopped the same way at a PWL corner at 88.33 ns. The trouble node was a supply branch, and the step had fallen to 2.5e-23 s.

## Cause

The failure followed the breakpoint time and not the circuit. Moving the same edge to 83.5 ns of period let the run finish with the same waveforms. It appears to come from ngspice's breakpoint handling at times that are not round multiples of the print step.

## Fix

Every source corner in the comparator benches lies on a 0.5 ns grid (strobes at 5, 88.5, 172, 255.5, 339 and 422.5 ns). The phase in the benches is therefore 83.5 ns, not 83.33 ns.

## Run time

The first comp_offset took 57 s a sample, because a print step of 20 ps also capped the internal step at 20 ps through the quiet reset phases. A print step of 0.5 ns leaves the step to the truncation-error control and takes 12 s a sample. Trip points moved by at most the 0.5 mV resolution of the bisection, and a run at 0.2 ns agreed with both.
