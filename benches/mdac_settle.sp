mdac_settle: full-scale residue step of bank A from -1 V held by bank B to +1 V

.include $ROOT/spice/mdac_core.sp
.include $ROOT/spice/trim_held.sp

* supplies and references, fed through 10 ohm
vdd avdd 0 {vdd}
vcm_src vcm_s 0 1.65
rcm vcm_s vcm 10
vrefp_src vrefp_s 0 2.15
rrefp vrefp_s vrefp 10
vrefn_src vrefn_s 0 1.15
rrefn vrefn_s vrefn 10

* stands in for the constant-gm bias, about 0.62x typical at slow cold, 0.85x at fast cold, 1.35x at slow hot
bbias avdd ibias i=10u*(temper < 0 ? (v(avdd) < 3.3 ? 0.62 : 0.85) : (temper > 100 ? 1.35 : 1))

xcore inp inn vrefp vrefn vcm ibias outp outn
+ a_in a_in_b a_top a_top_b a_cso a_cso_b a_cfo a_cfo_b a_sum a_sum_b a_dp a_dp_b a_dz a_dz_b a_dn a_dn_b
+ b_top b_top_b b_cso b_cso_b b_cfo b_cfo_b b_sum b_sum_b b_dp b_dp_b b_dz b_dz_b b_dn b_dn_b
+ idle idle_b p1 p1_b p2 p2_b
+ ta0 ta1 ta2 ta3 ta0_b ta1_b ta2_b ta3_b tb0 tb1 tb2 tb3 tb0_b tb1_b tb2_b tb3_b avdd 0 mdac_core

* the two comparators' inputs
ccomp_p outp 0 60f
ccomp_n outn 0 60f

* held trim codes
vta0 ta0 0 {vdd*(trim_a - 2*floor(trim_a/2))}
vta1 ta1 0 {vdd*(floor(trim_a/2) - 2*floor(trim_a/4))}
vta2 ta2 0 {vdd*(floor(trim_a/4) - 2*floor(trim_a/8))}
vta3 ta3 0 {vdd*floor(trim_a/8)}
vta0b ta0_b 0 {vdd - vdd*(trim_a - 2*floor(trim_a/2))}
vta1b ta1_b 0 {vdd - vdd*(floor(trim_a/2) - 2*floor(trim_a/4))}
vta2b ta2_b 0 {vdd - vdd*(floor(trim_a/4) - 2*floor(trim_a/8))}
vta3b ta3_b 0 {vdd - vdd*floor(trim_a/8)}
vtb0 tb0 0 {vdd*(trim_b - 2*floor(trim_b/2))}
vtb1 tb1 0 {vdd*(floor(trim_b/2) - 2*floor(trim_b/4))}
vtb2 tb2 0 {vdd*(floor(trim_b/4) - 2*floor(trim_b/8))}
vtb3 tb3 0 {vdd*floor(trim_b/8)}
vtb0b tb0_b 0 {vdd - vdd*(trim_b - 2*floor(trim_b/2))}
vtb1b tb1_b 0 {vdd - vdd*(floor(trim_b/2) - 2*floor(trim_b/4))}
vtb2b tb2_b 0 {vdd - vdd*(floor(trim_b/4) - 2*floor(trim_b/8))}
vtb3b tb3_b 0 {vdd - vdd*floor(trim_b/8)}

* input, -1 V then +1 V differential, through 1 kohm per side; it steps while bank A is not tracking
vinp_src inp_s 0 pwl(0 1.15 623.334n 1.15 624.334n 2.15)
rinp inp_s inp 1k
vinn_src inn_s 0 pwl(0 2.15 623.334n 2.15 624.334n 1.15)
rinn inn_s inn 1k

