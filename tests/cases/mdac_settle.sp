mdac_settle known answer: an ideal exponential step on the bench's schedule
.param t_flip=1514n held=-1 step=2 tau=10n t_close=2.5n

* bank A's vrefn switch closes t_close after the decisions flip
va_dn a_dn 0 pwl(0 0 {t_flip+t_close-0.25n} 0 {t_flip+t_close+0.25n} 3.3)
vavdd avdd 0 3.3

* output settles from held to held + step with time constant tau from that edge
bvd vd 0 v = {held} + (time > {t_flip+t_close}) * {step} * (1 - exp(-(time - ({t_flip+t_close}))/{tau}))
eoutp outp cm vd 0 0.5
eoutn outn cm vd 0 -0.5
vcm cm 0 1.65
