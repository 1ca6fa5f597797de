constant-gm bias start-up from a supply ramp, against its live current
.include $ROOT/spice/ota.sp

.param v0={vdd}
vav avdd 0 pwl(0 {v0} 1u {vdd})

xdut iout1 iout2 avdd 0 bias

* reference and ladder for the ota's input common mode
vrp refp_src 0 2.15
vrn refn_src 0 1.15
rrp refp_src vrefp 10
rrn refn_src vrefn 10
xladder vrefp vrefn vcm vthp vthn 0 ref_ladder

* the ota's bias input as load, outputs shorted as in idle
vm1 iout1 ibias 0
xota vcm vcm out out vcmref ibias vcmref avdd 0 ota

* second channel's input
vm2 iout2 load2 0
xl2 load2 load2 0 0 sg13_hv_nmos w=11.5u l=2u ng=2

.control
* live current from an operating point at the full supply
op
let live = i(vm1)
set live_value = $&live

* ramp from 0 V, so the bias starts only through its start-up branch
alterparam v0 = 0
reset
save i(vm1) i(vm2) i(vav)
tran 10n 20u uic

let live = $live_value
let iout = i(vm1)
let last = length(iout) - 1
let k = last
while k > 0
  if abs(iout[k] / live - 1) > 0.02
    break
  end
  let k = k - 1
end

let i_live_ua = 1e6 * live
let i_ua = 1e6 * iout[last]
let i2_ua = 1e6 * i(vm2)[last]
let supply_ua = -1e6 * i(vav)[last]
echo "i_live_ua = $&i_live_ua"
echo "i_ua = $&i_ua"
echo "i2_ua = $&i2_ua"
echo "supply_ua = $&supply_ua"

* a bias that never reaches its live current prints no start-up time
if abs(iout[last] / live - 1) > 0.02
  echo "error: the output ends at $&i_ua uA, more than 2% from the live $&i_live_ua uA"
else
  let t_us = 1e6 * time[k + 1]
  echo "t_us = $&t_us"
end
.endc

.end
