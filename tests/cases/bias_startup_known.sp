bias_startup known answer: an output that rises as 1 - exp(-(t - 1 us)/tau) towards final
.param vdd=3.3
.param v0={vdd}
.param live=10u final=10u tau=1u

vav avdd 0 pwl(0 {v0} 1u {vdd})
rav avdd 0 3.3k

* at the operating point the output sits at the live current
biout iout1 0 v = 1k * ({v0} > 0 ? {live} : {final} * (1 - exp(-max(time - 1u, 0) / {tau})))
vm1 iout1 ibias 0
rload ibias 0 1k

vm2 iout2 load2 0
r2 iout2 0 1k
rl2 load2 0 1k

.end
