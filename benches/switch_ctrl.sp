switch control decoding and closure time through the real clock path

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* 33 MHz, so that every mode fits in five short cycles
vclk clk_source 0 pulse(0 {dvdd} 5n 1n 1n 14n 30n)
rclk clk_source clk_pin 100
xls clk_pin clk clk_b avdd dvdd 0 level_shifter
xcg clk p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b strobe avdd 0 clock_gen

* estimate: two comparator strobe inputs of about 20 fF each
cstrobe strobe 0 40f

* modes from the level shifters change 1 ns after the CLK edge half a cycle ahead of their phase
* cycles 0 and 1 track, 1.2 transfers, 2 to 4 convert with D = +1, 0 and -1
vtrack1 track1_source 0 pwl(0 {vdd} 51.5n {vdd} 52n 0)
vtrack2 track2_source 0 pwl(0 {vdd} 36.5n {vdd} 37n 0)
vxfer2 xfer2_source 0 pwl(0 0 36.5n 0 37n {vdd} 66.5n {vdd} 67n 0)
vconv1 conv1_source 0 pwl(0 0 51.5n 0 52n {vdd})
vconv2 conv2_source 0 pwl(0 0 66.5n 0 67n {vdd})
rtrack1 track1_source track1 1k
rtrack2 track2_source track2 1k
rxfer2 xfer2_source xfer2 1k
rconv1 conv1_source conv1 1k
rconv2 conv2_source conv2 1k

* latched decisions from the comparators, on avdd
vqh qh_source 0 pwl(0 {vdd} 96.5n {vdd} 97n 0)
vql ql_source 0 pwl(0 {vdd} 126.5n {vdd} 127n 0)
rqh qh_source qh 1k
rql ql_source ql 1k

xsc p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b
+ track1 track2 xfer2 conv1 conv2 qh ql
+ a_in a_in_b a_top a_top_b a_cso a_cso_b a_cfo a_cfo_b a_sum a_sum_b a_dp a_dp_b a_dz a_dz_b a_dn a_dn_b
+ b_top b_top_b b_cso b_cso_b b_cfo b_cfo_b b_sum b_sum_b b_dp b_dp_b b_dz b_dz_b b_dn b_dn_b
+ idle idle_b avdd 0 switch_ctrl

* estimate: transmission gates and wire on every drive, until the mdac reports its own
cg_a_in a_in 0 150f
cg_a_in_b a_in_b 0 150f
cg_a_top a_top 0 150f
cg_a_top_b a_top_b 0 150f
cg_a_cso a_cso 0 150f
cg_a_cso_b a_cso_b 0 150f
cg_a_cfo a_cfo 0 150f
cg_a_cfo_b a_cfo_b 0 150f
cg_a_sum a_sum 0 150f
cg_a_sum_b a_sum_b 0 150f
cg_a_dp a_dp 0 150f
cg_a_dp_b a_dp_b 0 150f
cg_a_dz a_dz 0 150f
cg_a_dz_b a_dz_b 0 150f
cg_a_dn a_dn 0 150f
cg_a_dn_b a_dn_b 0 150f
cg_b_top b_top 0 150f
cg_b_top_b b_top_b 0 150f
cg_b_cso b_cso 0 150f
cg_b_cso_b b_cso_b 0 150f
cg_b_cfo b_cfo 0 150f
cg_b_cfo_b b_cfo_b 0 150f
cg_b_sum b_sum 0 150f
cg_b_sum_b b_sum_b 0 150f
cg_b_dp b_dp 0 150f
cg_b_dp_b b_dp_b 0 150f
cg_b_dz b_dz 0 150f
cg_b_dz_b b_dz_b 0 150f
cg_b_dn b_dn 0 150f
cg_b_dn_b b_dn_b 0 150f
cg_idle idle 0 150f
cg_idle_b idle_b 0 150f

* the shunt lets the operating point converge at ff_cold, and the looser reltol moves no
* timing figure by more than 20 ps
.option rshunt=1e12 reltol=1e-3

