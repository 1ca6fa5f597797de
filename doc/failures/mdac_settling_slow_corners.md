# MDAC: full-scale step settles too slowly at the slow corners

## Symptom

In the CI run of afea355, settling (0.5 mV at most, 70 ns after a 2 V residue step of bank A) was missed at ss_cold (0.508 mV) and ss_hot (0.659 mV). It was met at tt (0.033 mV) and ff_cold (0.005 mV).

## Cause

The settling is linear, not slewing. In a run of mdac_settle at ss_hot that read the output every 10 ns, the error fell from 94 mV at 30 ns after the step to 0.66 mV at 70 ns and 0.055 mV at 90 ns, a factor of 3.45 every 10 ns, which is a time constant of 8.1 ns. The output common mode stayed within 4 mV of its final value from 30 ns on. At 70 ns the loop needs about 3% more bandwidth at ss_hot.

## Attempts

| Attempt | Change | ss_cold | ss_hot |
|---|---|---|---|
| 1 | cascode biases from replicas, tail 45 times ibias (this design) | 0.508 mV | 0.659 mV |
| 2 | tail 48 times ibias (480 uA typical) | stopped, collapsed time step at 0.94 us | 0.497 mV |
| 3 | tail 45 times ibias, input pair 99 um wide instead of 66 um (same length and current) | 0.231 mV | 0.314 mV |

All three are `signoff sim signoff/rajca.toml mdac_settle` on the schematic, attempts 1 and 2 with a 1 ns step limit and attempt 3 with 0.5 ns; attempt 1 repeated with 0.5 ns gave 0.506 and 0.656 mV. Attempt 2 was not kept, because its margin at ss_hot is 0.6% and its ss_cold run did not finish, and it moves every gain and trim figure.

## Fix

Attempt 3 is kept. The wider pair runs further towards weak inversion at the same tail current, so its gm rises while the tail, the folding currents and the output swing stay as they were. The phase margin had room for the faster loop: ota_loop gave 84.4 to 92.8 degrees at the four corners (limit 60), with the DC gain 80.3 to 81.7 dB and the smallest incremental gain over the output swing 77.7 to 80.8 dB. mdac_settle then gave 0.0103 mV at tt, 0.231 at ss_cold, 0.314 at ss_hot and 0.0038 at ff_cold (`signoff sim signoff/rajca.toml mdac_settle`, schematic, 0.5 ns step limit). The gain of each bank moved with the OTA, so trim_search chose the held codes again.
