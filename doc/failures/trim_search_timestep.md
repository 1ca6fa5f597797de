# Trim search: one code stops with a collapsed time step

## Symptom

In the CI run of afea355, trim_search at tt and 25 C stopped because the run of code 1 ended with "Timestep too small" at 1.524 us, blaming node vrefp. The other fifteen codes finished. The same deck stopped at the same time when repeated, with no switch drive, strobe or decision moving at that moment (every drive was at a rail in a run saved up to the stop).

## Cause

It is the ngspice behaviour of the whole-converter runs (adc_timestep.md): a rejected step retried from a far-off solution, with the OSDI models' missing voltage limiting, until the step collapses. The deck's largest step is the 1 ns print step, where adc_dc needed 0.7 ns.

## Fix

The first fix reran a code whose log showed a collapsed time step once, with the step limited to 0.5 ns. With the held trim 8/7 chosen by that search, mdac_gain and mdac_settle then stopped at ff_cold at 0.27 us the same way, so the 0.5 ns limit moved into the mdac_gain and mdac_settle decks themselves, as in adc_dc, and the rerun was taken out of trim_search.py. With it, all sixteen codes of trim_search at tt and 25 C finished and chose 8/7 again, and mdac_gain and mdac_settle finished at all four corners (`signoff sim signoff/rajca.toml trim_search --corner tt`, `mdac_gain` and `mdac_settle` at tt, ss_cold, ss_hot and ff_cold, schematic). A pad capacitance of 1 pF on each reference pin, tried first on the stopped ff_cold run of mdac_gain, still stopped at 0.27 us, and reltol 1e-4 finished it at 5416 time points per simulated microsecond against 4180 with the 0.5 ns limit.

## Mismatch samples on the drawn core

make trim-mismatch at b4e9d64 (the MDAC core as extracted, 30 fixed-seed samples at tt) stopped one sample the same way: sample 12's first mdac_gain run, at the held codes 8 and 7, collapsed its time step at 0.94 us, with the node vrefp blamed. The other 29 samples finished. Nothing was changed, because the stop is the same simulator behaviour and a rerun inside the bench would hide it; the record keeps the stopped sample and the pending list names it.
