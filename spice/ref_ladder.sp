.subckt ref_ladder vrefp vrefn vcm vthp vthn vss

* ladder
xr1 vrefp n1 vss rppd w=1u l=65u b=0 ; 16.9 kohm, 7.5 uA typical and under 9 uA at bcs and -40 C
xr2 n1 n2 vss rppd w=1u l=65u b=0 ; as xr1
xr3 n2 vthp vss rppd w=1u l=65u b=0 ; as xr1
xr4 vthp vcm vss rppd w=1u l=65u b=0 ; as xr1
xr5 vcm vthn vss rppd w=1u l=65u b=0 ; as xr1
xr6 vthn n6 vss rppd w=1u l=65u b=0 ; as xr1
xr7 n6 n7 vss rppd w=1u l=65u b=0 ; as xr1
xr8 n7 vrefn vss rppd w=1u l=65u b=0 ; as xr1

* tap decoupling
xc1 vthp vss cap_cmim w=45.7u l=45.7u ; 3.1 pF holds the kick of two comparators to 25 mV
xc2 vcm vss cap_cmim w=45.7u l=45.7u ; as xc1
xc3 vthn vss cap_cmim w=45.7u l=45.7u ; as xc1

* reference decoupling
xc4 vrefp vrefn cap_cmim w=57.7u l=57.7u ; one quarter of 20 pF
xc5 vrefp vrefn cap_cmim w=57.7u l=57.7u ; as xc4
xc6 vrefp vrefn cap_cmim w=57.7u l=57.7u ; as xc4
xc7 vrefp vrefn cap_cmim w=57.7u l=57.7u ; as xc4

.ends ref_ladder
