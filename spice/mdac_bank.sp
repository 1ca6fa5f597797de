.subckt mdac_bank inp inn outp outn sump sumn vrefp vrefn vcm
+ in in_b top top_b cso cso_b cfo cfo_b sum sum_b dp dp_b dz dz_b dn dn_b
+ t0 t1 t2 t3 t0_b t1_b t2_b t3_b avdd vss

* capacitors, p side; top plates (plus) face the summing node
xcsp1 topp bsp cap_cmim w=10.35u l=10.35u ; Cs unit, eight make 1.3 pF
xcsp2 topp bsp cap_cmim w=10.35u l=10.35u ; Cs unit, eight make 1.3 pF
xcsp3 topp bsp cap_cmim w=10.35u l=10.35u ; Cs unit, eight make 1.3 pF
xcsp4 topp bsp cap_cmim w=10.35u l=10.35u ; Cs unit, eight make 1.3 pF
xcsp5 topp bsp cap_cmim w=10.35u l=10.35u ; Cs unit, eight make 1.3 pF
xcsp6 topp bsp cap_cmim w=10.35u l=10.35u ; Cs unit, eight make 1.3 pF
xcsp7 topp bsp cap_cmim w=10.35u l=10.35u ; Cs unit, eight make 1.3 pF
xcsp8 topp bsp cap_cmim w=10.35u l=10.35u ; Cs unit, eight make 1.3 pF
xcxp1 topp bsp cap_cmim w=1.14u l=1.15u ; least unit, 1.311 um2 over the 1.30 MIM minimum; eight with Cs so code 8 gives two
xcxp2 topp bsp cap_cmim w=1.14u l=1.15u ; least unit, 1.311 um2 over the 1.30 MIM minimum; eight with Cs so code 8 gives two
xcxp3 topp bsp cap_cmim w=1.14u l=1.15u ; least unit, 1.311 um2 over the 1.30 MIM minimum; eight with Cs so code 8 gives two
xcxp4 topp bsp cap_cmim w=1.14u l=1.15u ; least unit, 1.311 um2 over the 1.30 MIM minimum; eight with Cs so code 8 gives two
xcxp5 topp bsp cap_cmim w=1.14u l=1.15u ; least unit, 1.311 um2 over the 1.30 MIM minimum; eight with Cs so code 8 gives two
xcxp6 topp bsp cap_cmim w=1.14u l=1.15u ; least unit, 1.311 um2 over the 1.30 MIM minimum; eight with Cs so code 8 gives two
xcxp7 topp bsp cap_cmim w=1.14u l=1.15u ; least unit, 1.311 um2 over the 1.30 MIM minimum; eight with Cs so code 8 gives two
xcxp8 topp bsp cap_cmim w=1.14u l=1.15u ; least unit, 1.311 um2 over the 1.30 MIM minimum; eight with Cs so code 8 gives two
xcfp1 topp bfp cap_cmim w=10.35u l=10.35u ; Cf unit, eight make 1.3 pF
xcfp2 topp bfp cap_cmim w=10.35u l=10.35u ; Cf unit, eight make 1.3 pF
xcfp3 topp bfp cap_cmim w=10.35u l=10.35u ; Cf unit, eight make 1.3 pF
xcfp4 topp bfp cap_cmim w=10.35u l=10.35u ; Cf unit, eight make 1.3 pF
xcfp5 topp bfp cap_cmim w=10.35u l=10.35u ; Cf unit, eight make 1.3 pF
xcfp6 topp bfp cap_cmim w=10.35u l=10.35u ; Cf unit, eight make 1.3 pF
xcfp7 topp bfp cap_cmim w=10.35u l=10.35u ; Cf unit, eight make 1.3 pF
xcfp8 topp bfp cap_cmim w=10.35u l=10.35u ; Cf unit, eight make 1.3 pF
xct0p1 topp tb0p cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain
xct1p1 topp tb1p cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain
xct1p2 topp tb1p cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain
xct2p1 topp tb2p cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain
xct2p2 topp tb2p cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain
xct2p3 topp tb2p cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain
xct2p4 topp tb2p cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain
xct3p1 topp tb3p cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain
xct3p2 topp tb3p cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain
xct3p3 topp tb3p cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain
xct3p4 topp tb3p cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain
xct3p5 topp tb3p cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain
xct3p6 topp tb3p cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain
xct3p7 topp tb3p cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain
xct3p8 topp tb3p cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain

