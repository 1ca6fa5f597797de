.subckt rajca vinp vinn vrefp vrefn clk track1_n track2_n xfer2 conv1 conv2 dh dl
+ ta0 ta1 ta2 ta3 tb0 tb1 tb2 tb3 ibias2 avdd dvdd vss

* bias and reference
xbias ibias ibias2 avdd vss bias
xladder vrefp vrefn vcm vthp vthn vss ref_ladder

* clock path
xlsclk clk clk_hv clk_hv_b avdd dvdd vss level_shifter
xclkgen clk_hv p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b strobe avdd vss clock_gen

* mode signals; the track modes arrive active low, so the shifter's
* complement output carries them
xlst1 track1_n track1_n_hv track1_hv avdd dvdd vss level_shifter
xlst2 track2_n track2_n_hv track2_hv avdd dvdd vss level_shifter
xlsx2 xfer2 xfer2_hv xfer2_hv_b avdd dvdd vss level_shifter
xlsc1 conv1 conv1_hv conv1_hv_b avdd dvdd vss level_shifter
xlsc2 conv2 conv2_hv conv2_hv_b avdd dvdd vss level_shifter

* trim codes
xlsa0 ta0 ta0_hv ta0_hv_b avdd dvdd vss level_shifter
xlsa1 ta1 ta1_hv ta1_hv_b avdd dvdd vss level_shifter
xlsa2 ta2 ta2_hv ta2_hv_b avdd dvdd vss level_shifter
xlsa3 ta3 ta3_hv ta3_hv_b avdd dvdd vss level_shifter
xlsb0 tb0 tb0_hv tb0_hv_b avdd dvdd vss level_shifter
xlsb1 tb1 tb1_hv tb1_hv_b avdd dvdd vss level_shifter
xlsb2 tb2 tb2_hv tb2_hv_b avdd dvdd vss level_shifter
xlsb3 tb3 tb3_hv tb3_hv_b avdd dvdd vss level_shifter

* switch drives
xswitch p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b
+ track1_hv track2_hv xfer2_hv conv1_hv conv2_hv qh ql
+ a_in a_in_b a_top a_top_b a_cso a_cso_b a_cfo a_cfo_b a_sum a_sum_b a_dp a_dp_b a_dz a_dz_b a_dn a_dn_b
+ b_top b_top_b b_cso b_cso_b b_cfo b_cfo_b b_sum b_sum_b b_dp b_dp_b b_dz b_dz_b b_dn b_dn_b
+ idle idle_b avdd vss switch_ctrl

* mdac
xcore vinp vinn vrefp vrefn vcm ibias outp outn
+ a_in a_in_b a_top a_top_b a_cso a_cso_b a_cfo a_cfo_b a_sum a_sum_b a_dp a_dp_b a_dz a_dz_b a_dn a_dn_b
+ b_top b_top_b b_cso b_cso_b b_cfo b_cfo_b b_sum b_sum_b b_dp b_dp_b b_dz b_dz_b b_dn b_dn_b
+ idle idle_b p1 p1_b p2 p2_b
+ ta0_hv ta1_hv ta2_hv ta3_hv ta0_hv_b ta1_hv_b ta2_hv_b ta3_hv_b
+ tb0_hv tb1_hv tb2_hv tb3_hv tb0_hv_b tb1_hv_b tb2_hv_b tb3_hv_b avdd vss mdac_core

* comparators at plus and minus vref/4
xcomphi outp outn vthp vthn strobe qh qh_b dh avdd dvdd vss comparator
xcomplo outp outn vthn vthp strobe ql ql_b dl avdd dvdd vss comparator

* wire estimates
cw_outp outp vss 30f
cw_outn outn vss 30f
cw_strobe strobe vss 20f
cw_vcm vcm vss 50f
cw_vthp vthp vss 20f
cw_vthn vthn vss 20f
cw_qh qh vss 15f
cw_ql ql vss 15f

* estimate: phase wires from the clock generator across the mdac to switch_ctrl and the cmfb
cw_p1 p1 vss 40f
cw_p1_b p1_b vss 40f
cw_p1e p1e vss 40f
cw_p1e_b p1e_b vss 40f
cw_p2 p2 vss 40f
cw_p2_b p2_b vss 40f
cw_p2e p2e vss 40f
cw_p2e_b p2e_b vss 40f

* estimate: switch-drive wires from switch_ctrl to the bank switches, about 250 um at
* 0.12 fF/um; the switch gates themselves are in mdac_core
cw_a_in a_in vss 30f
cw_a_in_b a_in_b vss 30f
cw_a_top a_top vss 30f
cw_a_top_b a_top_b vss 30f
cw_a_cso a_cso vss 30f
cw_a_cso_b a_cso_b vss 30f
cw_a_cfo a_cfo vss 30f
cw_a_cfo_b a_cfo_b vss 30f
cw_a_sum a_sum vss 30f
cw_a_sum_b a_sum_b vss 30f
cw_a_dp a_dp vss 30f
cw_a_dp_b a_dp_b vss 30f
cw_a_dz a_dz vss 30f
cw_a_dz_b a_dz_b vss 30f
cw_a_dn a_dn vss 30f
cw_a_dn_b a_dn_b vss 30f
cw_b_top b_top vss 30f
cw_b_top_b b_top_b vss 30f
cw_b_cso b_cso vss 30f
cw_b_cso_b b_cso_b vss 30f
cw_b_cfo b_cfo vss 30f
cw_b_cfo_b b_cfo_b vss 30f
cw_b_sum b_sum vss 30f
cw_b_sum_b b_sum_b vss 30f
cw_b_dp b_dp vss 30f
cw_b_dp_b b_dp_b vss 30f
cw_b_dz b_dz vss 30f
cw_b_dz_b b_dz_b vss 30f
cw_b_dn b_dn vss 30f
cw_b_dn_b b_dn_b vss 30f
cw_idle idle vss 30f
cw_idle_b idle_b vss 30f
.ends
