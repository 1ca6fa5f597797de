clock path from the CLK pin through the level shifter, clock generator, switch control and comparators

vavdd_ls avdd_ls 0 {vdd}
vavdd_cg avdd_cg 0 {vdd}
vavdd_sc avdd_sc 0 {vdd}
vavdd_cmp avdd_cmp 0 {vdd}
vdvdd dvdd 0 {dvdd}

* 6 MHz clock at the pin, 50% duty between mid-swing points
vclk clk_source 0 pulse(0 {dvdd} 10n 1n 1n 82.333n 166.667n)
rclk clk_source clk_pin 100

xls clk_pin clk clk_b avdd_ls dvdd 0 level_shifter
xcg clk p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b strobe avdd_cg 0 clock_gen

* estimate: cmfb switch gates on the plain phases
ccmfb_p1 p1 0 30f
ccmfb_p1_b p1_b 0 30f
ccmfb_p2 p2 0 30f
ccmfb_p2_b p2_b 0 30f

* estimate: phase wires from the clock generator across the mdac, as in rajca
cw_clk clk 0 10f
cw_p1 p1 0 40f
cw_p1_b p1_b 0 40f
cw_p1e p1e 0 40f
cw_p1e_b p1e_b 0 40f
cw_p2 p2 0 40f
cw_p2_b p2_b 0 40f
cw_p2e p2e 0 40f
cw_p2e_b p2e_b 0 40f
cw_strobe strobe 0 20f

* reference and ladder, the reference through 10 ohm
vrp refp_src 0 2.15
vrn refn_src 0 1.15
rrp refp_src vrefp 10
rrn refn_src vrefn 10
xladder vrefp vrefn vcm vthp vthn 0 ref_ladder

* differential input through 1 kohm a side, 100 mV past both thresholds (+-250 mV), so that
* every decision of both comparators changes: +0.35 V for the strobe after 10.5 ns, -0.35 V for
* the one after 93.8 ns and +0.35 V for the one after 177.2 ns.
* The OTA output leaves the residue once the main edge moves the bottom plates. Here the input
* swings to the opposite residue from the moment the sampling bank's bottom-plate drive (a_cso
* ends phase 1, b_cso ends phase 2) leaves its rail until the other one closes, so a decision
* taken after the main edge comes out wrong. The modes are not latched before the first phase 1,
* so the move starts with it.
vheld held 0 pwl(0 0.35 50n 0.35 51n -0.35 140n -0.35 141n 0.35)
vfirst first 0 pwl(0 0 20n 0 20.5n 1)
bmove moved 0 v=v(first)*max(0, min(1, 1 - (v(a_cso) + v(b_cso))/(0.9*{vdd})))
binp inp_src 0 v=1.65 + 0.5*v(held)*(1 - 2*v(moved))
binn inn_src 0 v=1.65 - 0.5*v(held)*(1 - 2*v(moved))
rinp inp_src inp 1k
rinn inn_src inn 1k

xhi inp inn vthp vthn strobe qh qh_b dh avdd_cmp dvdd 0 comparator
xlo inp inn vthn vthp strobe ql ql_b dl avdd_cmp dvdd 0 comparator

* estimate: wires of the decisions, as in rajca, and the logic inputs on dvdd
cw_qh qh 0 15f
cw_ql ql 0 15f
cdh dh 0 20f
cdl dl 0 20f

* converting in both phases, so that the decisions select the dac switches
vtrack1 track1 0 0
vtrack2 track2 0 0
vxfer2 xfer2 0 0
vconv1 conv1 0 {vdd}
vconv2 conv2 0 {vdd}

xsc p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b
+ track1 track2 xfer2 conv1 conv2 qh ql
+ a_in a_in_b a_top a_top_b a_cso a_cso_b a_cfo a_cfo_b a_sum a_sum_b a_dp a_dp_b a_dz a_dz_b a_dn a_dn_b
+ b_top b_top_b b_cso b_cso_b b_cfo b_cfo_b b_sum b_sum_b b_dp b_dp_b b_dz b_dz_b b_dn b_dn_b
+ idle idle_b avdd_sc 0 switch_ctrl

