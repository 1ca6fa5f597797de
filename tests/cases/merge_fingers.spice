* three fingers of one pmos, the middle one extracted the other way round, a lone nmos, a capacitor and wiring
.subckt cell a b out g vdd vss
X0 out g a vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=8u w=2u l=0.5u pre_layout=0
X1 a g out vdd sg13_hv_pmos ad=3p pd=6u as=5p ps=10u w=2u l=0.5u pre_layout=0
X2 out g a vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=8u w=2u l=0.5u pre_layout=0
X3 out g vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.6u pre_layout=0
X4 out b cap_cmim l=10u w=10u
Cw0 out a 1.5e-15
.ends cell
