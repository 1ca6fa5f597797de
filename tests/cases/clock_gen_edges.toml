# Known-answer cases for the measurements of benches/clock_gen.sp. Each node is a PWL of
# ramps of ramp_ns, and toggles at the listed mid-swing times (ns) from the level given (0 or
# 1, of vdd or of dvdd for the nodes on dvdd), so a 10% or 90% crossing lies 0.16 ns from the
# mid-swing time. The answers follow from the times by hand; see the comments.
ramp_ns = 0.4
vdd = 3.3
dvdd = 1.2
on_dvdd = ["clk_pin", "dh", "dl"]

# CLK pin edges at 10.5, 93.8 and 177.2 ns, as the bench drives them
[nominal.nodes]
clk_pin = [0, 10.5, 93.8, 177.2]
clk = [0, 11.5, 94.8, 178.4]
p1e = [0, 16.0, 95.5, 183.0]
p1 = [0, 16.0, 97.0, 183.0]
p2e = [1, 12.0, 99.5, 179.0]
p2 = [1, 13.5, 99.5, 180.6]
strobe = [0, 13.0, 20.0, 96.8, 103.0, 180.5, 186.9]
# early edge of phase 1: a_top and b_sum open, 50 ps apart
a_top = [1, 96.5]
a_top_b = [0, 96.5]
b_sum = [0, 17.0, 96.45]
b_sum_b = [1, 17.0, 96.45]
# early edge of phase 2: b_top and a_sum open, 80 ps apart
b_top = [1, 180.1]
b_top_b = [0, 180.1]
a_sum = [0, 100.5, 180.02]
a_sum_b = [1, 100.5, 180.02]
# main edge of phase 1: a_cso leaves its rail at 97.6 ns, a_cso_b at 97.7, b_dp at 98.0
a_cso = [1, 97.76]
a_cso_b = [0, 97.86]
b_dp = [0, 17.5, 98.16]
b_dp_b = [1, 17.5, 98.16]
# main edge of phase 2: b_cso at 181.2 ns, b_cso_b at 181.3, a_dn at 181.5
b_cso = [0, 100.0, 181.36]
b_cso_b = [1, 100.0, 181.46]
a_dn = [0, 101.2, 181.66]
a_dn_b = [1, 101.2, 181.66]
# decisions at switch_ctrl, and the dac terms of the next phase
qh = [0, 14.0, 97.8, 181.7]
ql = [0, 14.1, 97.9, 181.5]
"xsc.c2p2" = [1, 13.8, 100.2, 180.8]
"xsc.c1p1" = [0, 16.3, 97.3, 183.4]
# decisions on dvdd: high, low, high
dh = [0, 14.5, 98.0, 181.8]
dl = [0, 14.6, 97.9, 181.9]

[nominal.expect]
gap_ns = 2.4             # 183.0 - 180.6
gap_max_ns = 2.5         # 99.5 - 97.0
early_ns = 1.5           # 97.0 - 95.5
early_max_ns = 1.6       # 180.6 - 179.0
ls_delay_ns = 1.2        # 178.4 - 177.2
strobe_ns = 3.0          # 96.8 - 93.8
strobe_width_ns = 6.2    # 103.0 - 96.8
close_ns = 1.86          # a_dn at 90% (101.36) - p2 (99.5)
window_ns = 78.74        # b_top (180.1) - a_dn at 90% (101.36)
strobe_after_ns = 0.3    # 96.8 - a_top (96.5)
strobe_lead_ns = 0.7     # b_cso at 90% (181.2) - 180.5
decide_ns = 1.2          # qh (181.7) - 180.5
decide_lead_ns = 1.7     # c1p1 (183.4) - qh (181.7)
hold_ns = 4.1            # dl (97.9) - 93.8
skew_ns = 0.05           # a_top (96.5) - b_sum (96.45)
skew_2_ns = 0.08         # b_top (180.1) - a_sum (180.02)
decision_errors = 0
power_uw = 660.0         # 0.1 mA from each of vavdd_cg and vavdd_sc at 3.3 V
ls_power_uw = 45.0       # 10 uA at 3.3 V and 10 uA at 1.2 V

# the strobe of phase 1 rises after the main edge has moved a_cso
[swapped.nodes]
strobe = [0, 13.0, 20.0, 97.9, 103.0, 180.5, 186.9]

[swapped.expect]
strobe_lead_ns = -0.3    # a_cso at 90% (97.6) - 97.9
strobe_after_ns = 0.4    # phase 2: 180.5 - 180.1
strobe_ns = 3.3          # 180.5 - 177.2
strobe_width_ns = 5.1    # 103.0 - 97.9
decision_errors = 0

# dl never rises for the decision after 177.2 ns
[missing.nodes]
dl = [0, 14.6, 97.9]

[missing.expect]
hold_ns = "failed"
decision_errors = 1