* estimate: the gates of the bank switches that each drive reaches (gate charge at vcm, tt:
* 15 fF a 10 um nmos, 29 fF a 20 um nmos, 22 fF a 20 um pmos, 45 fF a 40 um pmos), rounded
* up, and 30 fF of wire as in rajca: two 10/20 um pairs on top and cso, two 20/40 um pairs on
* cfo, sum and the dac, four 10/20 um pairs on a_in, one 20/40 and two 10/20 um on idle
cg_a_in a_in 0 90f
cg_a_in_b a_in_b 0 120f
cg_a_top a_top 0 60f
cg_a_top_b a_top_b 0 75f
cg_a_cso a_cso 0 60f
cg_a_cso_b a_cso_b 0 75f
cg_a_cfo a_cfo 0 90f
cg_a_cfo_b a_cfo_b 0 120f
cg_a_sum a_sum 0 90f
cg_a_sum_b a_sum_b 0 120f
cg_a_dp a_dp 0 90f
cg_a_dp_b a_dp_b 0 120f
cg_a_dz a_dz 0 90f
cg_a_dz_b a_dz_b 0 120f
cg_a_dn a_dn 0 90f
cg_a_dn_b a_dn_b 0 120f
cg_b_top b_top 0 60f
cg_b_top_b b_top_b 0 75f
cg_b_cso b_cso 0 60f
cg_b_cso_b b_cso_b 0 75f
cg_b_cfo b_cfo 0 90f
cg_b_cfo_b b_cfo_b 0 120f
cg_b_sum b_sum 0 90f
cg_b_sum_b b_sum_b 0 120f
cg_b_dp b_dp 0 90f
cg_b_dp_b b_dp_b 0 120f
cg_b_dz b_dz 0 90f
cg_b_dz_b b_dz_b 0 120f
cg_b_dn b_dn 0 90f
cg_b_dn_b b_dn_b 0 120f
cg_idle idle 0 90f
cg_idle_b idle_b 0 120f

* the shunt lets the operating point converge at ff_cold, and the looser reltol moves no
* timing figure by more than 20 ps
.option rshunt=1e12 reltol=1e-3
.tran 0.5n 220n

* CLK rises at 10.5 ns and 177.2 ns and falls at 93.8 ns; phase 1 ends after 93.8 ns and
* phase 2 after 177.2 ns, and each measurement below starts 3 ns or more before its edge
.meas tran pin_f when v(clk_pin)={dvdd/2} fall=1 td=50n
.meas tran pin_r when v(clk_pin)={dvdd/2} rise=1 td=150n

* non-overlap and early edge at the phase outputs
.meas tran gap_12 trig v(p1) val={vdd/2} fall=1 td=50n targ v(p2) val={vdd/2} rise=1 td=50n
.meas tran gap_21 trig v(p2) val={vdd/2} fall=1 td=150n targ v(p1) val={vdd/2} rise=1 td=150n
.meas tran early_1 trig v(p1e) val={vdd/2} fall=1 td=50n targ v(p1) val={vdd/2} fall=1 td=50n
.meas tran early_2 trig v(p2e) val={vdd/2} fall=1 td=150n targ v(p2) val={vdd/2} fall=1 td=150n
.meas tran ls_f trig v(clk_pin) val={dvdd/2} fall=1 td=50n targ v(clk) val={vdd/2} fall=1 td=50n
.meas tran ls_r trig v(clk_pin) val={dvdd/2} rise=1 td=150n targ v(clk) val={vdd/2} rise=1 td=150n

* strobe at mid-swing
.meas tran strobe_1 when v(strobe)={vdd/2} rise=1 td=90n
.meas tran strobe_2 when v(strobe)={vdd/2} rise=1 td=174n
.meas tran strobe_off_1 when v(strobe)={vdd/2} fall=1 td=90n
.meas tran strobe_off_2 when v(strobe)={vdd/2} fall=1 td=174n

