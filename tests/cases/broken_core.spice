* a netlist ngspice cannot read: unknown model
.subckt lc_core vdd vss vtune iref outp outn
XM1 outp outn vss vss no_such_model w=1u l=1u
.ends
