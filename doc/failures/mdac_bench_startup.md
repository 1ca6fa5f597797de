# MDAC benches: output common mode at the rail after the operating point

## Symptom

The first mdac_gain deck with the real bias, ladder, comparators and clock path started its sequences two cycles after the operating point. At tt the first transfer of 0.5 V read 0.161 V, bank B's output after it was -0.469 V instead of 0, and the two later sequences gave end-point gains 0.17% apart between the banks. The operating point itself failed until every node was given 1 Gohm of leakage, as in the whole-converter bench.

## Cause

The switched-capacitor CMFB has no DC path to cmc, so the operating point leaves cmc near 0 V (held only by the leakage) and the OTA output common mode at 3.27 V. The CMFB brings cmc to its 2.42 V in about 400 ns, and the output common mode then takes until about 1.2 us to come down to VCM. While it is high, every switch to VCM dumps charge into the ladder's VCM tap, which rose to 2.35 V. A forced cmc (.ic at the tt value) did not help, because a cmc error of a few millivolts still drives the open common-mode loop to the rail at the operating point, and both starts reached the same state at the same time.

## Fix

Both MDAC benches hold bank A in track for six cycles from the operating point, as long as the output common mode and VCM take to recover, and start their sequences after that, much as a conversion tracks for seven cycles. The pre-roll is 1 us of the 2.3 us of mdac_gain and of the 1.8 us of mdac_settle. To pay for it, both decks use the whole-converter bench's rshunt, reltol and chgtol, with KLU and a 1 ns maximum step. The first deck took 7.9 CPU-minutes for 1.28 us at reltol=1e-4 and a 0.5 ns step, and mdac_gain now takes 3.8 CPU-minutes for 2.28 us at tt, with the breakpoints of the time-step note.