* (1) early edge: the top plates and summing switches sit at vcm, so a switch is open once its
* nmos gate has fallen to mid-swing and its pmos gate has risen to it, where neither device has
* gate drive left; phase 1 ends with a_top and b_sum, phase 2 with b_top and a_sum
.meas tran a_top_mid when v(a_top)={vdd/2} fall=1 td=90n
.meas tran a_top_b_mid when v(a_top_b)={vdd/2} rise=1 td=90n
.meas tran b_sum_mid when v(b_sum)={vdd/2} fall=1 td=90n
.meas tran b_sum_b_mid when v(b_sum_b)={vdd/2} rise=1 td=90n
.meas tran b_top_mid when v(b_top)={vdd/2} fall=1 td=174n
.meas tran b_top_b_mid when v(b_top_b)={vdd/2} rise=1 td=174n
.meas tran a_sum_mid when v(a_sum)={vdd/2} fall=1 td=174n
.meas tran a_sum_b_mid when v(a_sum_b)={vdd/2} rise=1 td=174n

* (3) main edge: the first bottom-plate drive to leave its rail (10% of the supply); phase 1
* ends with a_cso and bank B's dac (b_dp, D = +1), phase 2 with b_cso and bank A's dac (a_dn, D = -1)
.meas tran a_cso_move when v(a_cso)={0.9*vdd} fall=1 td=90n
.meas tran a_cso_b_move when v(a_cso_b)={0.1*vdd} rise=1 td=90n
.meas tran b_dp_move when v(b_dp)={0.9*vdd} fall=1 td=90n
.meas tran b_dp_b_move when v(b_dp_b)={0.1*vdd} rise=1 td=90n
.meas tran b_cso_move when v(b_cso)={0.9*vdd} fall=1 td=174n
.meas tran b_cso_b_move when v(b_cso_b)={0.1*vdd} rise=1 td=174n
.meas tran a_dn_move when v(a_dn)={0.9*vdd} fall=1 td=174n
.meas tran a_dn_b_move when v(a_dn_b)={0.1*vdd} rise=1 td=174n

* (4) the decisions at switch_ctrl, and the dac terms of the next phase that select a dac
* switch by them (c2p2 for bank A after phase 1, c1p1 for bank B after phase 2)
.meas tran qh_1 when v(qh)={vdd/2} fall=1 td=90n
.meas tran ql_1 when v(ql)={vdd/2} fall=1 td=90n
.meas tran qh_2 when v(qh)={vdd/2} rise=1 td=174n
.meas tran ql_2 when v(ql)={vdd/2} rise=1 td=174n
.meas tran dac_1 when v(xsc.c2p2)={vdd/2} rise=1 td=90n
.meas tran dac_2 when v(xsc.c1p1)={vdd/2} rise=1 td=174n

* hold: the decisions on dvdd that the logic samples, from the CLK pin edge that starts them
.meas tran dh_1 when v(dh)={dvdd/2} fall=1 td=90n
.meas tran dl_1 when v(dl)={dvdd/2} fall=1 td=90n
.meas tran dh_2 when v(dh)={dvdd/2} rise=1 td=174n
.meas tran dl_2 when v(dl)={dvdd/2} rise=1 td=174n

* the decisions that the logic captures: high, low, high
.meas tran dh_a find v(dh) at=88n
.meas tran dl_a find v(dl) at=88n
.meas tran dh_b find v(dh) at=172n
.meas tran dl_b find v(dl) at=172n
.meas tran dh_c find v(dh) at=218n
.meas tran dl_c find v(dl) at=218n

* dac closure in each phase, from the phase at mid-swing to both gates within 10% of the rails;
* bank B closes b_sum and b_dp in phase 1 from 16 ns, bank A a_sum and a_dn in phase 2 from 99 ns
.meas tran p1_on when v(p1)={vdd/2} rise=1
.meas tran p2_on when v(p2)={vdd/2} rise=1 td=50n
.meas tran b_sum_on when v(b_sum)={0.9*vdd} rise=1
.meas tran b_sum_b_on when v(b_sum_b)={0.1*vdd} fall=1
.meas tran b_dp_on when v(b_dp)={0.9*vdd} rise=1
.meas tran b_dp_b_on when v(b_dp_b)={0.1*vdd} fall=1
.meas tran a_sum_on when v(a_sum)={0.9*vdd} rise=1 td=50n
.meas tran a_sum_b_on when v(a_sum_b)={0.1*vdd} fall=1 td=50n
.meas tran a_dn_on when v(a_dn)={0.9*vdd} rise=1 td=50n
.meas tran a_dn_b_on when v(a_dn_b)={0.1*vdd} fall=1 td=50n

