.subckt pair a b vdd vss wn=1u ln=0.6u
xm1 a b vss vss sg13_hv_nmos w={wn} l={ln}
xm2 a b vdd vdd sg13_hv_pmos w={2*wn} l=0.5u
.ends
.subckt top a b vdd vss
x1 a b vdd vss pair wn=3u ln=0.45u
x2 a b vdd vss pair
.ends
