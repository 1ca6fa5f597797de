.subckt ota inp inn outp outn cmc ibias vcmref avdd vss

* input mirror, cascoded so that xmb0 sits at the sinks' vds
xmb0 biasn ibias vss vss sg13_hv_nmos w=11.5u l=2u ng=2 ; two 5 uA fingers of the l=2 mirror family
xmb0c ibias vbnc biasn vss sg13_hv_nmos w=11.5u l=2u ng=2 ; two fingers of xm9

* vcmref, the gate level of the controlled folding half
xmb1 refn ibias vss vss sg13_hv_nmos w=11.5u l=2u ng=2 ; 10 uA
xmb1c vcmref vbnc refn vss sg13_hv_nmos w=11.5u l=2u ng=2 ; two fingers of xm9
xmb2 refp vcmref avdd avdd sg13_hv_pmos w=11u l=0.6u ng=2 ; two fingers of xm5 and xm6
xmb2c vcmref vbpc refp avdd sg13_hv_pmos w=20u l=0.8u ng=2 ; two fingers of xm7

* vbp, the gate level of the fixed folding half
xmb3 vbp ibias vss vss sg13_hv_nmos w=10.7u l=2u ng=2 ; narrowed 7% for its 2.4 V vds, no cascode to keep start-up safe
xmb4 fixp vbp avdd avdd sg13_hv_pmos w=19.6u l=1u ng=2 ; two fingers of xm3 and xm4
xmb4c vbp vbpc fixp avdd sg13_hv_pmos w=20u l=0.8u ng=2 ; two fingers of xm7

* pmos cascode bias from a replica of the folding source and cascode stack
* xmb6 is 1.25 times wider than its 10 uA share, so it runs just out of saturation and
* its drain follows its own saturation voltage, and the narrow cascode replica xmb6c on
* top adds the extra overdrive that keeps the folding sources clear of saturation
xmb5 vbpc ibias vss vss sg13_hv_nmos w=11.5u l=2u ng=2 ; 10 uA
xmb6 repp vbp avdd avdd sg13_hv_pmos w=24.5u l=1u ng=2 ; 1.25 times two fingers of xm3
xmb6c vbpc vbpc repp avdd sg13_hv_pmos w=3.33u l=0.8u ng=2 ; one sixth of two fingers of xm7, folding sources 0.1 to 0.17 V above saturation

* nmos cascode bias from a replica of the sink and cascode stack, built as above
xmb7 vbnc vbp avdd avdd sg13_hv_pmos w=19.6u l=1u ng=2 ; 10 uA, two fingers of xm3
xmb8 vbnc vbnc repn vss sg13_hv_nmos w=1.15u l=2u ng=2 ; one tenth of two fingers of xm9, sinks 0.13 to 0.35 V above saturation
xmb9 repn ibias vss vss sg13_hv_nmos w=14.375u l=2u ng=2 ; 1.25 times two fingers of xm11

* input pair and tail
xm0 tail ibias vss vss sg13_hv_nmos w=724.5u l=2u ng=126 ; 63 times ibias, 630 uA typical, 1.4 times the 450 uA that settled the schematic but not the drawn core at ss_hot
xm1 foldn inp tail vss sg13_hv_nmos w=99u l=0.6u ng=18 ; 1.5 times the 66 um that settled a 2 V step to 0.66 mV at ss_hot, more gm at the same current
xm2 foldp inn tail vss sg13_hv_nmos w=99u l=0.6u ng=18 ; 1.5 times the 66 um that settled a 2 V step to 0.66 mV at ss_hot, more gm at the same current

* folding sources: a fixed half and a half steered by cmc, whose rise lowers the output common mode
xm3 foldn vbp avdd avdd sg13_hv_pmos w=617.4u l=1u ng=63 ; 315 uA at gm/id 9, wide to lower its saturation voltage
xm4 foldp vbp avdd avdd sg13_hv_pmos w=617.4u l=1u ng=63 ; 315 uA at gm/id 9, wide to lower its saturation voltage
xm5 foldn cmc avdd avdd sg13_hv_pmos w=346.5u l=0.6u ng=63 ; 315 uA at gm/id 9, short to keep cmc light
xm6 foldp cmc avdd avdd sg13_hv_pmos w=346.5u l=0.6u ng=63 ; 315 uA at gm/id 9, short to keep cmc light

* cascodes and sinks
xm7 outn vbpc foldn avdd sg13_hv_pmos w=630u l=0.8u ng=63 ; gm/id 10, wide so that the stack fits under a 2.15 V output at 3.0 V
xm8 outp vbpc foldp avdd sg13_hv_pmos w=630u l=0.8u ng=63 ; gm/id 10, wide so that the stack fits under a 2.15 V output at 3.0 V
xm9 outn vbnc sinkn vss sg13_hv_nmos w=362.25u l=2u ng=63 ; fingers of the sinks, long for output resistance
xm10 outp vbnc sinkp vss sg13_hv_nmos w=362.25u l=2u ng=63 ; fingers of the sinks, long for output resistance
xm11 sinkn ibias vss vss sg13_hv_nmos w=362.25u l=2u ng=63 ; 315 uA at gm/id 9
xm12 sinkp ibias vss vss sg13_hv_nmos w=362.25u l=2u ng=63 ; 315 uA at gm/id 9

.ends ota
