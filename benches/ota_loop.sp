ota_loop: differential and common-mode loop gain of the ota in the amplify and transfer phases, and its gain over the output swing

.include $ROOT/spice/ota.sp
.include $ROOT/spice/cmfb.sp
.include $ROOT/spice/mdac_bank.sp
.include $ROOT/spice/trim_held.sp
.param mode=0
.param on={vdd} off=0

* one copy of the circuit for each injection, so that all four land in one plot; each has its own
* supplies, bias and ladder because the injected currents would otherwise couple through them
xdv loop vinj=1 iinj=0 sign=-1
xdi loop vinj=0 iinj=1 sign=-1
xcv loop vinj=1 iinj=0 sign=1
xci loop vinj=0 iinj=1 sign=1

* five more copies with the differential output held from -1 V to +1 V, for the gain over the swing
xs0 loop vinj=1 iinj=0 sign=-1 swing=-1
xs1 loop vinj=1 iinj=0 sign=-1 swing=-0.5
xs2 loop vinj=1 iinj=0 sign=-1 swing=0
xs3 loop vinj=1 iinj=0 sign=-1 swing=0.5
xs4 loop vinj=1 iinj=0 sign=-1 swing=1

* with the extracted copy in the same circuit, the operating point at ff_cold settled every swing
* copy near zero output, so each starts from its held level; the bench still checks the level
.nodeset v(xs0.outp)=1.15 v(xs0.outn)=2.15 v(xs1.outp)=1.4 v(xs1.outn)=1.9 v(xs2.outp)=1.65 v(xs2.outn)=1.65
.nodeset v(xs3.outp)=1.9 v(xs3.outn)=1.4 v(xs4.outp)=2.15 v(xs4.outn)=1.15

* the drawn core's extraction, for the ota gain in its own wiring
xe extracted

.subckt loop vinj=0 iinj=0 sign=1 swing=0

* supplies
vdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vota avdd avdd_ota 0

* reference through 10 ohm, and the ladder for vcm and the thresholds
vrefp_src vrefp_s 0 2.15
rrefp vrefp_s vrefp 10
vrefn_src vrefn_s 0 1.15
rrefn vrefn_s vrefn 10
xladder vrefp vrefn vcm vthp vthn 0 ref_ladder

* bias, its second output into a diode like the second channel's input
xbias ibias_out ibias2 avdd 0 bias
vibias ibias_out ibias 0
xmload2 ibias2 ibias2 0 0 sg13_hv_nmos w=4u l=2u

* loop broken at both ota outputs: oap/oan drive, outp/outn are the rest of the circuit
xota sumn sump oap oan cmc ibias vcmref avdd_ota 0 ota
vzp outp oap dc 0 ac {vinj}
vzn outn oan dc 0 ac {sign*vinj}
izp 0 outp dc 0 ac {iinj}
izn 0 outn dc 0 ac {sign*iinj}

* DC paths only: unity feedback with the output held at swing, and the charge balance of the sensing capacitors
lfp outp fbp 1g
vswp fbp sump dc {swing/2}
lfn outn fbn 1g
vswn sumn fbn dc {swing/2}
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
xmn_idle_o outp 0 outn 0 sg13_hv_nmos w=20u l=0.6u ng=2
xmp_idle_o outp avdd outn avdd sg13_hv_pmos w=40u l=0.5u ng=4
xmn_idle_sp sump 0 vcm 0 sg13_hv_nmos w=10u l=0.6u ng=2
xmp_idle_sp sump avdd vcm avdd sg13_hv_pmos w=20u l=0.5u ng=4
xmn_idle_sn sumn 0 vcm 0 sg13_hv_nmos w=10u l=0.6u ng=2
xmp_idle_sn sumn avdd vcm avdd sg13_hv_pmos w=20u l=0.5u ng=4

* comparators, strobe held low in reset
vstrobe strobe 0 0
xcomphi outp outn vthp vthn strobe qh qh_b dh avdd dvdd 0 comparator
xcomplo outp outn vthn vthp strobe ql ql_b dl avdd dvdd 0 comparator

* wire loads of mdac_core and of the analog top
cw_outp outp 0 50f
cw_outn outn 0 50f
cw_sump sump 0 20f
cw_sumn sumn 0 20f
cw_top_outp outp 0 30f
cw_top_outn outn 0 30f
cw_vcm vcm 0 50f
cw_vthp vthp 0 20f
cw_vthn vthn 0 20f
cw_qh qh 0 15f
cw_ql ql 0 15f

.ends loop

.subckt extracted

* supplies, reference, ladder and bias as in the loop copies
vdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vrefp_src vrefp_s 0 2.15
rrefp vrefp_s vrefp 10
vrefn_src vrefn_s 0 1.15
rrefn vrefn_s vrefn 10
xladder vrefp vrefn vcm vthp vthn 0 ref_ladder
xbias ibias ibias2 avdd 0 bias
xmload2 ibias2 ibias2 0 0 sg13_hv_nmos w=4u l=2u

* bank A amplifies with D = 0 (mode 0) or transfers (mode 1), bank B samples the output
va_on on 0 {on}
va_off off 0 {off}
va_cso a_cso 0 {mode*vdd}
va_csob a_cso_b 0 {(1-mode)*vdd}
va_dz a_dz 0 {(1-mode)*vdd}
va_dzb a_dz_b 0 {mode*vdd}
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
xcore vcm vcm vrefp vrefn vcm ibias outp outn
+ off on off on a_cso a_cso_b on off on off off on a_dz a_dz_b off on
+ on off on off on off off on off on off on off on
+ off on on off off on
+ ta0 ta1 ta2 ta3 ta0_b ta1_b ta2_b ta3_b tb0 tb1 tb2 tb3 tb0_b tb1_b tb2_b tb3_b avdd 0 mdac_core

