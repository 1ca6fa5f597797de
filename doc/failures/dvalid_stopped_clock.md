# Control logic: a clock stopped during DVALID holds it high

## Symptom

The logic testbench around the model, run in a scratch copy with CLK stopped while DVALID was high, reported
DVALID at 1 with the clock stopped, where a user expects a stopped clock to hold DVALID low.

## Cause

DVALID is a registered one-cycle pulse of rajca_ctrl. With no further CLK edge the register keeps the value
that it had when the clock stopped.

## Fix

Not made yet. The testbench stops the clock only in mid-conversion, and the case stands in signoff/pending
as dvalid_stopped_clock.