* switches, p side
xmn_in_sp bsp in inp vss sg13_hv_nmos w=10u l=0.6u ng=2 ; 800 ohm worst at ss_cold, sampling path
xmp_in_sp bsp in_b inp avdd sg13_hv_pmos w=20u l=0.5u ng=4 ; 800 ohm worst at ss_cold, sampling path
xmn_in_fp bfp in inp vss sg13_hv_nmos w=10u l=0.6u ng=2 ; 800 ohm worst at ss_cold, sampling path
xmp_in_fp bfp in_b inp avdd sg13_hv_pmos w=20u l=0.5u ng=4 ; 800 ohm worst at ss_cold, sampling path
xmn_topp topp top vcm vss sg13_hv_nmos w=10u l=0.6u ng=2 ; 800 ohm worst at ss_cold, sampling path
xmp_topp topp top_b vcm avdd sg13_hv_pmos w=20u l=0.5u ng=4 ; 800 ohm worst at ss_cold, sampling path
xmn_csop bsp cso outp vss sg13_hv_nmos w=10u l=0.6u ng=2 ; 800 ohm worst at ss_cold, sampling path
xmp_csop bsp cso_b outp avdd sg13_hv_pmos w=20u l=0.5u ng=4 ; 800 ohm worst at ss_cold, sampling path
xmn_cfop bfp cfo outp vss sg13_hv_nmos w=20u l=0.6u ng=2 ; 400 ohm worst at ss_cold, amplify loop
xmp_cfop bfp cfo_b outp avdd sg13_hv_pmos w=40u l=0.5u ng=4 ; 400 ohm worst at ss_cold, amplify loop
xmn_sump topp sum sump vss sg13_hv_nmos w=20u l=0.6u ng=2 ; 400 ohm worst at ss_cold, amplify loop
xmp_sump topp sum_b sump avdd sg13_hv_pmos w=40u l=0.5u ng=4 ; 400 ohm worst at ss_cold, amplify loop
xmn_dpp bsp dp vrefp vss sg13_hv_nmos w=20u l=0.6u ng=2 ; 400 ohm worst at ss_cold, amplify loop
xmp_dpp bsp dp_b vrefp avdd sg13_hv_pmos w=40u l=0.5u ng=4 ; 400 ohm worst at ss_cold, amplify loop
xmn_dzp bsp dz vcm vss sg13_hv_nmos w=20u l=0.6u ng=2 ; 400 ohm worst at ss_cold, amplify loop
xmp_dzp bsp dz_b vcm avdd sg13_hv_pmos w=40u l=0.5u ng=4 ; 400 ohm worst at ss_cold, amplify loop
xmn_dnp bsp dn vrefn vss sg13_hv_nmos w=20u l=0.6u ng=2 ; 400 ohm worst at ss_cold, amplify loop
xmp_dnp bsp dn_b vrefn avdd sg13_hv_pmos w=40u l=0.5u ng=4 ; 400 ohm worst at ss_cold, amplify loop

* trim, p side; a set bit joins its units to Cf, a clear one parks them on vcm
xmn_t0p tb0p t0 bfp vss sg13_hv_nmos w=1u l=0.6u ng=1 ; static, minimum
xmp_t0p tb0p t0_b bfp avdd sg13_hv_pmos w=2u l=0.5u ng=1 ; static, minimum
xmn_z0p tb0p t0_b vcm vss sg13_hv_nmos w=1u l=0.6u ng=1 ; static, minimum
xmp_z0p tb0p t0 vcm avdd sg13_hv_pmos w=2u l=0.5u ng=1 ; static, minimum
xmn_t1p tb1p t1 bfp vss sg13_hv_nmos w=1u l=0.6u ng=1 ; static, minimum
xmp_t1p tb1p t1_b bfp avdd sg13_hv_pmos w=2u l=0.5u ng=1 ; static, minimum
xmn_z1p tb1p t1_b vcm vss sg13_hv_nmos w=1u l=0.6u ng=1 ; static, minimum
xmp_z1p tb1p t1 vcm avdd sg13_hv_pmos w=2u l=0.5u ng=1 ; static, minimum
xmn_t2p tb2p t2 bfp vss sg13_hv_nmos w=1u l=0.6u ng=1 ; static, minimum
xmp_t2p tb2p t2_b bfp avdd sg13_hv_pmos w=2u l=0.5u ng=1 ; static, minimum
xmn_z2p tb2p t2_b vcm vss sg13_hv_nmos w=1u l=0.6u ng=1 ; static, minimum
xmp_z2p tb2p t2 vcm avdd sg13_hv_pmos w=2u l=0.5u ng=1 ; static, minimum
xmn_t3p tb3p t3 bfp vss sg13_hv_nmos w=1u l=0.6u ng=1 ; static, minimum
xmp_t3p tb3p t3_b bfp avdd sg13_hv_pmos w=2u l=0.5u ng=1 ; static, minimum
xmn_z3p tb3p t3_b vcm vss sg13_hv_nmos w=1u l=0.6u ng=1 ; static, minimum
xmp_z3p tb3p t3 vcm avdd sg13_hv_pmos w=2u l=0.5u ng=1 ; static, minimum

