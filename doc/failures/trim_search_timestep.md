# Trim search: one code stops with a collapsed time step

## Symptom

In the CI run of afea355, trim_search at tt and 25 C stopped because the run of code 1 ended with "Timestep too small" at 1.524 us, blaming node vrefp. The other fifteen codes finished. The same deck stopped at the same time when repeated, with no switch drive, strobe or decision moving at that moment (every drive was at a rail in a run saved up to the stop).

## Cause

It is the ngspice behaviour of the whole-converter runs (adc_timestep.md): a rejected step retried from a far-off solution, with the OSDI models' missing voltage limiting, until the step collapses. The deck's largest step is the 1 ns print step, where adc_dc needed 0.7 ns.

## Fix

trim_search.py reruns a code whose log shows a collapsed time step once, with the step limited to 0.5 ns, and keeps both logs. A code that stops again still fails the search. The deck itself keeps its 1 ns step, because mdac_gain runs it at every corner without a stop.
