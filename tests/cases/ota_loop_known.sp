ota_loop known answer: ideal two-pole amplifier with common-mode feedback, in the copies that the bench measures

* known answer parameters
.param gm=2m ro=5meg co=0.2p cl=1p cf=1p cs_a=1.2222p cs_t=0.1111p c2_a=2.122p c2_t=0.796p kt=1 gcm=1m ccm_a=1.5p ccm_t=1.5p k_m10=1 k_m05=1 k_0=1 k_p05=1 k_p10=1
.param mode=0

xdv loop vinj=1 iinj=0 sign=-1
xdi loop vinj=0 iinj=1 sign=-1
xcv loop vinj=1 iinj=0 sign=1
xci loop vinj=0 iinj=1 sign=1
xs0 loop vinj=1 iinj=0 sign=-1 swing=-1
xs1 loop vinj=1 iinj=0 sign=-1 swing=-0.5
xs2 loop vinj=1 iinj=0 sign=-1 swing=0
xs3 loop vinj=1 iinj=0 sign=-1 swing=0.5
xs4 loop vinj=1 iinj=0 sign=-1 swing=1

* the drawn core's copy: the same amplifier closed on its feedback, its summing nodes inside xcore
xe extracted

.subckt loop vinj=0 iinj=0 sign=1 swing=0

* currents that the bench prints
ibias_src 0 ibias_node dc 10u
vibias ibias_node 0 0
iota_src 0 ota_node dc 1m
vota ota_node 0 0

* differential stage: 0.5 V/V into the second pole, then gm into the output resistance
g1p 0 n1p sumn sump 1m
r1p n1p 0 500
c1p n1p 0 {mode == 0 ? c2_a : c2_t}
g1n 0 n1n sump sumn 1m
r1n n1n 0 500
c1n n1n 0 {mode == 0 ? c2_a : c2_t}
gop 0 oap n1p 0 {gm}
gon 0 oan n1n 0 {gm}
rop oap 0 {ro*(mode == 0 ? 1 : kt)*(swing < -0.75 ? k_m10 : (swing < -0.25 ? k_m05 : (swing < 0.25 ? k_0 : (swing < 0.75 ? k_p05 : k_p10))))}
ron oan 0 {ro*(mode == 0 ? 1 : kt)*(swing < -0.75 ? k_m10 : (swing < -0.25 ? k_m05 : (swing < 0.25 ? k_0 : (swing < 0.75 ? k_p05 : k_p10))))}
cop oap 0 {co}
con oan 0 {co}

* common-mode feedback through one pole
bcm cms 0 v=(v(outp) + v(outn))/2
rcm cms cmf 1k
ccm cmf 0 {mode == 0 ? ccm_a : ccm_t}
gcp oap 0 cmf 0 {gcm}
gcn oan 0 cmf 0 {gcm}

* break, as in the bench
vzp outp oap dc 0 ac {vinj}
vzn outn oan dc 0 ac {sign*vinj}
izp 0 outp dc 0 ac {iinj}
izn 0 outn dc 0 ac {sign*iinj}

* dc feedback with the output held at swing, capacitive feedback and load
lfp outp fbp 1g
vswp fbp sump dc {swing/2}
lfn outn fbn 1g
vswn sumn fbn dc {swing/2}
cfp outp sump {cf}
csp sump 0 {mode == 0 ? cs_a : cs_t}
cfn outn sumn {cf}
csn sumn 0 {mode == 0 ? cs_a : cs_t}
clp outp 0 {cl}
cln outn 0 {cl}

.ends loop

.subckt extracted
xcore outp outn core
.ends extracted

.subckt core outp outn

* the amplifier of the loop copies at zero swing, unbroken
g1p 0 n1p sumn sump 1m
r1p n1p 0 500
c1p n1p 0 {mode == 0 ? c2_a : c2_t}
g1n 0 n1n sump sumn 1m
r1n n1n 0 500
c1n n1n 0 {mode == 0 ? c2_a : c2_t}
gop 0 outp n1p 0 {gm}
gon 0 outn n1n 0 {gm}
rop outp 0 {ro*(mode == 0 ? 1 : kt)*k_0}
ron outn 0 {ro*(mode == 0 ? 1 : kt)*k_0}
cop outp 0 {co}
con outn 0 {co}
bcm cms 0 v=(v(outp) + v(outn))/2
rcm cms cmf 1k
ccm cmf 0 {mode == 0 ? ccm_a : ccm_t}
gcp outp 0 cmf 0 {gcm}
gcn outn 0 cmf 0 {gcm}

* feedback and load, with the current injected into the summing nodes
lfp outp sump 1g
lfn outn sumn 1g
cfp outp sump {cf}
csp sump 0 {mode == 0 ? cs_a : cs_t}
cfn outn sumn {cf}
csn sumn 0 {mode == 0 ? cs_a : cs_t}
clp outp 0 {cl}
cln outn 0 {cl}
izp 0 sump dc 0 ac 1
izn 0 sumn dc 0 ac -1

.ends core

.end