* capacitors, n side; top plates (plus) face the summing node
xcsn1 topn bsn cap_cmim w=10.35u l=10.35u ; Cs unit, eight make 1.3 pF
xcsn2 topn bsn cap_cmim w=10.35u l=10.35u ; Cs unit, eight make 1.3 pF
xcsn3 topn bsn cap_cmim w=10.35u l=10.35u ; Cs unit, eight make 1.3 pF
xcsn4 topn bsn cap_cmim w=10.35u l=10.35u ; Cs unit, eight make 1.3 pF
xcsn5 topn bsn cap_cmim w=10.35u l=10.35u ; Cs unit, eight make 1.3 pF
xcsn6 topn bsn cap_cmim w=10.35u l=10.35u ; Cs unit, eight make 1.3 pF
xcsn7 topn bsn cap_cmim w=10.35u l=10.35u ; Cs unit, eight make 1.3 pF
xcsn8 topn bsn cap_cmim w=10.35u l=10.35u ; Cs unit, eight make 1.3 pF
xcxn1 topn bsn cap_cmim w=1.14u l=1.15u ; least unit, 1.311 um2 over the 1.30 MIM minimum; eight with Cs so code 8 gives two
xcxn2 topn bsn cap_cmim w=1.14u l=1.15u ; least unit, 1.311 um2 over the 1.30 MIM minimum; eight with Cs so code 8 gives two
xcxn3 topn bsn cap_cmim w=1.14u l=1.15u ; least unit, 1.311 um2 over the 1.30 MIM minimum; eight with Cs so code 8 gives two
xcxn4 topn bsn cap_cmim w=1.14u l=1.15u ; least unit, 1.311 um2 over the 1.30 MIM minimum; eight with Cs so code 8 gives two
xcxn5 topn bsn cap_cmim w=1.14u l=1.15u ; least unit, 1.311 um2 over the 1.30 MIM minimum; eight with Cs so code 8 gives two
xcxn6 topn bsn cap_cmim w=1.14u l=1.15u ; least unit, 1.311 um2 over the 1.30 MIM minimum; eight with Cs so code 8 gives two
xcxn7 topn bsn cap_cmim w=1.14u l=1.15u ; least unit, 1.311 um2 over the 1.30 MIM minimum; eight with Cs so code 8 gives two
xcxn8 topn bsn cap_cmim w=1.14u l=1.15u ; least unit, 1.311 um2 over the 1.30 MIM minimum; eight with Cs so code 8 gives two
xcfn1 topn bfn cap_cmim w=10.35u l=10.35u ; Cf unit, eight make 1.3 pF
xcfn2 topn bfn cap_cmim w=10.35u l=10.35u ; Cf unit, eight make 1.3 pF
xcfn3 topn bfn cap_cmim w=10.35u l=10.35u ; Cf unit, eight make 1.3 pF
xcfn4 topn bfn cap_cmim w=10.35u l=10.35u ; Cf unit, eight make 1.3 pF
xcfn5 topn bfn cap_cmim w=10.35u l=10.35u ; Cf unit, eight make 1.3 pF
xcfn6 topn bfn cap_cmim w=10.35u l=10.35u ; Cf unit, eight make 1.3 pF
xcfn7 topn bfn cap_cmim w=10.35u l=10.35u ; Cf unit, eight make 1.3 pF
xcfn8 topn bfn cap_cmim w=10.35u l=10.35u ; Cf unit, eight make 1.3 pF
xct0n1 topn tb0n cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain
xct1n1 topn tb1n cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain
xct1n2 topn tb1n cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain
xct2n1 topn tb2n cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain
xct2n2 topn tb2n cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain
xct2n3 topn tb2n cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain
xct2n4 topn tb2n cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain
xct3n1 topn tb3n cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain
xct3n2 topn tb3n cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain
xct3n3 topn tb3n cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain
xct3n4 topn tb3n cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain
xct3n5 topn tb3n cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain
xct3n6 topn tb3n cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain
xct3n7 topn tb3n cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain
xct3n8 topn tb3n cap_cmim w=1.14u l=1.15u ; least unit, 0.08 % of gain

