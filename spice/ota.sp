.subckt ota inp inn outp outn cmc ibias vcmref avdd vss

* bias from the 10 uA input
xmb0 biasn ibias vss vss sg13_hv_nmos w=11.5u l=2u ng=2 ; two 5 uA fingers of the l=2 mirror family
xmb0c ibias vbnc biasn vss sg13_hv_nmos w=11.5u l=2u ng=2 ; cascode replica, puts the sink's vds on xmb0
xmb1 refn ibias vss vss sg13_hv_nmos w=11.5u l=2u ng=2 ; 10 uA for the vcmref replica
xmb1c vcmref vbnc refn vss sg13_hv_nmos w=11.5u l=2u ng=2 ; cascode replica
xmb2 refp vcmref avdd avdd sg13_hv_pmos w=5.5u l=0.6u ng=2 ; two fingers of xm5 and xm6
xmb2c vcmref vbpc refp avdd sg13_hv_pmos w=10u l=0.8u ng=2 ; xm7 scaled to 10 uA
xmb3 vbp ibias vss vss sg13_hv_nmos w=10.7u l=2u ng=2 ; narrowed 7% for its 2.4 V vds, no cascode to keep start-up safe
xmb4 fixp vbp avdd avdd sg13_hv_pmos w=9.5u l=1u ng=2 ; two fingers of xm3 and xm4
xmb4c vbp vbpc fixp avdd sg13_hv_pmos w=10u l=0.8u ng=2 ; xm7 scaled to 10 uA
xmb5 vbpc ibias vss vss sg13_hv_nmos w=11.5u l=2u ng=2 ; 10 uA for the pmos cascode bias
xmb6 vbpc vbpc avdd avdd sg13_hv_pmos w=0.65u l=0.8u ng=1 ; vsg of xm7 plus 0.45 V across the folding sources
xmb7 vbnc vbp avdd avdd sg13_hv_pmos w=9.5u l=1u ng=2 ; 10 uA for the nmos cascode bias
xmb8 vbnc vbnc vss vss sg13_hv_nmos w=0.4u l=2u ng=1 ; vgs of xm9 plus 0.55 V across the sinks

* input pair and tail
xm0 tail ibias vss vss sg13_hv_nmos w=517.5u l=2u ng=90 ; 45 times ibias, 450 uA typical
xm1 foldn inp tail vss sg13_hv_nmos w=66u l=0.6u ng=12 ; gm 1.85 mS at ss_cold, gm/id 13
xm2 foldp inn tail vss sg13_hv_nmos w=66u l=0.6u ng=12 ; gm 1.85 mS at ss_cold, gm/id 13

* folding sources: a fixed half and a half steered by cmc, whose rise lowers the output common mode
xm3 foldn vbp avdd avdd sg13_hv_pmos w=213.75u l=1u ng=45 ; 225 uA at gm/id 7, long for output resistance
xm4 foldp vbp avdd avdd sg13_hv_pmos w=213.75u l=1u ng=45 ; 225 uA at gm/id 7, long for output resistance
xm5 foldn cmc avdd avdd sg13_hv_pmos w=123.75u l=0.6u ng=45 ; 225 uA at gm/id 7, short to keep cmc light
xm6 foldp cmc avdd avdd sg13_hv_pmos w=123.75u l=0.6u ng=45 ; 225 uA at gm/id 7, short to keep cmc light

* cascodes and sinks
xm7 outn vbpc foldn avdd sg13_hv_pmos w=225u l=0.8u ng=45 ; gm/id 8, folding pole near 400 MHz
xm8 outp vbpc foldp avdd sg13_hv_pmos w=225u l=0.8u ng=45 ; gm/id 8, folding pole near 400 MHz
xm9 outn vbnc sinkn vss sg13_hv_nmos w=258.75u l=2u ng=45 ; fingers of the sinks, long for output resistance
xm10 outp vbnc sinkp vss sg13_hv_nmos w=258.75u l=2u ng=45 ; fingers of the sinks, long for output resistance
xm11 sinkn ibias vss vss sg13_hv_nmos w=258.75u l=2u ng=45 ; 225 uA at gm/id 9
xm12 sinkp ibias vss vss sg13_hv_nmos w=258.75u l=2u ng=45 ; 225 uA at gm/id 9

.ends ota
