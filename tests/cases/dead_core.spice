* a core that cannot oscillate: the tail mirror's gate is tied to vss, so the pair has no current
.subckt lc_core vdd vss vtune iref outp outn
XM1 outp outn tail vss sg13_lv_nmos w=12u l=0.13u ng=6
XM2 outn outp tail vss sg13_lv_nmos w=12u l=0.13u ng=6
XM3 tail vss vss vss sg13_lv_nmos w=36u l=0.5u ng=12
Rref iref vss 10k
XL1 vdd outp vss inductor w=10u s=2.1u d=100u nr_r=1
XL2 vdd outn vss inductor w=10u s=2.1u d=100u nr_r=1
XC3 outp vtune outn vss sg13_hv_svaricap w=9.74u l=0.3u Nx=10
.ends