* closure of a drive pair, from its phase at mid-swing to both gates within 10% of the rails
.meas tran p1_c1 when v(p1)={vdd/2} rise=1 td=30n
.meas tran p2_c1 when v(p2)={vdd/2} rise=1 td=44n
.meas tran p1_c2 when v(p1)={vdd/2} rise=1 td=60n
.meas tran p2_c2 when v(p2)={vdd/2} rise=1 td=74n
.meas tran p1_c3 when v(p1)={vdd/2} rise=1 td=90n
.meas tran p2_c3 when v(p2)={vdd/2} rise=1 td=104n
.meas tran p1_c4 when v(p1)={vdd/2} rise=1 td=120n
.meas tran p2_c4 when v(p2)={vdd/2} rise=1 td=134n
.meas tran a_in_on when v(a_in)={0.9*vdd} rise=1 td=30n
.meas tran a_in_b_on when v(a_in_b)={0.1*vdd} fall=1 td=30n
.meas tran a_cso_on when v(a_cso)={0.9*vdd} rise=1 td=44n
.meas tran a_cso_b_on when v(a_cso_b)={0.1*vdd} fall=1 td=44n
.meas tran b_sum_on when v(b_sum)={0.9*vdd} rise=1 td=60n
.meas tran b_sum_b_on when v(b_sum_b)={0.1*vdd} fall=1 td=60n
.meas tran b_dp_on when v(b_dp)={0.9*vdd} rise=1 td=60n
.meas tran b_dp_b_on when v(b_dp_b)={0.1*vdd} fall=1 td=60n
.meas tran a_dp_on when v(a_dp)={0.9*vdd} rise=1 td=74n
.meas tran a_dp_b_on when v(a_dp_b)={0.1*vdd} fall=1 td=74n
.meas tran b_dz_on when v(b_dz)={0.9*vdd} rise=1 td=90n
.meas tran b_dz_b_on when v(b_dz_b)={0.1*vdd} fall=1 td=90n
.meas tran a_dz_on when v(a_dz)={0.9*vdd} rise=1 td=104n
.meas tran a_dz_b_on when v(a_dz_b)={0.1*vdd} fall=1 td=104n
.meas tran b_dn_on when v(b_dn)={0.9*vdd} rise=1 td=120n
.meas tran b_dn_b_on when v(b_dn_b)={0.1*vdd} fall=1 td=120n
.meas tran a_dn_on when v(a_dn)={0.9*vdd} rise=1 td=134n
.meas tran a_dn_b_on when v(a_dn_b)={0.1*vdd} fall=1 td=134n
.meas tran close_in param='max(a_in_on, a_in_b_on) - p1_c1'
.meas tran close_cso param='max(a_cso_on, a_cso_b_on) - p2_c1'
.meas tran close_bdp param='max(b_dp_on, b_dp_b_on) - p1_c2'
.meas tran close_bsum param='max(b_sum_on, b_sum_b_on) - p1_c2'
.meas tran close_adp param='max(a_dp_on, a_dp_b_on) - p2_c2'
.meas tran close_bdz param='max(b_dz_on, b_dz_b_on) - p1_c3'
.meas tran close_adz param='max(a_dz_on, a_dz_b_on) - p2_c3'
.meas tran close_bdn param='max(b_dn_on, b_dn_b_on) - p1_c4'
.meas tran close_adn param='max(a_dn_on, a_dn_b_on) - p2_c4'
.meas tran close_a param='max(max(close_in, close_cso), max(close_adp, max(close_adz, close_adn)))'
.meas tran close_b param='max(max(close_bdp, close_bsum), max(close_bdz, close_bdn))'
.meas tran close_ns param='1e9*max(close_a, close_b)'

* 10-90% edges of one drive pair into its load; b_dp has the plain drive (the summing switches
* have a wider one), and closes in phase 2.1 like b_sum
.meas tran edge_1 trig v(b_dp) val={0.1*vdd} rise=1 td=60n targ v(b_dp) val={0.9*vdd} rise=1 td=60n
.meas tran edge_2 trig v(b_dp) val={0.9*vdd} fall=1 td=75n targ v(b_dp) val={0.1*vdd} fall=1 td=75n
.meas tran edge_3 trig v(b_dp_b) val={0.9*vdd} fall=1 td=60n targ v(b_dp_b) val={0.1*vdd} fall=1 td=60n
.meas tran edge_4 trig v(b_dp_b) val={0.1*vdd} rise=1 td=75n targ v(b_dp_b) val={0.9*vdd} rise=1 td=75n
.meas tran edge_ns param='1e9*max(max(edge_1, edge_2), max(edge_3, edge_4))'

