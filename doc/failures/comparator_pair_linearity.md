# Comparator: input pairs compressed at the 250 mV threshold

## Symptom

With input devices of w=4u l=0.6u ng=2 and strong tails, comp_offset gave 3 to 61 mV at tt over 10 mismatch samples. All but one of the hi comparator's offsets were positive and all of the lo comparator's negative, while the same deck without mismatch gave 12 mV.

## Cause

The four-input comparator balances the input pair, driven by 250 mV at its trip point, against the reference pair, driven by the opposite 250 mV. At a width to length ratio of 6.7 the pairs were close to fully steered at that input during the integration, so a small mismatch between the pairs moved the trip point a long way, and always outwards. A run with mismatch enabled on one device group at a time (mm_ok=0 on the others) put almost all of the spread on the input devices.

## Fix

The input devices are w=3u l=3u. The ratio of one keeps a gate overdrive of about 0.9 V during the integration (gm/ID of 2.3 at 1.5 V), so each pair stays linear well beyond 250 mV, and the 9 um2 area gives 4.7 mV sigma for both pairs together. sizing/comparator.py derives both numbers. Over 30 samples the spread is now about 8 mV sigma at every corner, the systematic part 7 to 9 mV, and the largest offset 33 mV (ss_cold).
