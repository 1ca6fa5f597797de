# Switch control: mode change while the old phase is still high

## Symptom

In the switch_ctrl bench at ff_cold the transfer-phase drive a_cso closed 2.1 ns before its phase started, and b_sum and a_dp pulsed to the full supply for about 1.5 ns at the end of the phase before the one that they belong to. The decoded levels in the middle of every phase were all correct, so only a check between phases showed it.

## Cause

The logic changes a mode on the CLK edge half a cycle before the phase that the mode qualifies, which is the edge that ends the previous phase of the same kind. That phase is still high for the level shifter delay and the early-edge time after the edge (about 2.4 ns at ff_cold, 4.6 ns at ss_hot), while the new mode arrives through its own level shifter about 1 ns after the edge. A product such as conv1 and p1 is therefore true for a moment at the end of the old phase 1. In tracking phase 7.1 the same race would open the input switch at the same time as the top plate, and lose the bottom-plate sampling.

## Fix

Each mode passes a latch in switch_ctrl that is transparent only while the other phase is high (track1 and conv1 while p2 is high, track2, xfer2 and conv2 while p1 is high). A new mode now reaches the gates after the old phase has ended and at least one gap before its own phase starts. The latches use p1_b and p2_b, which switch_ctrl did not need before.

## Runs

The bench gained a glitch figure, the largest level of a_cso, b_sum and a_dp in the three windows where a mode changes while a phase that it does not qualify is still high, as a share of the supply.

| Netlist | Corner | glitch_pct | a_cso closure from p2 |
|---|---|---|---|
| without latches | ff_cold | 100.8 | -2.11 ns |
| with latches | ff_cold | 0.04 | 0.95 ns |

With the latches the bench reports no decoding error at tt, ss_cold, ss_hot and ff_cold.