* a mode that changes while the phase it leaves is still high must not reach the drives
.meas tran glitch_cso max v(a_cso) from=30n to=45n
.meas tran glitch_sum max v(b_sum) from=45n to=60n
.meas tran glitch_dp max v(a_dp) from=60n to=75n
.meas tran glitch_pct param='100*max(glitch_cso, max(glitch_sum, glitch_dp))/vdd'

* the top plate must open before the bottom plate of the same bank
.meas tran a_top_off when v(a_top)={vdd/2} fall=1 td=75n
.meas tran a_cso_off when v(a_cso)={vdd/2} fall=1 td=75n
.meas tran b_top_off when v(b_top)={vdd/2} fall=1 td=90n
.meas tran b_cso_off when v(b_cso)={vdd/2} fall=1 td=90n
.meas tran top_lead_ns param='1e9*min(a_cso_off - a_top_off, b_cso_off - b_top_off)'

.control
tran 0.1n 155n
linearize v(avdd) v(a_in) v(a_in_b) v(a_top) v(a_top_b) v(a_cso) v(a_cso_b) v(a_cfo) v(a_cfo_b) v(a_sum) v(a_sum_b) v(a_dp) v(a_dp_b) v(a_dz) v(a_dz_b) v(a_dn) v(a_dn_b) v(b_top) v(b_top_b) v(b_cso) v(b_cso_b) v(b_cfo) v(b_cfo_b) v(b_sum) v(b_sum_b) v(b_dp) v(b_dp_b) v(b_dz) v(b_dz_b) v(b_dn) v(b_dn_b) v(idle) v(idle_b)

* expected level of each drive in the middle of phases 0.1, 0.2, 1.1 ... 4.2
compose sample values 19n 34n 49n 64n 79n 94n 109n 124n 139n 154n
compose want_a_in values 1 1 1 0 0 0 0 0 0 0
compose want_a_top values 1 1 1 0 1 0 1 0 1 0
compose want_a_cso values 0 0 0 1 1 0 1 0 1 0
compose want_a_cfo values 0 0 0 1 1 1 1 1 1 1
compose want_a_sum values 0 0 0 1 0 1 0 1 0 1
compose want_a_dp values 0 0 0 0 0 1 0 0 0 0
compose want_a_dz values 0 0 0 0 0 0 0 1 0 0
compose want_a_dn values 0 0 0 0 0 0 0 0 0 1
compose want_b_top values 1 1 1 1 0 1 0 1 0 1
compose want_b_cso values 0 0 0 1 0 1 0 1 0 1
compose want_b_cfo values 1 1 1 1 1 1 1 1 1 1
compose want_b_sum values 0 0 0 0 1 0 1 0 1 0
compose want_b_dp values 0 0 0 0 1 0 0 0 0 0
compose want_b_dz values 1 1 1 0 0 0 1 0 0 0
compose want_b_dn values 0 0 0 0 0 0 0 0 1 0
compose want_idle values 1 1 1 0 0 0 0 0 0 0

* a drive is wrong when it, or its complement, is more than 10% of the supply off its rail
let supply = v(avdd)[0]
let step = time[1] - time[0]
let errors = 0
let checked = 0
foreach name a_in a_top a_cso a_cfo a_sum a_dp a_dz a_dn b_top b_cso b_cfo b_sum b_dp b_dz b_dn idle
  let wants = want_$name
  let index = 0
  while index < length(sample)
    let point = floor(sample[index] / step + 0.5)
    let level = v($name)[point] / supply
    let complement = v({$name}_b)[point] / supply
    if abs(level - wants[index]) gt 0.1
      let errors = errors + 1
    end
    if abs(complement - 1 + wants[index]) gt 0.1
      let errors = errors + 1
    end
    let checked = checked + 2
    let index = index + 1
  end
end
echo "errors = $&errors"
echo "checked = $&checked"
quit
.endc

.end
