clock path from the CLK pin through the level shifter, clock generator and switch control

vavdd_ls avdd_ls 0 {vdd}
vavdd_cg avdd_cg 0 {vdd}
vavdd_sc avdd_sc 0 {vdd}
vdvdd dvdd 0 {dvdd}

* 6 MHz clock at the pin, 50% duty between mid-swing points
vclk clk_source 0 pulse(0 {dvdd} 10n 1n 1n 82.333n 166.667n)
rclk clk_source clk_pin 100

xls clk_pin clk clk_b avdd_ls dvdd 0 level_shifter
xcg clk p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b strobe avdd_cg 0 clock_gen

* estimate: two comparator strobe inputs of about 20 fF each
cstrobe strobe 0 40f

* estimate: cmfb switch gates on the plain phases
ccmfb_p1 p1 0 30f
ccmfb_p1_b p1_b 0 30f
ccmfb_p2 p2 0 30f
ccmfb_p2_b p2_b 0 30f

* estimate: phase wires from the clock generator across the mdac
cw_clk clk 0 10f
cw_p1 p1 0 40f
cw_p1_b p1_b 0 40f
cw_p1e p1e 0 40f
cw_p2 p2 0 40f
cw_p2_b p2_b 0 40f
cw_p2e p2e 0 40f
cw_strobe strobe 0 20f

* converting with D = +1, the mode that switches the most drives
vtrack1 track1 0 0
vtrack2 track2 0 0
vxfer2 xfer2 0 0
vconv1 conv1 0 {vdd}
vconv2 conv2 0 {vdd}
vqh qh 0 {vdd}
vql ql 0 {vdd}

xsc p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b
+ track1 track2 xfer2 conv1 conv2 qh ql
+ a_in a_in_b a_top a_top_b a_cso a_cso_b a_cfo a_cfo_b a_sum a_sum_b a_dp a_dp_b a_dz a_dz_b a_dn a_dn_b
+ b_top b_top_b b_cso b_cso_b b_cfo b_cfo_b b_sum b_sum_b b_dp b_dp_b b_dz b_dz_b b_dn b_dn_b
+ idle idle_b avdd_sc 0 switch_ctrl

* estimate: transmission gates and wire on every drive, until the mdac reports its own
cg_a_in a_in 0 150f
cg_a_in_b a_in_b 0 150f
cg_a_top a_top 0 150f
cg_a_top_b a_top_b 0 150f
cg_a_cso a_cso 0 150f
cg_a_cso_b a_cso_b 0 150f
cg_a_cfo a_cfo 0 150f
cg_a_cfo_b a_cfo_b 0 150f
cg_a_sum a_sum 0 150f
cg_a_sum_b a_sum_b 0 150f
cg_a_dp a_dp 0 150f
cg_a_dp_b a_dp_b 0 150f
cg_a_dz a_dz 0 150f
cg_a_dz_b a_dz_b 0 150f
cg_a_dn a_dn 0 150f
cg_a_dn_b a_dn_b 0 150f
cg_b_top b_top 0 150f
cg_b_top_b b_top_b 0 150f
cg_b_cso b_cso 0 150f
cg_b_cso_b b_cso_b 0 150f
cg_b_cfo b_cfo 0 150f
cg_b_cfo_b b_cfo_b 0 150f
cg_b_sum b_sum 0 150f
cg_b_sum_b b_sum_b 0 150f
cg_b_dp b_dp 0 150f
cg_b_dp_b b_dp_b 0 150f
cg_b_dz b_dz 0 150f
cg_b_dz_b b_dz_b 0 150f
cg_b_dn b_dn 0 150f
cg_b_dn_b b_dn_b 0 150f
cg_idle idle 0 150f
cg_idle_b idle_b 0 150f

* the shunt lets the operating point converge at ff_cold, and the looser reltol moves no
* timing figure by more than 20 ps
.option rshunt=1e12 reltol=1e-3
.tran 0.5n 220n

