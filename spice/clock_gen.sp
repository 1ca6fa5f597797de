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
* 56 um sets the early edge at 1.5 ns (tt) and 1.8 ns (ss_hot), high in its budget of 1 to 2 ns,
* for room between the early-edge switches and the bottom plates, where the strobe falls
xr tail vss vss rppd w=0.5u l=56u b=0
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
* rises about four gate delays after the early edge, once the top plates of the sampling bank
* and the summing switches of the amplifying bank are open, and about 0.75 ns before the first
* bottom plate moves, so that the comparators resolve the held residue; it rides on the gate
* delays of switch_ctrl, which it follows across corners. It is held on into the next phase by
* a slow release.
xwindow p1e p2e window avdd vss clock_gen_nor2
xsn slow window vss vss sg13_hv_nmos w=0.45u l=0.6u ; weak, a slow fall that puts the strobe after the early-edge switches
xsp slow window up avdd sg13_hv_pmos w=2u l=0.5u ; a tenth of the resistor at ss_hot
* 200 um holds the strobe 7 ns or more, past the comparator's 4 ns decision budget
xsru avdd up vss rppd w=0.5u l=200u b=0
xscp avdd slow avdd avdd sg13_hv_pmos w=2u l=4u ; inverted on the rising edge, slows the release
xssp sharp slow avdd avdd sg13_hv_pmos w=2u l=0.5u ; skewed high, early on the fall and late on the release
xssn sharp slow vss vss sg13_hv_nmos w=0.5u l=0.6u ; skewed high, early on the fall and late on the release
* two more gate delays, as deep as the nand3 and drive of the top plates in switch_ctrl
xsdel1 sharp sdel1 avdd vss clock_gen_inv
xsdel2 sdel1 sdel2 avdd vss clock_gen_inv
xsinv sdel2 strobe_b avdd vss clock_gen_inv
* a phase driver, for a sharp edge into two comparators (34 fF each) and the wire
xsdrv strobe_b strobe avdd vss clock_gen_drive

.ends clock_gen
