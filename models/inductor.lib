* orrery lumped model of the kit's inductor2 PCell (LVS device `inductor`), from geometry.
* The kit has no simulation model behind this device; this one is ours. Formulas, sources
* and assumptions: orrery/inductor.py (kept equal by tests/test_inductor.py, which measures
* this subcircuit in ngspice).
*   L   : Mohan current-sheet formula (octagon c1=1.07 c2=2.29 c4=0.19) + 2 x 31 um leads
*   Rs  : TopMetal2 sheet tm2_rsq (ohm/sq; a global .param that every bench's corner.spice sets
*         from the RC corner paired with its device corner: 0.011 typical, 0.015 slow, 0.007 fast,
*         from the kit's Magic extraction tech), 3 um, skin effect (Yue-Wong) at 20 GHz
*         -> Q = wL/Rs = 14.7 at 20 GHz for the core coil (w=10u s=2.1u d=100u nr_r=1), typical
*   Cox : TopMetal2->substrate 3.233 aF/um^2 + 31.175 aF/um (kit Magic rules), half per end
*   Rsub: Gsub = 1e5 S/m^2 (assumed ~50 Ohm.cm substrate), 2*Rsub per end
.subckt inductor LA LB SUB w=10u s=2.1u d=100u nr_r=1
.param rsq={tm2_rsq}
.param mu0=1.25663706e-6 tm=3e-6 ca=3.233e-6 cp=31.175e-12
.param gsub=1e5 lead=31e-6 fd=20e9 pival=3.14159265
.param dout={d+2*nr_r*w+2*(nr_r-1)*s}
.param davg={0.5*(d+dout)}
.param rho={(dout-d)/(dout+d)}
.param lcoil={mu0*nr_r*nr_r*davg*1.07/2*(ln(2.29/rho)+0.19*rho*rho)}
.param llead={mu0/pival*lead*ln((w+s)/(0.2235*(w+tm)))}
.param len={8*0.41421356*davg*nr_r+2*lead}
.param rdc={rsq*len/w}
.param delta={sqrt(rsq*tm/(pival*fd*mu0))}
.param rs={rdc*tm/(delta*(1-exp(-tm/delta)))}
.param cox={ca*len*w+cp*2*len}
.param rsub={1/(gsub*len*w)}
Lcoil LA m1 {lcoil+llead}
Rcoil m1 LB {rs}
Coxa LA sa {cox/2}
Rsa sa SUB {2*rsub}
Coxb LB sb {cox/2}
Rsb sb SUB {2*rsub}
.ends inductor