* dc paths into the core's summing nodes and cmfb input, open above a few hertz;
* the current injected into the summing nodes reaches the outputs through the ota alone
lfp outp fbp 1g
vfp fbp xcore.sump 0
lfn outn fbn 1g
vfn fbn xcore.sumn 0
ecm1 cmset cmhalf outp vcm 0.5
ecm2 cmhalf xcore.vcmref outn vcm 0.5
lcm cmset xcore.cmc 1g
izp 0 xcore.sump dc 0 ac 1
izn 0 xcore.sumn dc 0 ac -1

* comparators and the wire loads of the analog top
vstrobe strobe 0 0
xcomphi outp outn vthp vthn strobe qh qh_b dh avdd dvdd 0 comparator
xcomplo outp outn vthn vthp strobe ql ql_b dl avdd dvdd 0 comparator
cw_top_outp outp 0 30f
cw_top_outn outn 0 30f
cw_vcm vcm 0 50f
cw_vthp vthp 0 20f
cw_vthn vthn 0 20f
cw_qh qh 0 15f
cw_ql ql 0 15f

.ends extracted
.control
* operating point and the output levels of the swing copies, where a level that
* is missed by more than 20 mV fails the swing gain
op
let ibias_ua = 1e6*v.xdv.vibias#branch
let supply_ua = 1e6*v.xdv.vota#branch
echo operating point: ibias $&ibias_ua uA, ota supply $&supply_ua uA
set held = 0
foreach index 0 1 2 3 4
  let level = 1000
  let level = v(xs{$index}.outp) - v(xs{$index}.outn)
  echo swing copy $index: output $&level V
  if abs(level - ($index - 2)/2) < 0.02
    let count = $held + 1
    set held = $&count
    unlet count
  end
  unlet level
end

* every result is preset to a failing value and every vector is dropped after
* use, so a step that fails cannot pass on a value left from an earlier step
set least = 1000
foreach phase 0 1
  alterparam mode = $phase
  reset
  ac dec 40 100 10g

  * differential loop by Tian's method, from the voltage and the current injection
  let tvd = -(v(xdv.oap) - v(xdv.oan))/(v(xdv.outp) - v(xdv.outn))
  let xd = (v.xdi.vzp#branch - v.xdi.vzn#branch)/2
  let tid = xd/(1 - xd)
  let td = (tvd*tid - 1)/(tvd + tid + 2)
  let tdbd = db(td)
  let tphd = 180/pi*cph(td)
  let fc = 0
  let phc = -180
  meas ac fc when tdbd=0 fall=1
  if fc > 0
    meas ac phc find tphd at=fc
  end
  let margin = 180 + phc
  set pm$phase = $&margin

  * ota gain at 100 Hz, where the 1 GH paths are still open and the load is not yet felt,
  * in the schematic loop and in the drawn core's extraction
  let gain = 0
  let ota = db((v(xdv.oap) - v(xdv.oan))/(v(xdv.sumn) - v(xdv.sump)))
  let gain = ota[0]
  let drawn = 0
  let core = db((v(xe.outp) - v(xe.outn))/(v(xe.xcore.sumn) - v(xe.xcore.sump)))
  let drawn = core[0]
  set gain$phase = $&drawn
  echo phase $phase differential: crossover $&fc Hz, margin $&margin deg, ota gain $&gain dB, extracted core $&drawn dB
  unlet tvd xd tid td tdbd tphd fc phc margin gain ota drawn core

  * common-mode loop
  let tvc = -(v(xcv.oap) + v(xcv.oan))/(v(xcv.outp) + v(xcv.outn))
  let xc = (v.xci.vzp#branch + v.xci.vzn#branch)/2
  let tic = xc/(1 - xc)
  let tc = (tvc*tic - 1)/(tvc + tic + 2)
  let tdbc = db(tc)
  let tphc = 180/pi*cph(tc)
  let fcm = 0
  let phcm = -180
  meas ac fcm when tdbc=0 fall=1
  if fcm > 0
    meas ac phcm find tphc at=fcm
  end
  let margin = 180 + phcm
  set cm$phase = $&margin
  echo phase $phase common mode: crossover $&fcm Hz, margin $&margin deg
  unlet tvc xc tic tc tdbc tphc fcm phcm margin

  * gain over the swing at 100 Hz
  foreach index 0 1 2 3 4
    let gain = 0
    let ota = db((v(xs{$index}.oap) - v(xs{$index}.oan))/(v(xs{$index}.sumn) - v(xs{$index}.sump)))
    let gain = ota[0]
    echo phase $phase swing copy $index: ota gain $&gain dB
    let least = $least
    let least = (least + gain - abs(least - gain))/2
    set least = $&least
    unlet gain ota least
  end
end

let pm_deg = ($pm0 + $pm1 - abs($pm0 - $pm1))/2
let cm_pm_deg = ($cm0 + $cm1 - abs($cm0 - $cm1))/2
let dc_gain_db = ($gain0 + $gain1 - abs($gain0 - $gain1))/2
let swing_gain_db = $least
if $held < 5
  let swing_gain_db = 0
end
echo pm_deg = $&pm_deg
echo cm_pm_deg = $&cm_pm_deg
echo dc_gain_db = $&dc_gain_db
echo swing_gain_db = $&swing_gain_db
.endc
.end
