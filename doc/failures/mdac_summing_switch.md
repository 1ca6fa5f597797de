# MDAC: residue gain low by 0.2 to 0.35%

## Symptom

The first mdac_gain run at tt, with both held codes at 8, gave a gain of 1.99567 for bank A and 1.99306 for bank B. The OTA input was within 64 uV of balance at the end of each amplify phase, which accounts for only 0.02%, and the output had settled to 10 uV.

## Cause

The summing-node switches (sum) opened on the normal phase edge, together with the bottom-plate switches of the same bank. The bottom-plate switches release a charge that depends on the output voltage, and while sum was still closing it reached the OTA input node through the bank capacitors. After the edge the input node held a differential error of 7.8 mV for a transfer output of 0.2 V. The next bank to amplify shares this charge with its own top plates, so the error scales with the signal and shows as a gain error. Bank B suffers more because it follows the transfer phase, where all of bank A's capacitors couple the charge.

## Fix

The benches drive a_sum and b_sum from the early phases, so the summing nodes open 1.5 ns before the bottom plates, at the same time as the sampling bank's top plates. The OTA is then open-loop for the last 1.5 ns of the phase, but its input is balanced to within the DC error and the output does not move before the sample is taken. The residual differential voltage left on the input node fell to 65 uV, and mdac_gain gives 1.99960 for both banks at tt (0.02% from two, which is the finite OTA gain).

The switch drives must follow this order: a_sum from xfer2 and conv2 with p2e, and b_sum from conv1 with p1e.