* switches, n side
xmn_in_sn bsn in inn vss sg13_hv_nmos w=10u l=0.6u ng=2 ; 800 ohm worst at ss_cold, sampling path
xmp_in_sn bsn in_b inn avdd sg13_hv_pmos w=20u l=0.5u ng=4 ; 800 ohm worst at ss_cold, sampling path
xmn_in_fn bfn in inn vss sg13_hv_nmos w=10u l=0.6u ng=2 ; 800 ohm worst at ss_cold, sampling path
xmp_in_fn bfn in_b inn avdd sg13_hv_pmos w=20u l=0.5u ng=4 ; 800 ohm worst at ss_cold, sampling path
xmn_topn topn top vcm vss sg13_hv_nmos w=10u l=0.6u ng=2 ; 800 ohm worst at ss_cold, sampling path
xmp_topn topn top_b vcm avdd sg13_hv_pmos w=20u l=0.5u ng=4 ; 800 ohm worst at ss_cold, sampling path
xmn_cson bsn cso outn vss sg13_hv_nmos w=10u l=0.6u ng=2 ; 800 ohm worst at ss_cold, sampling path
xmp_cson bsn cso_b outn avdd sg13_hv_pmos w=20u l=0.5u ng=4 ; 800 ohm worst at ss_cold, sampling path
xmn_cfon bfn cfo outn vss sg13_hv_nmos w=20u l=0.6u ng=2 ; 400 ohm worst at ss_cold, amplify loop
xmp_cfon bfn cfo_b outn avdd sg13_hv_pmos w=40u l=0.5u ng=4 ; 400 ohm worst at ss_cold, amplify loop
xmn_sumn topn sum sumn vss sg13_hv_nmos w=20u l=0.6u ng=2 ; 400 ohm worst at ss_cold, amplify loop
xmp_sumn topn sum_b sumn avdd sg13_hv_pmos w=40u l=0.5u ng=4 ; 400 ohm worst at ss_cold, amplify loop
xmn_dpn bsn dp vrefn vss sg13_hv_nmos w=20u l=0.6u ng=2 ; 400 ohm worst at ss_cold, amplify loop
xmp_dpn bsn dp_b vrefn avdd sg13_hv_pmos w=40u l=0.5u ng=4 ; 400 ohm worst at ss_cold, amplify loop
xmn_dzn bsn dz vcm vss sg13_hv_nmos w=20u l=0.6u ng=2 ; 400 ohm worst at ss_cold, amplify loop
xmp_dzn bsn dz_b vcm avdd sg13_hv_pmos w=40u l=0.5u ng=4 ; 400 ohm worst at ss_cold, amplify loop
xmn_dnn bsn dn vrefp vss sg13_hv_nmos w=20u l=0.6u ng=2 ; 400 ohm worst at ss_cold, amplify loop
xmp_dnn bsn dn_b vrefp avdd sg13_hv_pmos w=40u l=0.5u ng=4 ; 400 ohm worst at ss_cold, amplify loop

* trim, n side; a set bit joins its units to Cf, a clear one parks them on vcm
xmn_t0n tb0n t0 bfn vss sg13_hv_nmos w=1u l=0.6u ng=1 ; static, minimum
xmp_t0n tb0n t0_b bfn avdd sg13_hv_pmos w=2u l=0.5u ng=1 ; static, minimum
xmn_z0n tb0n t0_b vcm vss sg13_hv_nmos w=1u l=0.6u ng=1 ; static, minimum
xmp_z0n tb0n t0 vcm avdd sg13_hv_pmos w=2u l=0.5u ng=1 ; static, minimum
xmn_t1n tb1n t1 bfn vss sg13_hv_nmos w=1u l=0.6u ng=1 ; static, minimum
xmp_t1n tb1n t1_b bfn avdd sg13_hv_pmos w=2u l=0.5u ng=1 ; static, minimum
xmn_z1n tb1n t1_b vcm vss sg13_hv_nmos w=1u l=0.6u ng=1 ; static, minimum
xmp_z1n tb1n t1 vcm avdd sg13_hv_pmos w=2u l=0.5u ng=1 ; static, minimum
xmn_t2n tb2n t2 bfn vss sg13_hv_nmos w=1u l=0.6u ng=1 ; static, minimum
xmp_t2n tb2n t2_b bfn avdd sg13_hv_pmos w=2u l=0.5u ng=1 ; static, minimum
xmn_z2n tb2n t2_b vcm vss sg13_hv_nmos w=1u l=0.6u ng=1 ; static, minimum
xmp_z2n tb2n t2 vcm avdd sg13_hv_pmos w=2u l=0.5u ng=1 ; static, minimum
xmn_t3n tb3n t3 bfn vss sg13_hv_nmos w=1u l=0.6u ng=1 ; static, minimum
xmp_t3n tb3n t3_b bfn avdd sg13_hv_pmos w=2u l=0.5u ng=1 ; static, minimum
xmn_z3n tb3n t3_b vcm vss sg13_hv_nmos w=1u l=0.6u ng=1 ; static, minimum
xmp_z3n tb3n t3 vcm avdd sg13_hv_pmos w=2u l=0.5u ng=1 ; static, minimum

.ends mdac_bank
