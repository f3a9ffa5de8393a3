v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {orrery coupling_switch: joins core i to core j, outp_i-outp_j and outn_i-outn_j, through sg13_hv_pmos.} 0 -260 0 0 0.4 0.4 {}
T {Each side: AC-coupled through cmim (C*I/C*J) so the switch sits at vsd = 1.7 V (RD1:RD2 = 7:5 from vbulk to vdd), not at the} 0 -220 0 0 0.3 0.3 {}
T {tank's 1.2 V: Ron*W drops from 57 to about 11 kohm*um, and p+ stays 0.16 V below the well at the worst swing. Gate (en: 0 on, 2.4 V off)} 0 -200 0 0 0.3 0.3 {}
T {and n-well (vbulk 2.4 V) fed through rhigh,} 0 -190 0 0 0.3 0.3 {}
T {so both follow the channel at RF (bootstrapped) and their capacitances do not load an in-phase tank; CGB* ties gate and well at RF.} 0 -180 0 0 0.3 0.3 {}
T {p- and n-side have separate gates and wells: one shared would sit at the core's differential virtual ground and load it.} 0 -160 0 0 0.3 0.3 {}
T {Mirrored device pairs (MP1/MP2, MN1/MN2): equal source and drain areas seen from either core.} 0 -140 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CPI
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=outp_i}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=sp_i}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=CPJ
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l3 sig_type=std_logic lab=outp_j}
C {lab_pin.sym} 100 30 0 0 {name=l4 sig_type=std_logic lab=sp_j}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 0 0 0 {name=MP1
l=0.4u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 270 30 0 1 {name=l5 sig_type=std_logic lab=sp_i}
C {lab_pin.sym} 230 0 0 0 {name=l6 sig_type=std_logic lab=gp}
C {lab_pin.sym} 270 -30 0 1 {name=l7 sig_type=std_logic lab=sp_j}
C {lab_pin.sym} 270 0 0 1 {name=l8 sig_type=std_logic lab=wp}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP2
l=0.4u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l9 sig_type=std_logic lab=sp_j}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=gp}
C {lab_pin.sym} 420 -30 0 1 {name=l11 sig_type=std_logic lab=sp_i}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=wp}
C {sg13g2_pr/rhigh.sym} 550 0 0 0 {name=RGP
w=0.5e-6
l=17u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 550 -30 0 0 {name=l13 sig_type=std_logic lab=gp}
C {lab_pin.sym} 550 30 0 0 {name=l14 sig_type=std_logic lab=en}
C {sg13g2_pr/rhigh.sym} 650 0 0 0 {name=RWP
w=0.5e-6
l=17u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 650 -30 0 0 {name=l15 sig_type=std_logic lab=wp}
C {lab_pin.sym} 650 30 0 0 {name=l16 sig_type=std_logic lab=vbulk}
C {sg13g2_pr/rhigh.sym} 750 0 0 0 {name=RSPI
w=0.5e-6
l=17u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 750 -30 0 0 {name=l17 sig_type=std_logic lab=sp_i}
C {lab_pin.sym} 750 30 0 0 {name=l18 sig_type=std_logic lab=vsd}
C {sg13g2_pr/rhigh.sym} 850 0 0 0 {name=RSPJ
w=0.5e-6
l=17u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 850 -30 0 0 {name=l19 sig_type=std_logic lab=sp_j}
C {lab_pin.sym} 850 30 0 0 {name=l20 sig_type=std_logic lab=vsd}
C {sg13g2_pr/cap_cmim.sym} 950 0 0 0 {name=CGBP
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X}
C {lab_pin.sym} 950 -30 0 0 {name=l21 sig_type=std_logic lab=gp}
C {lab_pin.sym} 950 30 0 0 {name=l22 sig_type=std_logic lab=wp}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CNI
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l23 sig_type=std_logic lab=outn_i}
C {lab_pin.sym} 0 430 0 0 {name=l24 sig_type=std_logic lab=sn_i}
C {sg13g2_pr/cap_cmim.sym} 100 400 0 0 {name=CNJ
model=cap_cmim
w=14u
l=14u
m=1
spiceprefix=X}
C {lab_pin.sym} 100 370 0 0 {name=l25 sig_type=std_logic lab=outn_j}
C {lab_pin.sym} 100 430 0 0 {name=l26 sig_type=std_logic lab=sn_j}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 400 0 0 {name=MN1
l=0.4u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 270 430 0 1 {name=l27 sig_type=std_logic lab=sn_i}
C {lab_pin.sym} 230 400 0 0 {name=l28 sig_type=std_logic lab=gn}
C {lab_pin.sym} 270 370 0 1 {name=l29 sig_type=std_logic lab=sn_j}
C {lab_pin.sym} 270 400 0 1 {name=l30 sig_type=std_logic lab=wn}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MN2
l=0.4u
w=10u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 420 430 0 1 {name=l31 sig_type=std_logic lab=sn_j}
C {lab_pin.sym} 380 400 0 0 {name=l32 sig_type=std_logic lab=gn}
C {lab_pin.sym} 420 370 0 1 {name=l33 sig_type=std_logic lab=sn_i}
C {lab_pin.sym} 420 400 0 1 {name=l34 sig_type=std_logic lab=wn}
C {sg13g2_pr/rhigh.sym} 550 400 0 0 {name=RGN
w=0.5e-6
l=17u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 550 370 0 0 {name=l35 sig_type=std_logic lab=gn}
C {lab_pin.sym} 550 430 0 0 {name=l36 sig_type=std_logic lab=en}
C {sg13g2_pr/rhigh.sym} 650 400 0 0 {name=RWN
w=0.5e-6
l=17u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 650 370 0 0 {name=l37 sig_type=std_logic lab=wn}
C {lab_pin.sym} 650 430 0 0 {name=l38 sig_type=std_logic lab=vbulk}
C {sg13g2_pr/rhigh.sym} 750 400 0 0 {name=RSNI
w=0.5e-6
l=17u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 750 370 0 0 {name=l39 sig_type=std_logic lab=sn_i}
C {lab_pin.sym} 750 430 0 0 {name=l40 sig_type=std_logic lab=vsd}
C {sg13g2_pr/rhigh.sym} 850 400 0 0 {name=RSNJ
w=0.5e-6
l=17u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 850 370 0 0 {name=l41 sig_type=std_logic lab=sn_j}
C {lab_pin.sym} 850 430 0 0 {name=l42 sig_type=std_logic lab=vsd}
C {sg13g2_pr/cap_cmim.sym} 950 400 0 0 {name=CGBN
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X}
C {lab_pin.sym} 950 370 0 0 {name=l43 sig_type=std_logic lab=gn}
C {lab_pin.sym} 950 430 0 0 {name=l44 sig_type=std_logic lab=wn}
C {sg13g2_pr/rhigh.sym} 550 800 0 0 {name=RD1
w=0.5e-6
l=42u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 550 770 0 0 {name=l45 sig_type=std_logic lab=vbulk}
C {lab_pin.sym} 550 830 0 0 {name=l46 sig_type=std_logic lab=vsd}
C {sg13g2_pr/rhigh.sym} 650 800 0 0 {name=RD2
w=0.5e-6
l=30u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 650 770 0 0 {name=l47 sig_type=std_logic lab=vsd}
C {lab_pin.sym} 650 830 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {iopin.sym} -200 0 0 0 {name=p1 lab=outp_i}
C {iopin.sym} -200 30 0 0 {name=p2 lab=outp_j}
C {iopin.sym} -200 60 0 0 {name=p3 lab=outn_i}
C {iopin.sym} -200 90 0 0 {name=p4 lab=outn_j}
C {ipin.sym} -200 120 0 0 {name=p5 lab=en}
C {ipin.sym} -200 150 0 0 {name=p6 lab=vbulk}
C {iopin.sym} -200 180 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 210 0 0 {name=p8 lab=vss}