* one whole clock period, from the middle of a phase
.meas tran i_ls avg i(vavdd_ls) from=50n to=216.667n
.meas tran i_cg avg i(vavdd_cg) from=50n to=216.667n
.meas tran i_sc avg i(vavdd_sc) from=50n to=216.667n
.meas tran i_dvdd avg i(vdvdd) from=50n to=216.667n

.meas tran gap_ns param='min(gap_12, gap_21)*1e9'
.meas tran gap_max_ns param='max(gap_12, gap_21)*1e9'
.meas tran early_ns param='min(early_1, early_2)*1e9'
.meas tran early_max_ns param='max(early_1, early_2)*1e9'
.meas tran ls_delay_ns param='max(ls_r, ls_f)*1e9'
.meas tran strobe_ns param='min(strobe_1 - pin_f, strobe_2 - pin_r)*1e9'
.meas tran strobe_width_ns param='min(strobe_off_1 - strobe_1, strobe_off_2 - strobe_2)*1e9'
.meas tran close_1 param='max(max(b_sum_on, b_sum_b_on), max(b_dp_on, b_dp_b_on)) - p1_on'
.meas tran close_2 param='max(max(a_sum_on, a_sum_b_on), max(a_dn_on, a_dn_b_on)) - p2_on'
.meas tran close_ns param='max(close_1, close_2)*1e9'
.meas tran window_1 param='a_top_mid - max(max(b_sum_on, b_sum_b_on), max(b_dp_on, b_dp_b_on))'
.meas tran window_2 param='b_top_mid - max(max(a_sum_on, a_sum_b_on), max(a_dn_on, a_dn_b_on))'
.meas tran window_ns param='min(window_1, window_2)*1e9'
.meas tran early_open_1 param='max(max(a_top_mid, a_top_b_mid), max(b_sum_mid, b_sum_b_mid))'
.meas tran early_open_2 param='max(max(b_top_mid, b_top_b_mid), max(a_sum_mid, a_sum_b_mid))'
.meas tran strobe_after_ns param='min(strobe_1 - early_open_1, strobe_2 - early_open_2)*1e9'
.meas tran main_move_1 param='min(min(a_cso_move, a_cso_b_move), min(b_dp_move, b_dp_b_move))'
.meas tran main_move_2 param='min(min(b_cso_move, b_cso_b_move), min(a_dn_move, a_dn_b_move))'
.meas tran strobe_lead_ns param='min(main_move_1 - strobe_1, main_move_2 - strobe_2)*1e9'
.meas tran decide_ns param='max(max(qh_1, ql_1) - strobe_1, max(qh_2, ql_2) - strobe_2)*1e9'
.meas tran decide_lead_ns param='min(dac_1 - max(qh_1, ql_1), dac_2 - max(qh_2, ql_2))*1e9'
.meas tran hold_ns param='min(min(dh_1, dl_1) - pin_f, min(dh_2, dl_2) - pin_r)*1e9'
.meas tran skew_ns param='abs(b_sum_mid - a_top_mid)*1e9'
.meas tran skew_2_ns param='abs(a_sum_mid - b_top_mid)*1e9'
.meas tran decision_errors param='(dh_a < dvdd/2) + (dl_a < dvdd/2) + (dh_b > dvdd/2) + (dl_b > dvdd/2) + (dh_c < dvdd/2) + (dl_c < dvdd/2)'
.meas tran power_uw param='-(i_cg + i_sc)*vdd*1e6'
.meas tran ls_power_uw param='-i_ls*vdd*1e6 - i_dvdd*dvdd*1e6'

.save v(clk_pin) v(clk) v(p1) v(p1e) v(p2) v(p2e) v(strobe) v(qh) v(ql) v(dh) v(dl)
.save v(xsc.c1p1) v(xsc.c2p2) v(a_top) v(a_top_b) v(b_top) v(b_top_b)
.save v(a_sum) v(a_sum_b) v(b_sum) v(b_sum_b) v(a_cso) v(a_cso_b) v(b_cso) v(b_cso_b)
.save v(a_dn) v(a_dn_b) v(b_dp) v(b_dp_b) v(held) v(moved)
.save i(vavdd_ls) i(vavdd_cg) i(vavdd_sc) i(vdvdd)

.end
