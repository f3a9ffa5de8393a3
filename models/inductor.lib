* orrery lumped model of the kit's inductor2 PCell (LVS device `inductor`), fitted to our
* Palace EM bench of the coil as the core places it (orrery/em.py, make em; the EM table is
* tests/cases/em_core_coil.csv). The kit has no simulation model behind this device; this one
* is ours. Topology, formulas and the fit: orrery/inductor.py (kept equal by
* tests/test_inductor.py, which measures this subcircuit in ngspice and holds it to the EM).
*   LA -- Ls -- Rdc -- (R1 || L1) -- LB; each end C_end in series with R_sub to SUB
*   Ls, L1 : K_LS, K_L1 x Mohan current-sheet L (octagon c1=1.07 c2=2.29 c4=0.19) + 2 x 31 um leads
*   Rdc    : TopMetal2 sheet tm2_rsq (ohm/sq; a global .param that every bench's corner.spice
*            sets from the RC corner paired with its device corner: 0.011 typical, 0.015 slow,
*            0.007 fast, from the kit's Magic extraction tech) x centre-line squares
*   R1     : K_R1 x (tm2_rsq/0.011)^AR1 x squares: skin and proximity (R rises with f)
*   C_end  : K_C x half the TopMetal2->substrate C (3.233 aF/um^2 + 31.175 aF/um, kit Magic rules)
*   R_sub  : K_RSUB / area
.subckt inductor LA LB SUB w=10u s=2.1u d=100u nr_r=1
.param rsq={tm2_rsq}
* fitted constants (python -m orrery.em --fit prints them; orrery/inductor.py holds the same)
.param k_ls=0.796834 k_l1=0.0663362 k_r1=0.0306639 ar1=0.432737 k_c=0.981977 k_rsub=7.1396e-08
.param mu0=1.25663706e-6 tm=3e-6 ca=3.233e-6 cp=31.175e-12 lead=31e-6 pival=3.14159265 rsqt=0.011
.param dout={d+2*nr_r*w+2*(nr_r-1)*s}
.param davg={0.5*(d+dout)}
.param rho={(dout-d)/(dout+d)}
.param lcoil={mu0*nr_r*nr_r*davg*1.07/2*(ln(2.29/rho)+0.19*rho*rho)}
.param llead={mu0/pival*lead*ln((w+s)/(0.2235*(w+tm)))}
.param len={8*0.41421356*davg*nr_r+2*lead}
.param lgeo={lcoil+llead}
.param cgeo={ca*len*w+cp*2*len}
Ls LA m1 {k_ls*lgeo}
Rdc m1 m2 {rsq*len/w}
R1 m2 LB {max(k_r1*pwr(rsq/rsqt, ar1)*len/w, 1e-6)}
L1 m2 LB {max(k_l1*lgeo, 1e-18)}
Ca LA sa {k_c*cgeo/2}
Rsa sa SUB {k_rsub/(len*w)}
Cb LB sb {k_c*cgeo/2}
Rsb sb SUB {k_rsub/(len*w)}
.ends inductor
