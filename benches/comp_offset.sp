comparator trip points by bisection, both comparators on the ladder

* reference and ladder
vrp refp_src 0 2.15
vrn refn_src 0 1.15
rrp refp_src vrefp 10
rrn refn_src vrefn 10
xladder vrefp vrefn vcm vthp vthn 0 ref_ladder

* inputs around vcm, one pair a comparator
vcmi cmi 0 1.65
vhp hp_src cmi dc 0.125
vhn hn_src cmi dc -0.125
vlp lp_src cmi dc -0.125
vln ln_src cmi dc 0.125
rhp hp_src inp_hi 1k
rhn hn_src inn_hi 1k
rlp lp_src inp_lo 1k
rln ln_src inn_lo 1k

* supplies, and two strobes one phase apart
vav avdd 0 {vdd}
vdv dvdd 0 {dvdd}
vstb strobe 0 pwl(0 0 5n 0 5.5n {vdd} 15n {vdd} 15.5n 0 88.5n 0 89n {vdd})

xhi inp_hi inn_hi vthp vthn strobe q_hi qb_hi dout_hi avdd dvdd 0 comparator
xlo inp_lo inn_lo vthn vthp strobe q_lo qb_lo dout_lo avdd dvdd 0 comparator

* switch_ctrl gates and the logic input
cqh q_hi 0 50f
cqbh qb_hi 0 50f
cql q_lo 0 50f
cqbl qb_lo 0 50f
cdh dout_hi 0 20f
cdl dout_lo 0 20f

.save v(q_hi) v(qb_hi) v(q_lo) v(qb_lo)

.control
let span = 0.256
let lo_hi = 0.25 - span
let up_hi = 0.25 + span
let lo_lo = -0.25 - span
let up_lo = -0.25 + span
let step = 0
while step < 10
  let vd_hi = (lo_hi + up_hi) / 2
  let vd_lo = (lo_lo + up_lo) / 2
  let half = vd_hi / 2
  alter vhp dc = half
  let half = -vd_hi / 2
  alter vhn dc = half
  let half = vd_lo / 2
  alter vlp dc = half
  let half = -vd_lo / 2
  alter vln dc = half
  tran 0.5n 99n
  meas tran q_hi_v find v(q_hi) at=98.5n
  meas tran qb_hi_v find v(qb_hi) at=98.5n
  meas tran q_lo_v find v(q_lo) at=98.5n
  meas tran qb_lo_v find v(qb_lo) at=98.5n
  if q_hi_v > qb_hi_v
    let up_hi = vd_hi
  else
    let lo_hi = vd_hi
  end
  if q_lo_v > qb_lo_v
    let up_lo = vd_lo
  else
    let lo_lo = vd_lo
  end
  destroy all
  let step = step + 1
end
let off_hi_mv = 1000 * (lo_hi + up_hi) / 2 - 250
let off_lo_mv = 1000 * (lo_lo + up_lo) / 2 + 250
let max_mv = abs(off_hi_mv)
if abs(off_lo_mv) > max_mv
  let max_mv = abs(off_lo_mv)
end
echo "off_hi_mv = $&off_hi_mv"
echo "off_lo_mv = $&off_lo_mv"
echo "max_mv = $&max_mv"
.endc

.end
