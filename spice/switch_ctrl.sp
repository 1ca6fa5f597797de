.subckt switch_ctrl_inv in out avdd vss
xmp out in avdd avdd sg13_hv_pmos w=3u l=0.5u ; 3:1 balances rise and fall
xmn out in vss vss sg13_hv_nmos w=1u l=0.6u ; fanout of four in 0.3 ns at ss_cold
.ends switch_ctrl_inv

.subckt switch_ctrl_nand2 a b out avdd vss
xmpa out a avdd avdd sg13_hv_pmos w=2u l=0.5u ; fanout of three in 0.4 ns at ss_cold
xmpb out b avdd avdd sg13_hv_pmos w=2u l=0.5u ; fanout of three in 0.4 ns at ss_cold
xmna out a mid vss sg13_hv_nmos w=2u l=0.6u ; series pair, as strong as one inverter
xmnb mid b vss vss sg13_hv_nmos w=2u l=0.6u ; series pair, as strong as one inverter
.ends switch_ctrl_nand2

.subckt switch_ctrl_nand2_wide a b out avdd vss
xmpa out a avdd avdd sg13_hv_pmos w=4u l=0.5u ; fanout of five, one drive among them
xmpb out b avdd avdd sg13_hv_pmos w=4u l=0.5u ; fanout of five, one drive among them
xmna out a mid vss sg13_hv_nmos w=2u l=0.6u ; series pair, as strong as one inverter
xmnb mid b vss vss sg13_hv_nmos w=2u l=0.6u ; series pair, as strong as one inverter
.ends switch_ctrl_nand2_wide

.subckt switch_ctrl_nand3 a b c out avdd vss
xmpa out a avdd avdd sg13_hv_pmos w=2u l=0.5u ; drives one drive pair
xmpb out b avdd avdd sg13_hv_pmos w=2u l=0.5u ; drives one drive pair
xmpc out c avdd avdd sg13_hv_pmos w=2u l=0.5u ; drives one drive pair
xmna out a mid1 vss sg13_hv_nmos w=2u l=0.6u ; series of three, 0.3 ns fall into one drive
xmnb mid1 b mid2 vss sg13_hv_nmos w=2u l=0.6u ; series of three, 0.3 ns fall into one drive
xmnc mid2 c vss vss sg13_hv_nmos w=2u l=0.6u ; series of three, 0.3 ns fall into one drive
.ends switch_ctrl_nand3

.subckt switch_ctrl_nand4 a b c d out avdd vss
xmpa out a avdd avdd sg13_hv_pmos w=2u l=0.5u ; drives one drive pair
xmpb out b avdd avdd sg13_hv_pmos w=2u l=0.5u ; drives one drive pair
xmpc out c avdd avdd sg13_hv_pmos w=2u l=0.5u ; drives one drive pair
xmpd out d avdd avdd sg13_hv_pmos w=2u l=0.5u ; drives one drive pair
xmna out a mid1 vss sg13_hv_nmos w=3u l=0.6u ; series of four, wider to match the nand3
xmnb mid1 b mid2 vss sg13_hv_nmos w=3u l=0.6u ; series of four, wider to match the nand3
xmnc mid2 c mid3 vss sg13_hv_nmos w=3u l=0.6u ; series of four, wider to match the nand3
xmnd mid3 d vss vss sg13_hv_nmos w=3u l=0.6u ; series of four, wider to match the nand3
.ends switch_ctrl_nand4

.subckt switch_ctrl_nor2 a b out avdd vss
xmpa mid a avdd avdd sg13_hv_pmos w=3u l=0.5u ; series pair, as strong as the nmos
xmpb out b mid avdd sg13_hv_pmos w=3u l=0.5u ; series pair, as strong as the nmos
xmna out a vss vss sg13_hv_nmos w=1u l=0.6u ; drives two nand inputs
xmnb out b vss vss sg13_hv_nmos w=1u l=0.6u ; drives two nand inputs
.ends switch_ctrl_nor2

