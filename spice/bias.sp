.subckt bias iout1 iout2 avdd vss

* pmos mirror
xmp1 nb pg avdd avdd sg13_hv_pmos w=12u l=2u ; 20 uA at gm/id 4, long for output resistance
xmp2 pg pg avdd avdd sg13_hv_pmos w=12u l=2u ; 20 uA at gm/id 4

* diode, k = 4 device and resistor
xmn1 nb nb vss vss sg13_hv_nmos w=5u l=2u ; 20 uA at gm/id 5, strong inversion for the constant-gm relation
xmn2 pg nb rs vss sg13_hv_nmos w=5u l=2u ; one of four units of the k = 4 device
xmn3 pg nb rs vss sg13_hv_nmos w=5u l=2u ; one of four units of the k = 4 device
xmn4 pg nb rs vss sg13_hv_nmos w=5u l=2u ; one of four units of the k = 4 device
xmn5 pg nb rs vss sg13_hv_nmos w=5u l=2u ; one of four units of the k = 4 device
xr1 rs vss vss rppd w=1u l=33u b=0 ; 8.6 kohm, 10 uA at each output in the whole-cell table

* outputs
xmp3 iout1 pg avdd avdd sg13_hv_pmos w=6u l=2u ; 10 uA, half the mirror
xmp4 iout2 pg avdd avdd sg13_hv_pmos w=6u l=2u ; 10 uA, half the mirror

* start-up
xms1 su vss avdd avdd sg13_hv_pmos w=0.5u l=50u ; weak pull-up, about 1 uA
xms2 su nb vss vss sg13_hv_nmos w=2u l=1u ; sinks 15 uA at the diode voltage, holds su low
xms3 pg su nb vss sg13_hv_nmos w=1u l=1u ; injects under 1 uA until the diode rises

.ends bias
