ota_loop: differential and common-mode loop gain of the ota in the amplify and transfer phases

.include $ROOT/spice/trim_held.sp
.param mode=0
.param on={vdd} off=0

* one copy of the circuit for each injection, so that all four land in one plot; each has its own
* references because the injected currents would otherwise couple through them
xdv loop vinj=1 iinj=0 sign=-1
xdi loop vinj=0 iinj=1 sign=-1
xcv loop vinj=1 iinj=0 sign=1
xci loop vinj=0 iinj=1 sign=1

.subckt loop vinj=0 iinj=0 sign=1

* supplies and references
vdd avdd 0 {vdd}
vcm_src vcm_s 0 1.65
rcm vcm_s vcm 10
vrefp_src vrefp_s 0 2.15
rrefp vrefp_s vrefp 10
vrefn_src vrefn_s 0 1.15
rrefn vrefn_s vrefn 10

* stands in for the constant-gm bias, about 0.62x typical at slow cold, 0.85x at fast cold, 1.35x at slow hot
bbias avdd ibias i=10u*(temper < 0 ? (v(avdd) < 3.3 ? 0.62 : 0.85) : (temper > 100 ? 1.35 : 1))

* loop broken at both ota outputs: oap/oan drive, outp/outn are the rest of the circuit
xota sumn sump oap oan cmc ibias vcmref avdd 0 ota
vzp outp oap dc 0 ac {vinj}
vzn outn oan dc 0 ac {sign*vinj}
izp 0 outp dc 0 ac {iinj}
izn 0 outn dc 0 ac {sign*iinj}

* DC paths only: unity feedback and the charge balance of the sensing capacitors
lfp outp sump 1g
lfn outn sumn 1g
ecm1 cmset cmhalf outp vcm 0.5
ecm2 cmhalf vcmref outn vcm 0.5
lcm cmset cmc 1g

* cmfb as it stands in phase 1
vp1 p1 0 {on}
vp1b p1_b 0 {off}
vp2 p2 0 {off}
vp2b p2_b 0 {on}
xcmfb outp outn cmc vcm vcmref p1 p1_b p2 p2_b avdd 0 cmfb

* bank A amplifies with D = 0 (mode 0) or transfers (mode 1)
va_in a_in 0 {off}
va_inb a_in_b 0 {on}
va_top a_top 0 {off}
va_topb a_top_b 0 {on}
va_cso a_cso 0 {mode*vdd}
va_csob a_cso_b 0 {(1-mode)*vdd}
va_cfo a_cfo 0 {on}
va_cfob a_cfo_b 0 {off}
va_sum a_sum 0 {on}
va_sumb a_sum_b 0 {off}
va_dp a_dp 0 {off}
va_dpb a_dp_b 0 {on}
va_dz a_dz 0 {(1-mode)*vdd}
va_dzb a_dz_b 0 {mode*vdd}
va_dn a_dn 0 {off}
va_dnb a_dn_b 0 {on}
vta0 ta0 0 {vdd*(trim_a - 2*floor(trim_a/2))}
vta1 ta1 0 {vdd*(floor(trim_a/2) - 2*floor(trim_a/4))}
vta2 ta2 0 {vdd*(floor(trim_a/4) - 2*floor(trim_a/8))}
vta3 ta3 0 {vdd*floor(trim_a/8)}
vta0b ta0_b 0 {vdd - vdd*(trim_a - 2*floor(trim_a/2))}
vta1b ta1_b 0 {vdd - vdd*(floor(trim_a/2) - 2*floor(trim_a/4))}
vta2b ta2_b 0 {vdd - vdd*(floor(trim_a/4) - 2*floor(trim_a/8))}
vta3b ta3_b 0 {vdd - vdd*floor(trim_a/8)}
xbanka vcm vcm outp outn sump sumn vrefp vrefn vcm
+ a_in a_in_b a_top a_top_b a_cso a_cso_b a_cfo a_cfo_b a_sum a_sum_b a_dp a_dp_b a_dz a_dz_b a_dn a_dn_b
+ ta0 ta1 ta2 ta3 ta0_b ta1_b ta2_b ta3_b avdd 0 mdac_bank

