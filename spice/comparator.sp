.subckt comparator inp inn refp refn strobe q q_b dout avdd dvdd vss

* tails
xmt1 ta strobe vss vss sg13_hv_nmos w=4u l=0.6u ; twice the pair current, source node falls within the strobe edge
xmt2 tb strobe vss vss sg13_hv_nmos w=4u l=0.6u ; twice the pair current, source node falls within the strobe edge

* input pairs
xm1 da inp ta vss sg13_hv_nmos w=3u l=3u ; 9 um2 for 4.7 mV sigma, w/l of 1 keeps the pair linear at 250 mV
xm2 db inn ta vss sg13_hv_nmos w=3u l=3u ; as xm1
xm3 da refn tb vss sg13_hv_nmos w=3u l=3u ; as xm1
xm4 db refp tb vss sg13_hv_nmos w=3u l=3u ; as xm1

* regeneration
xm5 on op da vss sg13_hv_nmos w=2u l=0.6u ; fastest in the ss_hot delay table
xm6 op on db vss sg13_hv_nmos w=2u l=0.6u ; as xm5
xm7 on op avdd avdd sg13_hv_pmos w=2u l=0.5u ; as xm5
xm8 op on avdd avdd sg13_hv_pmos w=2u l=0.5u ; as xm5

* reset
xm9 da strobe avdd avdd sg13_hv_pmos w=1u l=0.5u ; restores in well under a phase, small strobe load
xm10 db strobe avdd avdd sg13_hv_pmos w=1u l=0.5u ; as xm9
xm11 on strobe avdd avdd sg13_hv_pmos w=1u l=0.5u ; as xm9
xm12 op strobe avdd avdd sg13_hv_pmos w=1u l=0.5u ; as xm9

* latch input inverters
xm13 onb on avdd avdd sg13_hv_pmos w=2u l=0.5u ; threshold below the common dip of op and on
xm14 onb on vss vss sg13_hv_nmos w=1u l=0.6u ; as xm13
xm15 opb op avdd avdd sg13_hv_pmos w=2u l=0.5u ; as xm13
xm16 opb op vss vss sg13_hv_nmos w=1u l=0.6u ; as xm13

* set-reset latch
xm17 lq lqb avdd avdd sg13_hv_pmos w=2u l=0.5u ; keeper, about six times weaker than the set device
xm18 lq lqb vss vss sg13_hv_nmos w=0.5u l=0.6u ; keeper
xm19 lqb lq avdd avdd sg13_hv_pmos w=2u l=0.5u ; as xm17
xm20 lqb lq vss vss sg13_hv_nmos w=0.5u l=0.6u ; keeper
xm21 lqb onb vss vss sg13_hv_nmos w=4u l=0.6u ; set, overrides the keeper
xm22 lq opb vss vss sg13_hv_nmos w=4u l=0.6u ; reset, as xm21

* output buffers
xm25 q lqb avdd avdd sg13_hv_pmos w=6u l=0.5u ; 250 uA into 50 fF at ss_hot
xm26 q lqb vss vss sg13_hv_nmos w=3u l=0.6u ; half the pmos
xm27 q_b lq avdd avdd sg13_hv_pmos w=6u l=0.5u ; as xm25
xm28 q_b lq vss vss sg13_hv_nmos w=3u l=0.6u ; as xm26

* dvdd output
xm29 dout lqb dvdd dvdd sg13_hv_pmos w=4u l=0.5u ; 17 uA at 1.08 V of gate drive, 1 ns into 20 fF
xm30 dout lqb vss vss sg13_hv_nmos w=1u l=0.6u ; full avdd gate drive, small

.ends comparator
