.subckt level_shifter in out out_b avdd dvdd vss

* input inverter on dvdd
xmi1 in_b in dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u ; twice the nmos for a mid threshold
xmi2 in_b in vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum, drives one gate

* cross-coupled stage
* the pull-downs see dvdd on their gates only, so they keep the short hv length for drive
xmn1 set in vss vss sg13_hv_nmos w=2u l=0.45u ; overpowers the pull-up at dvdd 1.08 V, ss_cold
xmn2 reset in_b vss vss sg13_hv_nmos w=2u l=0.45u ; same as xmn1
xmp1 set reset avdd avdd sg13_hv_pmos w=0.3u l=1u ; weak, loses to xmn1 at 1.08 V gate drive
xmp2 reset set avdd avdd sg13_hv_pmos w=0.3u l=1u ; same as xmp1

* output buffers
* the first inverters switch low so that the slow pull-up edge is caught early
xmb1 set_b set avdd avdd sg13_hv_pmos w=0.3u l=0.5u ; skewed low threshold
xmb2 set_b set vss vss sg13_hv_nmos w=1u l=0.6u ; skewed low threshold
xmb3 reset_b reset avdd avdd sg13_hv_pmos w=0.3u l=0.5u ; skewed low threshold
xmb4 reset_b reset vss vss sg13_hv_nmos w=1u l=0.6u ; skewed low threshold
xmb5 out_b set_b avdd avdd sg13_hv_pmos w=3u l=0.5u ; 3:1 balances rise and fall
xmb6 out_b set_b vss vss sg13_hv_nmos w=1u l=0.6u ; drives 50 fF in 0.3 ns at ss_cold
xmb7 out reset_b avdd avdd sg13_hv_pmos w=3u l=0.5u ; 3:1 balances rise and fall
xmb8 out reset_b vss vss sg13_hv_nmos w=1u l=0.6u ; drives 50 fF in 0.3 ns at ss_cold

.ends level_shifter
