.subckt clock_gen_inv in out avdd vss
xmp out in avdd avdd sg13_hv_pmos w=3u l=0.5u ; 3:1 balances rise and fall
xmn out in vss vss sg13_hv_nmos w=1u l=0.6u ; drives 50 fF in 0.3 ns at ss_cold
.ends clock_gen_inv

.subckt clock_gen_drive in out avdd vss
xmp out in avdd avdd sg13_hv_pmos w=6u l=0.5u ; 3:1 balances rise and fall
xmn out in vss vss sg13_hv_nmos w=2u l=0.6u ; 0.6 ns edge into 150 fF at ss_cold
.ends clock_gen_drive

.subckt clock_gen_nor2 a b out avdd vss
xmpa mid a avdd avdd sg13_hv_pmos w=3u l=0.5u ; series pair, as strong as the nmos
xmpb out b mid avdd sg13_hv_pmos w=3u l=0.5u ; series pair, as strong as the nmos
xmna out a vss vss sg13_hv_nmos w=1u l=0.6u ; drives two small gates
xmnb out b vss vss sg13_hv_nmos w=1u l=0.6u ; drives two small gates
.ends clock_gen_nor2

* inverters whose falling output edge comes late, set by rppd discharging a gate capacitor
.subckt clock_gen_early in out sharp avdd vss
xmp slow in avdd avdd sg13_hv_pmos w=2u l=0.5u ; recharges the node within 0.4 ns
xmn slow in tail vss sg13_hv_nmos w=2u l=0.6u ; a tenth of the resistor at ss_hot
xr tail vss vss rppd w=0.5u l=48u b=0
xmc vss slow vss vss sg13_hv_nmos w=0.4u l=4u ; small, so the resistor sets most of the delay
xmsp sharp slow avdd avdd sg13_hv_pmos w=1.2u l=0.5u ; skewed low, crosses late on the ramp
xmsn sharp slow vss vss sg13_hv_nmos w=2u l=0.6u ; skewed low, crosses late on the ramp
xmop out sharp avdd avdd sg13_hv_pmos w=3u l=0.5u ; drives one phase driver
xmon out sharp vss vss sg13_hv_nmos w=1u l=0.6u ; drives one phase driver
.ends clock_gen_early

.subckt clock_gen_gap in out sharp avdd vss
xmp slow in avdd avdd sg13_hv_pmos w=2u l=0.5u ; recharges the node within 0.4 ns
xmn slow in tail vss sg13_hv_nmos w=2u l=0.6u ; a tenth of the resistor at ss_hot
xr tail vss vss rppd w=0.5u l=80u b=0
xmc vss slow vss vss sg13_hv_nmos w=1u l=4u ; inverted over the whole falling edge
xmsp sharp slow avdd avdd sg13_hv_pmos w=1.2u l=0.5u ; skewed low, crosses late on the ramp
xmsn sharp slow vss vss sg13_hv_nmos w=2u l=0.6u ; skewed low, crosses late on the ramp
xmop out sharp avdd avdd sg13_hv_pmos w=3u l=0.5u ; drives one nor input
xmon out sharp vss vss sg13_hv_nmos w=1u l=0.6u ; drives one nor input
.ends clock_gen_gap

.subckt clock_gen clk p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b strobe avdd vss

* clock input
xclk_inv clk clk_inv avdd vss clock_gen_inv
xclk_buf clk_inv clk_buf avdd vss clock_gen_inv

* phase 1, while clk is high and phase 2 has been low for the gap
* the early lag starts from the first inverter so that the drivers of both paths cancel
xset1 clk_inv busy2 start1 avdd vss clock_gen_nor2
xfirst1 start1 first1 avdd vss clock_gen_inv
xpre1 first1 pre1 avdd vss clock_gen_inv
xdrv1eb pre1 p1e_b avdd vss clock_gen_drive
xdrv1e p1e_b p1e avdd vss clock_gen_drive
xearly1 first1 late1 sharp1 avdd vss clock_gen_early
xdrv1b late1 p1_b avdd vss clock_gen_drive
xdrv1 p1_b p1 avdd vss clock_gen_drive
xgap1 sharp1 busy1 unused1 avdd vss clock_gen_gap

* phase 2, while clk is low and phase 1 has been low for the gap
xset2 clk_buf busy1 start2 avdd vss clock_gen_nor2
xfirst2 start2 first2 avdd vss clock_gen_inv
xpre2 first2 pre2 avdd vss clock_gen_inv
xdrv2eb pre2 p2e_b avdd vss clock_gen_drive
xdrv2e p2e_b p2e avdd vss clock_gen_drive
xearly2 first2 late2 sharp2 avdd vss clock_gen_early
xdrv2b late2 p2_b avdd vss clock_gen_drive
xdrv2 p2_b p2 avdd vss clock_gen_drive
xgap2 sharp2 busy2 unused2 avdd vss clock_gen_gap

* comparator strobe
* the window from an early fall to the next phase is delayed and then held on by a slow release
xwindow p1e p2e window avdd vss clock_gen_nor2
xsp slow window up avdd sg13_hv_pmos w=2u l=0.5u ; a tenth of the resistor at ss_hot
xsru avdd up vss rppd w=0.5u l=200u b=0
xsn slow window down vss sg13_hv_nmos w=2u l=0.6u ; a tenth of the resistor at ss_hot
xsrd down vss vss rppd w=0.5u l=30u b=0
xscn vss slow vss vss sg13_hv_nmos w=2u l=4u ; inverted on the falling edge
xscp avdd slow avdd avdd sg13_hv_pmos w=2u l=4u ; inverted on the rising edge
xssp sharp slow avdd avdd sg13_hv_pmos w=0.6u l=0.5u ; skewed low, crosses late on the ramp
xssn sharp slow vss vss sg13_hv_nmos w=1u l=0.6u ; skewed low, crosses late on the ramp
xsinv sharp strobe_b avdd vss clock_gen_inv
xsdrv strobe_b strobe avdd vss clock_gen_inv

.ends clock_gen
