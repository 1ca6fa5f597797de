# Whole converter: runs stop with a collapsed time step

## Symptom

Some adc_dc runs stop with "Timestep too small" (the step falls to 6.25e-21 s) at a time that depends on the
input and the corner, for example 0.52 us, 2.10 us and 0.43 us. The same deck at the same corner always stops
at the same time, and the other runs convert correctly.

## Cause

Not found. The stops moved or disappeared when the charge tolerance was changed, but not with trtol, xmu, a
round clock period or the trapezoidal method. ngspice gives no cause ("cause unrecorded").

## Fix so far

The deck runs at reltol 1e-3 with a charge tolerance of 1e-13 C, which finished every tt run and all but
three of the 32 corner runs (about 8 CPU-minutes a run). A looser 1e-12 C ran three times faster but stopped
in about a fifth of the runs. A repeat of a stopped run inside the deck does not help, because any ngspice
error voids the run for the sign-off tool. conversion_corners stays in signoff/pending until every run
finishes.
