# Clock generator: early edge and strobe outside their budgets at the corners

## Symptom

The first clock generator set the early edge with an inverter chain and an rppd delay whose gate capacitor was twice the present one, fed from the p1e_b driver. The clock_gen bench gave the following figures, against an early edge of 1 to 2 ns, a strobe at least 3 ns after the CLK edge and a strobe at least 5 ns wide.

| Corner | early_ns | gap_ns | strobe_ns | strobe_width_ns |
|---|---|---|---|---|
| tt | 1.71 | 3.07 | 3.85 | 5.39 |
| ss_hot | 2.27 | past the end of the run | 5.54 | 6.88 |
| ff_cold | 1.39 | 2.55 | 2.95 | 4.40 |

## Cause

The HV gates are 2.2 times slower at ss_hot than at ff_cold, while the budgets of the early edge and the gap allow a ratio of 2. About half of the early edge was gate delay that the p1e path did not share, namely the phase drivers after the delay element and a slow restoring inverter driving a large load. The strobe delay was too short at ff_cold, and its release too short to keep the pulse at 5 ns there.

## Fix

- The delay elements discharge a small gate capacitor through a long rppd resistor. The resistor is slow at the slow corners while the thicker oxide lowers the gate capacitance, so their product moves by about 15% between corners.
- The early element starts from the first inverter after the set gate, and p1e and p1 then pass the same two drivers, so only the element itself sets the lead.
- The non-overlap element starts from the internal node of the early element, which removes two drivers from the gap path.
- The strobe node has 2 um gate capacitors and rppd legs of 30 um (rising strobe) and 200 um (release).

| Corner | early_ns | gap_ns | strobe_ns | strobe_width_ns |
|---|---|---|---|---|
| tt | 1.45 | 2.71 | 4.48 | 6.54 |
| ss_cold | 1.52 | 2.81 | 4.90 | 7.26 |
| ss_hot | 1.87 | 3.31 | 6.41 | 8.18 |
| ff_cold | 1.21 | 2.37 | 3.47 | 5.42 |
