v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {orrery lc_core: one 20 GHz NMOS cross-coupled LC core from 1.2 V.} 100 -120 0 0 0.4 0.4 {}
T {Tank: two inductor2 coils (vdd to outp, vdd to outn), sg13_hv_svaricap across outp/outn with its n-well on vtune (0..2.4 V),} 100 -90 0 0 0.3 0.3 {}
T {two antiparallel cap_cmim. Tail: NMOS mirror 12:1 from iref (reference current from the bench).} 100 -70 0 0 0.3 0.3 {}
T {C3: the kit varicap symbol's pin order (G2 bn G1 NW) lands on the model's (G1 W G2 bn); it is wired by the model: W = vtune, bn = vss.} 100 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M1
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=p1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 180 400 0 0 {name=p2 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 430 0 1 {name=p3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 400 0 1 {name=p4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=M2
l=0.13u
w=12u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=p5 sig_type=std_logic lab=outn}
C {lab_pin.sym} 480 400 0 0 {name=p6 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 430 0 1 {name=p7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 400 0 1 {name=p8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 600 0 0 {name=M3
l=0.5u
w=36u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 370 570 0 1 {name=p9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 330 600 0 0 {name=p10 sig_type=std_logic lab=iref}
C {lab_pin.sym} 370 630 0 1 {name=p11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 370 600 0 1 {name=p12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 600 0 0 {name=M4
l=0.5u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=p13 sig_type=std_logic lab=iref}
C {lab_pin.sym} 80 600 0 0 {name=p14 sig_type=std_logic lab=iref}
C {lab_pin.sym} 120 630 0 1 {name=p15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 600 0 1 {name=p16 sig_type=std_logic lab=vss}
C {sg13g2_pr/inductor.sym} 200 100 0 0 {name=L1
w=10u
s=2.1u
d=112u
nr_r=1
m=1
device=inductor
spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=p17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 130 0 0 {name=p18 sig_type=std_logic lab=outp}
C {lab_pin.sym} 230 130 0 1 {name=p19 sig_type=std_logic lab=vss}
C {sg13g2_pr/inductor.sym} 500 100 0 0 {name=L2
w=10u
s=2.1u
d=112u
nr_r=1
m=1
device=inductor
spiceprefix=X}
C {lab_pin.sym} 500 70 0 0 {name=p20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 130 0 0 {name=p21 sig_type=std_logic lab=outn}
C {lab_pin.sym} 530 130 0 1 {name=p22 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 700 250 0 0 {name=C1
model=cap_cmim
w=2.6u
l=2.6u
m=1
spiceprefix=X}
C {lab_pin.sym} 700 220 0 0 {name=p23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 700 280 0 0 {name=p24 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 800 250 0 0 {name=C2
model=cap_cmim
w=2.6u
l=2.6u
m=1
spiceprefix=X}
C {lab_pin.sym} 800 220 0 0 {name=p25 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 280 0 0 {name=p26 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_svaricap.sym} 1000 250 0 0 {name=C3
model=sg13_hv_svaricap
w=9.74u
l=0.3u
Nx=10
spiceprefix=X}
C {lab_pin.sym} 960 250 0 0 {name=p27 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1000 220 0 0 {name=p28 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1040 250 0 1 {name=p29 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1000 280 0 0 {name=p30 sig_type=std_logic lab=vss}
C {iopin.sym} 50 50 0 0 {name=p31 lab=vdd}
C {iopin.sym} 50 80 0 0 {name=p32 lab=vss}
C {ipin.sym} 50 110 0 0 {name=p33 lab=vtune}
C {ipin.sym} 50 140 0 0 {name=p34 lab=iref}
C {opin.sym} 50 170 0 0 {name=p35 lab=outp}
C {opin.sym} 50 200 0 0 {name=p36 lab=outn}