* bank B samples the output
vb_top b_top 0 {on}
vb_topb b_top_b 0 {off}
vb_cso b_cso 0 {on}
vb_csob b_cso_b 0 {off}
vb_cfo b_cfo 0 {on}
vb_cfob b_cfo_b 0 {off}
vb_off b_off 0 {off}
vb_offb b_off_b 0 {on}
vtb0 tb0 0 {vdd*(trim_b - 2*floor(trim_b/2))}
vtb1 tb1 0 {vdd*(floor(trim_b/2) - 2*floor(trim_b/4))}
vtb2 tb2 0 {vdd*(floor(trim_b/4) - 2*floor(trim_b/8))}
vtb3 tb3 0 {vdd*floor(trim_b/8)}
vtb0b tb0_b 0 {vdd - vdd*(trim_b - 2*floor(trim_b/2))}
vtb1b tb1_b 0 {vdd - vdd*(floor(trim_b/2) - 2*floor(trim_b/4))}
vtb2b tb2_b 0 {vdd - vdd*(floor(trim_b/4) - 2*floor(trim_b/8))}
vtb3b tb3_b 0 {vdd - vdd*floor(trim_b/8)}
xbankb vcm vcm outp outn sump sumn vrefp vrefn vcm
+ b_off b_off_b b_top b_top_b b_cso b_cso_b b_cfo b_cfo_b b_off b_off_b b_off b_off_b b_off b_off_b b_off b_off_b
+ tb0 tb1 tb2 tb3 tb0_b tb1_b tb2_b tb3_b avdd 0 mdac_bank

* idle switches of mdac_core, open
xmn_idle_op outp 0 vcm 0 sg13_hv_nmos w=20u l=0.6u ng=2
xmp_idle_op outp avdd vcm avdd sg13_hv_pmos w=40u l=0.5u ng=4
xmn_idle_on outn 0 vcm 0 sg13_hv_nmos w=20u l=0.6u ng=2
xmp_idle_on outn avdd vcm avdd sg13_hv_pmos w=40u l=0.5u ng=4
xmn_idle_sp sump 0 vcm 0 sg13_hv_nmos w=10u l=0.6u ng=2
xmp_idle_sp sump avdd vcm avdd sg13_hv_pmos w=20u l=0.5u ng=4
xmn_idle_sn sumn 0 vcm 0 sg13_hv_nmos w=10u l=0.6u ng=2
xmp_idle_sn sumn avdd vcm avdd sg13_hv_pmos w=20u l=0.5u ng=4

* wire loads as in mdac_core, and the two comparators' inputs
cw_outp outp 0 50f
cw_outn outn 0 50f
cw_sump sump 0 20f
cw_sumn sumn 0 20f
ccomp_p outp 0 60f
ccomp_n outn 0 60f

.ends loop

.control
* a missing crossover leaves a margin of 0
foreach phase 0 1
  alterparam mode = $phase
  reset
  ac dec 40 100 10g

  * differential loop by Tian's method, from the voltage and the current injection
  let tv = -(v(xdv.oap) - v(xdv.oan))/(v(xdv.outp) - v(xdv.outn))
  let x = (v.xdi.vzp#branch - v.xdi.vzn#branch)/2
  let ti = x/(1 - x)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let fc = 0
  let phc = -180
  meas ac fc when tdb=0 fall=1
  if fc > 0
    meas ac phc find tph at=fc
  end
  let margin = 180 + phc
  set pm$phase = $&margin
  * ota gain at 100 Hz, where the 1 GH paths are still open and the load is not yet felt
  let ota = db((v(xdv.oap) - v(xdv.oan))/(v(xdv.sumn) - v(xdv.sump)))
  let gain = ota[0]
  set gain$phase = $&gain
  echo phase $phase differential: crossover $&fc Hz, margin $&margin deg, ota gain $&gain dB

  * common-mode loop
  let tv = -(v(xcv.oap) + v(xcv.oan))/(v(xcv.outp) + v(xcv.outn))
  let x = (v.xci.vzp#branch + v.xci.vzn#branch)/2
  let ti = x/(1 - x)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let fcm = 0
  let phcm = -180
  meas ac fcm when tdb=0 fall=1
  if fcm > 0
    meas ac phcm find tph at=fcm
  end
  let margin = 180 + phcm
  set cm$phase = $&margin
  echo phase $phase common mode: crossover $&fcm Hz, margin $&margin deg
end

let pm_deg = ($pm0 + $pm1 - abs($pm0 - $pm1))/2
let cm_pm_deg = ($cm0 + $cm1 - abs($cm0 - $cm1))/2
let dc_gain_db = ($gain0 + $gain1 - abs($gain0 - $gain1))/2
echo pm_deg = $&pm_deg
echo cm_pm_deg = $&cm_pm_deg
echo dc_gain_db = $&dc_gain_db
.endc
.end