* latch, transparent while en is high
.subckt switch_ctrl_latch d q en en_b avdd vss
xmtn d en x vss sg13_hv_nmos w=1u l=0.6u ; settles within the other phase
xmtp d en_b x avdd sg13_hv_pmos w=1u l=0.5u ; settles within the other phase
xmip q_b x avdd avdd sg13_hv_pmos w=1u l=0.5u ; keeper, one gate
xmin q_b x vss vss sg13_hv_nmos w=0.5u l=0.6u ; keeper, one gate
xmop q q_b avdd avdd sg13_hv_pmos w=3u l=0.5u ; fanout of three nand inputs
xmon q q_b vss vss sg13_hv_nmos w=1u l=0.6u ; fanout of three nand inputs
xmfn q en_b x vss sg13_hv_nmos w=0.5u l=0.6u ; holds x while closed
xmfp q en x avdd sg13_hv_pmos w=0.5u l=0.5u ; holds x while closed
.ends switch_ctrl_latch

* switch drive from an active-high term
.subckt switch_ctrl_drive on out out_b avdd vss
xmp1 out_b on avdd avdd sg13_hv_pmos w=6u l=0.5u ; 0.6 ns edge into 150 fF at ss_cold
xmn1 out_b on vss vss sg13_hv_nmos w=2u l=0.6u ; 0.6 ns edge into 150 fF at ss_cold
xmp2 on_b on avdd avdd sg13_hv_pmos w=3u l=0.5u ; fanout of three
xmn2 on_b on vss vss sg13_hv_nmos w=1u l=0.6u ; fanout of three
xmp3 out on_b avdd avdd sg13_hv_pmos w=6u l=0.5u ; 0.6 ns edge into 150 fF at ss_cold
xmn3 out on_b vss vss sg13_hv_nmos w=2u l=0.6u ; 0.6 ns edge into 150 fF at ss_cold
.ends switch_ctrl_drive

* switch drive from an active-low term
.subckt switch_ctrl_drive_n on_b out out_b avdd vss
xmp1 out on_b avdd avdd sg13_hv_pmos w=6u l=0.5u ; 0.6 ns edge into 150 fF at ss_cold
xmn1 out on_b vss vss sg13_hv_nmos w=2u l=0.6u ; 0.6 ns edge into 150 fF at ss_cold
xmp2 on on_b avdd avdd sg13_hv_pmos w=3u l=0.5u ; fanout of three
xmn2 on on_b vss vss sg13_hv_nmos w=1u l=0.6u ; fanout of three
xmp3 out_b on avdd avdd sg13_hv_pmos w=6u l=0.5u ; 0.6 ns edge into 150 fF at ss_cold
xmn3 out_b on vss vss sg13_hv_nmos w=2u l=0.6u ; 0.6 ns edge into 150 fF at ss_cold
.ends switch_ctrl_drive_n

.subckt switch_ctrl p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b
+ track1 track2 xfer2 conv1 conv2 qh ql
+ a_in a_in_b a_top a_top_b a_cso a_cso_b a_cfo a_cfo_b a_sum a_sum_b a_dp a_dp_b a_dz a_dz_b a_dn a_dn_b
+ b_top b_top_b b_cso b_cso_b b_cfo b_cfo_b b_sum b_sum_b b_dp b_dp_b b_dz b_dz_b b_dn b_dn_b
+ idle idle_b avdd vss

* modes held during their own phase
* the logic changes a mode on the CLK edge that ends its phase, while that phase is still high
* for the early-edge time, so each mode is passed only while the other phase is high
xlt1 track1 track1_l p2 p2_b avdd vss switch_ctrl_latch
xlc1 conv1 conv1_l p2 p2_b avdd vss switch_ctrl_latch
xlt2 track2 track2_l p1 p1_b avdd vss switch_ctrl_latch
xlx2 xfer2 xfer2_l p1 p1_b avdd vss switch_ctrl_latch
xlc2 conv2 conv2_l p1 p1_b avdd vss switch_ctrl_latch

