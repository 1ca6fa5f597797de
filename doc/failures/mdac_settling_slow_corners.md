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

Both are `signoff sim signoff/rajca.toml mdac_settle` on the schematic. Attempt 2 was not kept, because its margin at ss_hot is 0.6% and its ss_cold run did not finish, and it moves every gain and trim figure. The row stays on the pending list. The next attempt is a larger input pair at the same current, or a smaller load on the OTA output, followed by a new trim search.
