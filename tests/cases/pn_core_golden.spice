** lc_core from design/core/lc_core.sch (xschem netlist at commit 35e0ac5): the golden input of tests/test_loaded_core.py
.subckt lc_core vdd vss vtune iref outp outn
*.PININFO vdd:B vss:B vtune:I iref:I outp:O outn:O
XM1 outp outn tail vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1
XM2 outn outp tail vss sg13_lv_nmos w=12u l=0.13u ng=6 m=1
XM3 tail iref vss vss sg13_lv_nmos w=36u l=0.5u ng=12 m=1
XM4 iref iref vss vss sg13_lv_nmos w=3u l=0.5u ng=1 m=1
XL1 vdd outp vss inductor w=10u s=2.1u d=100u nr_r=1 m=1
XL2 vdd outn vss inductor w=10u s=2.1u d=100u nr_r=1 m=1
XC1 outp outn cap_cmim w=3u l=3u m=1
XC2 outn outp cap_cmim w=3u l=3u m=1
XC3 outp vtune outn vss sg13_hv_svaricap w=9.74u l=0.3u Nx=10
.ends
