constant-gm bias start-up from a supply ramp

vav avdd 0 pwl(0 0 1u {vdd})

xdut iout1 iout2 avdd 0 bias

* ota and second-channel inputs, diode-connected for 10 uA
vm1 iout1 load1 0
vm2 iout2 load2 0
xl1 load1 load1 0 0 sg13_hv_nmos w=11.5u l=2u ng=2
xl2 load2 load2 0 0 sg13_hv_nmos w=11.5u l=2u ng=2

.save i(vm1) i(vm2) i(vav) @n.xdut.xms3.nsg13_hv_nmos[ids]

.control
tran 10n 20u uic

* last time outside 2% of the final current
let iout = i(vm1)
let last = length(iout) - 1
let final = iout[last]
let k = last
while k > 0
  if abs(iout[k] / final - 1) > 0.02
    break
  end
  let k = k - 1
end

* a cell that never starts settles on leakage, so it gets the whole run
let inject = @n.xdut.xms3.nsg13_hv_nmos[ids]
let t_us = 1e6 * time[k]
if final < 1e-6
  let t_us = 1e6 * time[last]
end
let i_ua = 1e6 * final
let i2_ua = 1e6 * i(vm2)[last]
let supply_ua = -1e6 * i(vav)[last]
let startup_pa = 1e12 * abs(inject[last])
let startup_peak_ua = 1e6 * vecmax(abs(inject))
echo "t_us = $&t_us"
echo "i_ua = $&i_ua"
echo "i2_ua = $&i2_ua"
echo "supply_ua = $&supply_ua"
echo "startup_pa = $&startup_pa"
echo "startup_peak_ua = $&startup_peak_ua"
.endc

.end
