comparator decision time at 1 mV overdrive, output edges and ladder kickback

* reference and ladder
vrp refp_src 0 2.15
vrn refn_src 0 1.15
rrp refp_src vrefp 10
rrn refn_src vrefn 10
xladder vrefp vrefn vcm vthp vthn 0 ref_ladder

* input around vcm, a dc part for the search and a stepped part for the decisions
vcmi cmi 0 1.65
vdp dp cmi dc 0.125
vdn dn cmi dc -0.125
vsp inp_src dp pwl(0 0 1 0)
vsn inn_src dn pwl(0 0 1 0)
rip inp_src inp 1k
rin inn_src inn 1k

* one strobe a phase, 10 ns high
vstb strobe 0 pwl(0 0 5n 0 5.5n {vdd} 15n {vdd} 15.5n 0
+ 88.5n 0 89n {vdd} 98.5n {vdd} 99n 0
+ 172n 0 172.5n {vdd} 182n {vdd} 182.5n 0
+ 255.5n 0 256n {vdd} 265.5n {vdd} 266n 0
+ 339n 0 339.5n {vdd} 349n {vdd} 349.5n 0
+ 422.5n 0 423n {vdd} 432.5n {vdd} 433n 0)

vav avdd 0 {vdd}
vdv dvdd 0 {dvdd}
xhi inp inn vthp vthn strobe q_hi qb_hi dout_hi avdd dvdd 0 comparator
xlo inp inn vthn vthp strobe q_lo qb_lo dout_lo avdd dvdd 0 comparator

* switch_ctrl gates and the logic input
cqh q_hi 0 50f
cqbh qb_hi 0 50f
cql q_lo 0 50f
cqbl qb_lo 0 50f
cdh dout_hi 0 20f
cdl dout_lo 0 20f

.save v(strobe) v(q_hi) v(qb_hi) v(dout_hi) v(vthp) v(vthn) v(avdd) v(dvdd) i(vstb) i(vrp)

.control

* trip point of xhi in this deck, found as in comp_offset. Both comparators kick the same
* 1 kohm inputs, which moves it by up to 40 mV, so the overdrive is taken from it.
let span = 0.128
let lo = 0.25 - span
let up = 0.25 + span
let step = 0
while step < 10
  let vd = (lo + up) / 2
  let half = vd / 2
  alter vdp dc = half
  let half = -vd / 2
  alter vdn dc = half
  tran 0.5n 98n
  meas tran q_v find v(q_hi) at=97.5n
  meas tran qb_v find v(qb_hi) at=97.5n
  if q_v > qb_v
    let up = vd
  else
    let lo = vd
  end
  destroy all
  let step = step + 1
end
let trip_mv = 1000 * (lo + up) / 2
echo "trip_mv = $&trip_mv"

* aperture: the input is held 2 mV past the trip point for the strobe at 88.5 ns, after -20 mV
* for the one before, and moves 400 mV the wrong way from delta after the strobe's mid-swing
* (88.75 ns). The aperture is the shortest delta found that keeps the held decision; after it
* a move of the input, as the main edge makes it, no longer reaches the decision.
let half = (lo + up) / 4
alter vdp dc = half
let half = -(lo + up) / 4
alter vdn dc = half
let early = 0
let late = 1.5e-9
let step = 0
while step < 5
  let delta = (early + late) / 2
  let t_move = 88.75e-9 + delta
  let t_moved = t_move + 0.1e-9
  alter @vsp[pwl] = [ 0 -10m 50n -10m 51n 1m $&t_move 1m $&t_moved -199m ]
  alter @vsn[pwl] = [ 0 10m 50n 10m 51n -1m $&t_move -1m $&t_moved 199m ]
  tran 0.1n 98n
  meas tran q_v find v(q_hi) at=97.5n
  meas tran qb_v find v(qb_hi) at=97.5n
  if q_v > qb_v
    let late = delta
  else
    let early = delta
  end
  destroy all
  let step = step + 1
end
let aperture_ns = 1e9 * late
echo "aperture_ns = $&aperture_ns"

* overdrive a strobe: -20, +1, -1, +20, -20, +20 mV
let half = (lo + up) / 4
alter vdp dc = half
let half = -(lo + up) / 4
alter vdn dc = half
alter @vsp[pwl] = [ 0 -10m 80n -10m 81n 0.5m 160n 0.5m 161n -0.5m 240n -0.5m 241n 10m 320n 10m 321n -10m 400n -10m 401n 10m ]
alter @vsn[pwl] = [ 0 10m 80n 10m 81n -0.5m 160n -0.5m 161n 0.5m 240n 0.5m 241n -10m 320n -10m 321n 10m 400n 10m 401n -10m ]
tran 0.1n 440n

let half_avdd = v(avdd)[0] / 2
let half_dvdd = v(dvdd)[0] / 2
let lo_dvdd = v(dvdd)[0] / 10
let hi_dvdd = 0.9 * v(dvdd)[0]
meas tran t_q_rise trig v(strobe) val=$&half_avdd rise=2 targ v(q_hi) val=$&half_avdd rise=1 td=80n
meas tran t_q_fall trig v(strobe) val=$&half_avdd rise=3 targ v(q_hi) val=$&half_avdd fall=1 td=170n
meas tran t_d_rise trig v(strobe) val=$&half_avdd rise=2 targ v(dout_hi) val=$&half_dvdd rise=1 td=80n
meas tran t_d_fall trig v(strobe) val=$&half_avdd rise=3 targ v(dout_hi) val=$&half_dvdd fall=1 td=170n
meas tran t_dout_rise trig v(dout_hi) val=$&lo_dvdd rise=1 td=80n targ v(dout_hi) val=$&hi_dvdd rise=1 td=80n
meas tran t_dout_fall trig v(dout_hi) val=$&hi_dvdd fall=1 td=170n targ v(dout_hi) val=$&lo_dvdd fall=1 td=170n
meas tran q_strobe integ i(vstb) from=88.4n to=89.6n

* tap difference just before each strobe against its value before the first
meas tran tapp_0 find v(vthp) at=4n
meas tran tapn_0 find v(vthn) at=4n
let kick = 0
foreach at 88n 171.5n 255n 338.5n 422n
  meas tran tapp_k find v(vthp) at=$at
  meas tran tapn_k find v(vthn) at=$at
  let err = abs(tapp_k - tapn_k - tapp_0 + tapn_0)
  if err > kick
    let kick = err
  end
end

let decision_ns = 1e9 * t_q_rise
if t_q_fall > t_q_rise
  let decision_ns = 1e9 * t_q_fall
end
let dout_ns = 1e9 * t_d_rise
if t_d_fall > t_d_rise
  let dout_ns = 1e9 * t_d_fall
end
let rise_ns = 1e9 * t_dout_rise
let fall_ns = 1e9 * t_dout_fall
let strobe_ff = -1e15 * q_strobe / v(avdd)[0] / 2
let kick_uv = 1e6 * kick
let ladder_ua = -1e6 * i(vrp)[0]
echo "decision_ns = $&decision_ns"
echo "dout_ns = $&dout_ns"
echo "dout_rise_ns = $&rise_ns"
echo "dout_fall_ns = $&fall_ns"
echo "strobe_ff = $&strobe_ff"
echo "kick_uv = $&kick_uv"
echo "ladder_ua = $&ladder_ua"
.endc

.end
