# Comparator: state-dependent load on the StrongARM outputs

## Symptom

The first comparator drove a NAND set-reset latch directly from the StrongARM outputs (op, on). In comp_delay at tt it decided the wrong way at 249 mV against the 250 mV threshold, and it did so within 0.5 ns of the strobe edge.

## Cause

Each NAND input gate sees a channel that is on or off depending on the state held by the latch. The held decision therefore loads op and on unequally, by a few femtofarads against about 15 fF of node capacitance, and the comparator favours the decision that it already holds.

## Fix

An inverter now buffers each of op and on (xm13 to xm16). Both inverters are in the same state during reset, so op and on see equal loads whatever the latch holds. The latch became a cross-coupled pair with NMOS set and reset devices (xm17 to xm22), which also made both edges of q fast. The trip point now moves by 0.1 mV between a previous decision of 0 and of 1 (ss_cold), and comp_delay decides 1 mV of overdrive in both directions at every corner.
