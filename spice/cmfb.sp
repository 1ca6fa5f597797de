.subckt cmfb outp outn cmc vcm vcmref p1 p1_b p2 p2_b avdd vss

* sensing capacitors, always across the outputs and cmc
xcp outp cmc cap_cmim w=9u l=9u ; 123 fF, with the switched pair it outweighs the 0.5 pF of gate on cmc
xcn outn cmc cap_cmim w=9u l=9u ; 123 fF, with the switched pair it outweighs the 0.5 pF of gate on cmc

* set one, refreshed in p1 and across the outputs in p2
xc1p a1p b1p cap_cmim w=9u l=9u ; 123 fF, keeps switch charge under 10 mV of common mode
xc1n a1n b1n cap_cmim w=9u l=9u ; 123 fF, keeps switch charge under 10 mV of common mode
xmn_a1p_vcm a1p p1 vcm vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmp_a1p_vcm a1p p1_b vcm avdd sg13_hv_pmos w=0.5u l=0.5u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmn_a1n_vcm a1n p1 vcm vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmp_a1n_vcm a1n p1_b vcm avdd sg13_hv_pmos w=0.5u l=0.5u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmn_b1p_vcmref b1p p1 vcmref vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmp_b1p_vcmref b1p p1_b vcmref avdd sg13_hv_pmos w=0.5u l=0.5u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmn_b1n_vcmref b1n p1 vcmref vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmp_b1n_vcmref b1n p1_b vcmref avdd sg13_hv_pmos w=0.5u l=0.5u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmn_a1p_outp a1p p2 outp vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmp_a1p_outp a1p p2_b outp avdd sg13_hv_pmos w=0.5u l=0.5u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmn_a1n_outn a1n p2 outn vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmp_a1n_outn a1n p2_b outn avdd sg13_hv_pmos w=0.5u l=0.5u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmn_b1p_cmc b1p p2 cmc vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmp_b1p_cmc b1p p2_b cmc avdd sg13_hv_pmos w=0.5u l=0.5u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmn_b1n_cmc b1n p2 cmc vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmp_b1n_cmc b1n p2_b cmc avdd sg13_hv_pmos w=0.5u l=0.5u ng=1 ; small for little charge injection, settles 123 fF well within a phase

* set two, refreshed in p2 and across the outputs in p1
xc2p a2p b2p cap_cmim w=9u l=9u ; 123 fF, keeps switch charge under 10 mV of common mode
xc2n a2n b2n cap_cmim w=9u l=9u ; 123 fF, keeps switch charge under 10 mV of common mode
xmn_a2p_vcm a2p p2 vcm vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmp_a2p_vcm a2p p2_b vcm avdd sg13_hv_pmos w=0.5u l=0.5u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmn_a2n_vcm a2n p2 vcm vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmp_a2n_vcm a2n p2_b vcm avdd sg13_hv_pmos w=0.5u l=0.5u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmn_b2p_vcmref b2p p2 vcmref vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmp_b2p_vcmref b2p p2_b vcmref avdd sg13_hv_pmos w=0.5u l=0.5u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmn_b2n_vcmref b2n p2 vcmref vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmp_b2n_vcmref b2n p2_b vcmref avdd sg13_hv_pmos w=0.5u l=0.5u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmn_a2p_outp a2p p1 outp vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmp_a2p_outp a2p p1_b outp avdd sg13_hv_pmos w=0.5u l=0.5u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmn_a2n_outn a2n p1 outn vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmp_a2n_outn a2n p1_b outn avdd sg13_hv_pmos w=0.5u l=0.5u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmn_b2p_cmc b2p p1 cmc vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmp_b2p_cmc b2p p1_b cmc avdd sg13_hv_pmos w=0.5u l=0.5u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmn_b2n_cmc b2n p1 cmc vss sg13_hv_nmos w=0.5u l=0.6u ng=1 ; small for little charge injection, settles 123 fF well within a phase
xmp_b2n_cmc b2n p1_b cmc avdd sg13_hv_pmos w=0.5u l=0.5u ng=1 ; small for little charge injection, settles 123 fF well within a phase

.ends cmfb