* gate drives: two clock cycles in track and idle let the cmfb settle from the
* operating point; then three track phases, transfer into bank B, bank B holds -1 V while bank A tracks +1 V,
* then bank A amplifies with D = +1 for 500 ns; top and sum open on the early phase as in mdac_gain
va_in a_in 0 pwl(0 {vdd} 416.167n {vdd} 416.667n 0 418.667n 0 419.167n {vdd} 499.501n {vdd} 500.001n 0
+ 502.001n 0 502.501n {vdd} 582.834n {vdd} 583.334n 0 668.667n 0 669.167n {vdd} 749.501n {vdd} 750.001n 0)
va_in_b a_in_b 0 pwl(0 0 416.167n 0 416.667n {vdd} 418.667n {vdd} 419.167n 0 499.501n 0 500.001n {vdd}
+ 502.001n {vdd} 502.501n 0 582.834n 0 583.334n {vdd} 668.667n {vdd} 669.167n 0 749.501n 0 750.001n {vdd})
va_top a_top 0 pwl(0 {vdd} 414.667n {vdd} 415.167n 0 418.667n 0 419.167n {vdd} 498.001n {vdd} 498.501n 0
+ 502.001n 0 502.501n {vdd} 581.334n {vdd} 581.834n 0 668.667n 0 669.167n {vdd} 748.001n {vdd} 748.501n 0)
va_top_b a_top_b 0 pwl(0 0 414.667n 0 415.167n {vdd} 418.667n {vdd} 419.167n 0 498.001n 0 498.501n {vdd}
+ 502.001n {vdd} 502.501n 0 581.334n 0 581.834n {vdd} 668.667n {vdd} 669.167n 0 748.001n 0 748.501n {vdd})
va_cso a_cso 0 pwl(0 0 585.334n 0 585.834n {vdd} 666.167n {vdd} 666.667n 0)
va_cso_b a_cso_b 0 pwl(0 {vdd} 585.334n {vdd} 585.834n 0 666.167n 0 666.667n {vdd})
va_cfo a_cfo 0 pwl(0 0 585.334n 0 585.834n {vdd} 666.167n {vdd} 666.667n 0 752.001n 0 752.501n {vdd}
+ 1249.501n {vdd} 1250.001n 0)
va_cfo_b a_cfo_b 0 pwl(0 {vdd} 585.334n {vdd} 585.834n 0 666.167n 0 666.667n {vdd} 752.001n {vdd} 752.501n 0
+ 1249.501n 0 1250.001n {vdd})
va_sum a_sum 0 pwl(0 0 585.334n 0 585.834n {vdd} 664.667n {vdd} 665.167n 0 752.001n 0 752.501n {vdd}
+ 1248.001n {vdd} 1248.501n 0)
va_sum_b a_sum_b 0 pwl(0 {vdd} 585.334n {vdd} 585.834n 0 664.667n 0 665.167n {vdd} 752.001n {vdd} 752.501n 0
+ 1248.001n 0 1248.501n {vdd})
va_dp a_dp 0 pwl(0 0 752.001n 0 752.501n {vdd} 1249.501n {vdd} 1250.001n 0)
va_dp_b a_dp_b 0 pwl(0 {vdd} 752.001n {vdd} 752.501n 0 1249.501n 0 1250.001n {vdd})
va_dz a_dz 0 pwl(0 0)
va_dz_b a_dz_b 0 pwl(0 {vdd})
va_dn a_dn 0 pwl(0 0)
va_dn_b a_dn_b 0 pwl(0 {vdd})
vb_top b_top 0 pwl(0 {vdd} 414.667n {vdd} 415.167n 0 418.667n 0 419.167n {vdd} 498.001n {vdd} 498.501n 0
+ 502.001n 0 502.501n {vdd} 581.334n {vdd} 581.834n 0 585.334n 0 585.834n {vdd} 664.667n {vdd} 665.167n 0
+ 752.001n 0 752.501n {vdd} 1248.001n {vdd} 1248.501n 0)
vb_top_b b_top_b 0 pwl(0 0 414.667n 0 415.167n {vdd} 418.667n {vdd} 419.167n 0 498.001n 0 498.501n {vdd}
+ 502.001n {vdd} 502.501n 0 581.334n 0 581.834n {vdd} 585.334n {vdd} 585.834n 0 664.667n 0 665.167n {vdd}
+ 752.001n {vdd} 752.501n 0 1248.001n 0 1248.501n {vdd})
vb_cso b_cso 0 pwl(0 0 585.334n 0 585.834n {vdd} 666.167n {vdd} 666.667n 0 668.667n 0 669.167n {vdd}
+ 749.501n {vdd} 750.001n 0 752.001n 0 752.501n {vdd} 1249.501n {vdd} 1250.001n 0)
vb_cso_b b_cso_b 0 pwl(0 {vdd} 585.334n {vdd} 585.834n 0 666.167n 0 666.667n {vdd} 668.667n {vdd} 669.167n 0
+ 749.501n 0 750.001n {vdd} 752.001n {vdd} 752.501n 0 1249.501n 0 1250.001n {vdd})
vb_cfo b_cfo 0 pwl(0 {vdd} 416.167n {vdd} 416.667n 0 418.667n 0 419.167n {vdd} 499.501n {vdd} 500.001n 0
+ 502.001n 0 502.501n {vdd} 582.834n {vdd} 583.334n 0 585.334n 0 585.834n {vdd} 666.167n {vdd} 666.667n 0
+ 668.667n 0 669.167n {vdd} 749.501n {vdd} 750.001n 0 752.001n 0 752.501n {vdd} 1249.501n {vdd} 1250.001n 0)
vb_cfo_b b_cfo_b 0 pwl(0 0 416.167n 0 416.667n {vdd} 418.667n {vdd} 419.167n 0 499.501n 0 500.001n {vdd}
+ 502.001n {vdd} 502.501n 0 582.834n 0 583.334n {vdd} 585.334n {vdd} 585.834n 0 666.167n 0 666.667n {vdd}
+ 668.667n {vdd} 669.167n 0 749.501n 0 750.001n {vdd} 752.001n {vdd} 752.501n 0 1249.501n 0 1250.001n {vdd})
vb_sum b_sum 0 pwl(0 0 668.667n 0 669.167n {vdd} 748.001n {vdd} 748.501n 0)
vb_sum_b b_sum_b 0 pwl(0 {vdd} 668.667n {vdd} 669.167n 0 748.001n 0 748.501n {vdd})
vb_dp b_dp 0 pwl(0 0)
vb_dp_b b_dp_b 0 pwl(0 {vdd})
vb_dz b_dz 0 pwl(0 {vdd} 416.167n {vdd} 416.667n 0 418.667n 0 419.167n {vdd} 499.501n {vdd} 500.001n 0
+ 502.001n 0 502.501n {vdd} 582.834n {vdd} 583.334n 0)
vb_dz_b b_dz_b 0 pwl(0 0 416.167n 0 416.667n {vdd} 418.667n {vdd} 419.167n 0 499.501n 0 500.001n {vdd}
+ 502.001n {vdd} 502.501n 0 582.834n 0 583.334n {vdd})
vb_dn b_dn 0 pwl(0 0)
vb_dn_b b_dn_b 0 pwl(0 {vdd})
vidle idle 0 pwl(0 {vdd} 416.167n {vdd} 416.667n 0 418.667n 0 419.167n {vdd} 499.501n {vdd} 500.001n 0
+ 502.001n 0 502.501n {vdd} 582.834n {vdd} 583.334n 0)
vidle_b idle_b 0 pwl(0 0 416.167n 0 416.667n {vdd} 418.667n {vdd} 419.167n 0 499.501n 0 500.001n {vdd}
+ 502.001n {vdd} 502.501n 0 582.834n 0 583.334n {vdd})
vp1 p1 0 pwl(0 {vdd} 82.833n {vdd} 83.333n 0 168.667n 0 169.167n {vdd} 249.500n {vdd} 250.000n 0 335.334n 0
+ 335.834n {vdd} 416.167n {vdd} 416.667n 0 502.001n 0 502.501n {vdd} 582.834n {vdd} 583.334n 0 668.667n 0
+ 669.167n {vdd} 749.501n {vdd} 750.001n 0)
vp1_b p1_b 0 pwl(0 0 82.833n 0 83.333n {vdd} 168.667n {vdd} 169.167n 0 249.500n 0 250.000n {vdd}
+ 335.334n {vdd} 335.834n 0 416.167n 0 416.667n {vdd} 502.001n {vdd} 502.501n 0 582.834n 0 583.334n {vdd}
+ 668.667n {vdd} 669.167n 0 749.501n 0 750.001n {vdd})
vp2 p2 0 pwl(0 0 85.333n 0 85.833n {vdd} 166.167n {vdd} 166.667n 0 252.000n 0 252.500n {vdd} 332.834n {vdd}
+ 333.334n 0 418.667n 0 419.167n {vdd} 499.501n {vdd} 500.001n 0 585.334n 0 585.834n {vdd} 666.167n {vdd}
+ 666.667n 0 752.001n 0 752.501n {vdd} 1249.501n {vdd} 1250.001n 0)
vp2_b p2_b 0 pwl(0 {vdd} 85.333n {vdd} 85.833n 0 166.167n 0 166.667n {vdd} 252.000n {vdd} 252.500n 0
+ 332.834n 0 333.334n {vdd} 418.667n {vdd} 419.167n 0 499.501n 0 500.001n {vdd} 585.334n {vdd} 585.834n 0
+ 666.167n 0 666.667n {vdd} 752.001n {vdd} 752.501n 0 1249.501n 0 1250.001n {vdd})

.save v(outp) v(outn)

.control
* the analysis runs here only; a .tran line would repeat it in batch mode
tran 0.1n 1250n
let vd = v(outp) - v(outn)

* the step starts with the drive edge at 418.667 ns
meas tran held find vd at=748.001n
meas tran early find vd at=822.001n
meas tran final find vd at=1248.001n
let err_mv = abs(early - final)*1000
let step_v = final - held
echo err_mv = $&err_mv
echo step_v = $&step_v
.endc
.end
