# Known-answer cases for the strobe shift at the end of benches/adc_dc.sp. The early edges
# (p1e, p2e) and the strobe are PWL nodes of ramps of ramp_ns that toggle at the listed
# mid-swing times (ns) from the level given (0 or 1 of vdd); the differential output of the
# OTA is a PWL of (ns, V) points, and DVALID rises through 0.5 V at 850 ns. Only strobes from
# 510 ns to DVALID count.
ramp_ns = 0.4
vdd = 3.3
dvalid_ns = 850.0

# three phase ends within the conversion, and two strobes outside it that move the output by
# 500 mV; the shifts are 10 mV (595.0 to 596.5 ns), 12 mV (680.0 to 681.2) and 0.4 mV
[nominal.nodes]
p1e = [1, 430.0, 470.0, 595.0, 640.0, 765.0, 800.0, 860.0]
p2e = [0, 520.0, 680.0, 720.0]
strobe = [0, 431.5, 440.0, 596.5, 610.0, 681.2, 690.0, 766.8, 780.0, 861.5, 870.0]

[nominal]
vd = [[0, 0], [430.5, 0], [431.0, 0.5], [435, 0.5], [436, 0], [560, 0], [561, 0.2],
      [595.5, 0.2], [596.0, 0.19], [600, 0.19], [601, -0.4], [680.2, -0.4], [681.0, -0.388],
      [690, -0.388], [691, 0.05], [765.5, 0.05], [766.5, 0.0504], [800, 0.0504], [801, 0],
      [860.5, 0], [861.0, 0.5], [870, 0.5]]

[nominal.expect]
strobe_shift_mv = 12.0
strobe_pairs = 3

# the strobe of the second phase end rises 1 ns before its early edge
[swapped.nodes]
strobe = [0, 431.5, 440.0, 596.5, 610.0, 679.0, 690.0, 766.8, 780.0, 861.5, 870.0]

[swapped.expect]
strobe_shift_mv = "failed"

# the early edge of the second phase end never comes
[missing.nodes]
p2e = [0, 520.0]

[missing.expect]
strobe_shift_mv = "failed"
