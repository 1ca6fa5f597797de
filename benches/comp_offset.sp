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

* supplies
vav avdd 0 {vdd}
vdv dvdd 0 {dvdd}

* strobe from the clock path, one a phase from the 6 MHz CLK
vclk clk_src 0 pulse(0 {dvdd} 10n 1n 1n 82.333n 166.667n)
rclk clk_src clk_pin 50
xls clk_pin clk clk_b avdd dvdd 0 level_shifter
xcg clk p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b strobe avdd 0 clock_gen
cw_strobe strobe 0 20f

xhi inp_hi inn_hi vthp vthn strobe q_hi qb_hi dout_hi avdd dvdd 0 comparator
xlo inp_lo inn_lo vthn vthp strobe q_lo qb_lo dout_lo avdd dvdd 0 comparator

* switch_ctrl gates and the logic input
cqh q_hi 0 50f
cqbh qb_hi 0 50f
cql q_lo 0 50f
cqbl qb_lo 0 50f
cdh dout_hi 0 20f
cdl dout_lo 0 20f

* the clock generator's operating point needs the shunt (doc/failures/clock_gen_operating_point.md)
.option rshunt=1e9

.save v(q_hi) v(qb_hi) v(q_lo) v(qb_lo)

.control
* one bisection step a strobe: the transient stops 2 ns before each CLK edge,
* reads the decisions of the strobe before, and moves the inputs for the next
let span = 0.128
let lo_hi = 0.25 - span
let up_hi = 0.25 + span
let lo_lo = -0.25 - span
let up_lo = -0.25 + span
let vd_hi = 0.25
let vd_lo = -0.25
let garbled = 0
let step = 0
let t_stop = 91.8n
stop when time > $&t_stop
tran 1n 860n 0 1n
while step < 10
  let last = length(time) - 1
  let q_hi_v = v(q_hi)[last]
  let qb_hi_v = v(qb_hi)[last]
  let q_lo_v = v(q_lo)[last]
  let qb_lo_v = v(qb_lo)[last]

  * the first strobe after the operating point is not used
  if step > 0
    if abs(q_hi_v - qb_hi_v) < 1
      let garbled = 1
    end
    if abs(q_lo_v - qb_lo_v) < 1
      let garbled = 1
    end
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
  end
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
  let step = step + 1
  delete all
  let t_stop = t_stop + 83.333n
  stop when time > $&t_stop
  resume
end

let off_hi_mv = 1000 * (lo_hi + up_hi) / 2 - 250
let off_lo_mv = 1000 * (lo_lo + up_lo) / 2 + 250
let max_mv = abs(off_hi_mv)
if abs(off_lo_mv) > max_mv
  let max_mv = abs(off_lo_mv)
end

* a trip point at the end of the span was never bracketed
let edge_mv = 1000 * span - 1
if abs(off_hi_mv) > edge_mv
  let garbled = 1
end
if abs(off_lo_mv) > edge_mv
  let garbled = 1
end
if garbled > 0
  echo "error: a comparator gave no clear decision or its trip point lies outside the search span"
else
  echo "off_hi_mv = $&off_hi_mv"
  echo "off_lo_mv = $&off_lo_mv"
  echo "max_mv = $&max_mv"
end
.endc

.end