* CLK rises at 10.5 ns and 177.2 ns and falls at 93.8 ns
.meas tran gap_12 trig v(p1) val={vdd/2} fall=1 td=50n targ v(p2) val={vdd/2} rise=1 td=50n
.meas tran gap_21 trig v(p2) val={vdd/2} fall=1 td=150n targ v(p1) val={vdd/2} rise=1 td=150n
.meas tran early_1 trig v(p1e) val={vdd/2} fall=1 td=50n targ v(p1) val={vdd/2} fall=1 td=50n
.meas tran early_2 trig v(p2e) val={vdd/2} fall=1 td=150n targ v(p2) val={vdd/2} fall=1 td=150n
.meas tran strobe_f trig v(clk_pin) val={dvdd/2} fall=1 td=50n targ v(strobe) val={vdd/2} rise=1 td=50n
.meas tran strobe_r trig v(clk_pin) val={dvdd/2} rise=1 td=150n targ v(strobe) val={vdd/2} rise=1 td=150n
.meas tran strobe_width trig v(strobe) val={vdd/2} rise=1 td=50n targ v(strobe) val={vdd/2} fall=1 td=50n
.meas tran ls_f trig v(clk_pin) val={dvdd/2} fall=1 td=50n targ v(clk) val={vdd/2} fall=1 td=50n
.meas tran ls_r trig v(clk_pin) val={dvdd/2} rise=1 td=150n targ v(clk) val={vdd/2} rise=1 td=150n

* bank B amplifies in phase 1 while bank A samples, and the reverse in phase 2
.meas tran p1_on when v(p1)={vdd/2} rise=1
.meas tran strobe_1 when v(strobe)={vdd/2} rise=1 td=50n
.meas tran strobe_2 when v(strobe)={vdd/2} rise=1 td=150n
.meas tran p1_next when v(p1)={vdd/2} rise=1 td=150n
.meas tran b_sum_on when v(b_sum)={0.9*vdd} rise=1
.meas tran b_sum_b_on when v(b_sum_b)={0.1*vdd} fall=1
.meas tran b_dp_on when v(b_dp)={0.9*vdd} rise=1
.meas tran b_dp_b_on when v(b_dp_b)={0.1*vdd} fall=1
.meas tran a_top_off when v(a_top)={vdd/2} fall=1 td=50n
.meas tran p2_on when v(p2)={vdd/2} rise=1 td=50n
.meas tran a_sum_on when v(a_sum)={0.9*vdd} rise=1 td=50n
.meas tran a_sum_b_on when v(a_sum_b)={0.1*vdd} fall=1 td=50n
.meas tran a_dp_on when v(a_dp)={0.9*vdd} rise=1 td=50n
.meas tran a_dp_b_on when v(a_dp_b)={0.1*vdd} fall=1 td=50n
.meas tran b_top_off when v(b_top)={vdd/2} fall=1 td=150n

* one whole clock period, from the middle of a phase
.meas tran i_ls avg i(vavdd_ls) from=50n to=216.667n
.meas tran i_cg avg i(vavdd_cg) from=50n to=216.667n
.meas tran i_sc avg i(vavdd_sc) from=50n to=216.667n
.meas tran i_dvdd avg i(vdvdd) from=50n to=216.667n

.meas tran gap_ns param='min(gap_12, gap_21)*1e9'
.meas tran gap_max_ns param='max(gap_12, gap_21)*1e9'
.meas tran early_ns param='min(early_1, early_2)*1e9'
.meas tran early_max_ns param='max(early_1, early_2)*1e9'
.meas tran strobe_ns param='min(strobe_r, strobe_f)*1e9'
.meas tran strobe_width_ns param='strobe_width*1e9'
.meas tran ls_delay_ns param='max(ls_r, ls_f)*1e9'
.meas tran close_1 param='max(max(b_sum_on, b_sum_b_on), max(b_dp_on, b_dp_b_on)) - p1_on'
.meas tran close_2 param='max(max(a_sum_on, a_sum_b_on), max(a_dp_on, a_dp_b_on)) - p2_on'
.meas tran close_ns param='max(close_1, close_2)*1e9'
.meas tran window_1 param='a_top_off - max(max(b_sum_on, b_sum_b_on), max(b_dp_on, b_dp_b_on))'
.meas tran window_2 param='b_top_off - max(max(a_sum_on, a_sum_b_on), max(a_dp_on, a_dp_b_on))'
.meas tran strobe_lead_ns param='min(p2_on - strobe_1, p1_next - strobe_2)*1e9'
.meas tran window_ns param='min(window_1, window_2)*1e9'
.meas tran power_uw param='-(i_cg + i_sc)*vdd*1e6'
.meas tran ls_power_uw param='-i_ls*vdd*1e6 - i_dvdd*dvdd*1e6'

.save v(clk_pin) v(clk) v(p1) v(p1e) v(p2) v(p2e) v(strobe) v(a_top) v(b_top)
.save v(a_sum) v(a_sum_b) v(a_dp) v(a_dp_b) v(b_sum) v(b_sum_b) v(b_dp) v(b_dp_b)
.save i(vavdd_ls) i(vavdd_cg) i(vavdd_sc) i(vdvdd)

.end
