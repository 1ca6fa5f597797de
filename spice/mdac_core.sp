.subckt mdac_core inp inn vrefp vrefn vcm ibias outp outn
+ a_in a_in_b a_top a_top_b a_cso a_cso_b a_cfo a_cfo_b a_sum a_sum_b a_dp a_dp_b a_dz a_dz_b a_dn a_dn_b
+ b_top b_top_b b_cso b_cso_b b_cfo b_cfo_b b_sum b_sum_b b_dp b_dp_b b_dz b_dz_b b_dn b_dn_b
+ idle idle_b p1 p1_b p2 p2_b
+ ta0 ta1 ta2 ta3 ta0_b ta1_b ta2_b ta3_b tb0 tb1 tb2 tb3 tb0_b tb1_b tb2_b tb3_b avdd vss

* amplifier; the p-side summing node feeds the inverting input
xota sumn sump outp outn cmc ibias vcmref avdd vss ota
xcmfb outp outn cmc vcm vcmref p1 p1_b p2 p2_b avdd vss cmfb

* banks; bank B never tracks the input
xbanka inp inn outp outn sump sumn vrefp vrefn vcm
+ a_in a_in_b a_top a_top_b a_cso a_cso_b a_cfo a_cfo_b a_sum a_sum_b a_dp a_dp_b a_dz a_dz_b a_dn a_dn_b
+ ta0 ta1 ta2 ta3 ta0_b ta1_b ta2_b ta3_b avdd vss mdac_bank
xbankb vcm vcm outp outn sump sumn vrefp vrefn vcm
+ vss avdd b_top b_top_b b_cso b_cso_b b_cfo b_cfo_b b_sum b_sum_b b_dp b_dp_b b_dz b_dz_b b_dn b_dn_b
+ tb0 tb1 tb2 tb3 tb0_b tb1_b tb2_b tb3_b avdd vss mdac_bank

* idle switches
* the idle outputs are shorted to each other, not to vcm, so the cmfb keeps the
* common mode and no output current reaches the high-impedance vcm tap
xmn_idle_o outp idle outn vss sg13_hv_nmos w=20u l=0.6u ng=2 ; zero differential output before the transfer phase
xmp_idle_o outp idle_b outn avdd sg13_hv_pmos w=40u l=0.5u ng=4 ; zero differential output before the transfer phase
xmn_idle_sp sump idle vcm vss sg13_hv_nmos w=10u l=0.6u ng=2 ; only gate load to hold
xmp_idle_sp sump idle_b vcm avdd sg13_hv_pmos w=20u l=0.5u ng=4 ; only gate load to hold
xmn_idle_sn sumn idle vcm vss sg13_hv_nmos w=10u l=0.6u ng=2 ; only gate load to hold
xmp_idle_sn sumn idle_b vcm avdd sg13_hv_pmos w=20u l=0.5u ng=4 ; only gate load to hold

.ends mdac_core