* mode and phase terms, active low
xt1p1 track1_l p1 t1p1_b avdd vss switch_ctrl_nand2
xc1p1 conv1_l p1 c1p1_b avdd vss switch_ctrl_nand2_wide
xt2p2 track2_l p2 t2p2_b avdd vss switch_ctrl_nand2
xx2p2 xfer2_l p2 x2p2_b avdd vss switch_ctrl_nand2_wide
xc2p2 conv2_l p2 c2p2_b avdd vss switch_ctrl_nand2_wide
xt1p1e track1_l p1e t1p1e_b avdd vss switch_ctrl_nand2
xc1p1e conv1_l p1e c1p1e_b avdd vss switch_ctrl_nand2
xt2p2e track2_l p2e t2p2e_b avdd vss switch_ctrl_nand2
xx2p2e xfer2_l p2e x2p2e_b avdd vss switch_ctrl_nand2
xc2p2e conv2_l p2e c2p2e_b avdd vss switch_ctrl_nand2
xc1p1i c1p1_b c1p1 avdd vss switch_ctrl_inv
xc2p2i c2p2_b c2p2 avdd vss switch_ctrl_inv

* decision
xqhi qh qh_b avdd vss switch_ctrl_inv
xqli ql ql_b avdd vss switch_ctrl_inv
xzero ql_b qh zero avdd vss switch_ctrl_nor2

* combined terms
xtrack t1p1_b t2p2_b track avdd vss switch_ctrl_nand2_wide
xtracki track track_b avdd vss switch_ctrl_inv
xbnext x2p2_b c2p2_b next avdd vss switch_ctrl_nand2_wide
* the summing switches open on the early edge with the sampling top plate, so
* the residue is frozen before the bottom plates move
xasum x2p2e_b c2p2e_b next_early avdd vss switch_ctrl_nand2_wide
xadp c2p2 qh a_dp_on_b avdd vss switch_ctrl_nand2
xadz c2p2 zero a_dz_on_b avdd vss switch_ctrl_nand2
xadn c2p2 ql_b a_dn_on_b avdd vss switch_ctrl_nand2
xbdp c1p1 qh b_dp_on_b avdd vss switch_ctrl_nand2
xbdn c1p1 ql_b b_dn_on_b avdd vss switch_ctrl_nand2
xbdz0 c1p1 zero b_dz0_b avdd vss switch_ctrl_nand2
xbdz b_dz0_b track_b b_dz_on avdd vss switch_ctrl_nand2
xatop t1p1e_b t2p2e_b c1p1e_b a_top_on avdd vss switch_ctrl_nand3
xacso c1p1_b x2p2_b a_cso_on avdd vss switch_ctrl_nand2
xacfo c1p1_b x2p2_b c2p2_b a_cfo_on avdd vss switch_ctrl_nand3
xbtop t1p1e_b t2p2e_b x2p2e_b c2p2e_b b_top_on avdd vss switch_ctrl_nand4
xbcfo track_b x2p2_b c2p2_b c1p1_b b_cfo_on avdd vss switch_ctrl_nand4

* drives
xda_in track a_in a_in_b avdd vss switch_ctrl_drive
xda_top a_top_on a_top a_top_b avdd vss switch_ctrl_drive
xda_cso a_cso_on a_cso a_cso_b avdd vss switch_ctrl_drive
xda_cfo a_cfo_on a_cfo a_cfo_b avdd vss switch_ctrl_drive
xda_sum next_early a_sum a_sum_b avdd vss switch_ctrl_drive
xda_dp a_dp_on_b a_dp a_dp_b avdd vss switch_ctrl_drive_n
xda_dz a_dz_on_b a_dz a_dz_b avdd vss switch_ctrl_drive_n
xda_dn a_dn_on_b a_dn a_dn_b avdd vss switch_ctrl_drive_n
xdb_top b_top_on b_top b_top_b avdd vss switch_ctrl_drive
xdb_cso next b_cso b_cso_b avdd vss switch_ctrl_drive
xdb_cfo b_cfo_on b_cfo b_cfo_b avdd vss switch_ctrl_drive
xdb_sum c1p1e_b b_sum b_sum_b avdd vss switch_ctrl_drive_n
xdb_dp b_dp_on_b b_dp b_dp_b avdd vss switch_ctrl_drive_n
xdb_dz b_dz_on b_dz b_dz_b avdd vss switch_ctrl_drive
xdb_dn b_dn_on_b b_dn b_dn_b avdd vss switch_ctrl_drive_n
xdidle track idle idle_b avdd vss switch_ctrl_drive

.ends switch_ctrl
