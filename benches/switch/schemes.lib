* orrery: alternatives to the coupling switch cell (design/coupling_switch), for comparison
* benches only (orrery/switch.py). Every scheme has the cell's 8 pins in the cell's order:
*   outp_i outp_j outn_i outn_j en vbulk vdd vss
* and the cell's devices and names: per side (p: outp_i-outp_j, n: outn_i-outn_j) a mirrored
* pair of sg13_hv_pmos (XMP1/XMP2, XMN1/XMN2, w=7u l=0.4u ng=2 each: 14 um per side), feeds
* rhigh w=0.5u l=17u (about 50 kohm), gate-well cap_cmim 5u x 5u, coupling cap_cmim 10u x 10u.
* orrery.switch finds each side's pair by those names (XMP*, XMN*); variant() finds the feeds,
* the vsd divider and the coupling cmims by what they connect.
* The drawn cell itself (scheme ac_cgb) comes from the xschem netlist, not from here.
* Each p side and n side has its own gate and well (one shared would sit at the core's
* differential virtual ground). A well fed through rhigh floats at RF: its junction to the
* substrate is added by orrery.switch.well_include (the device model has none).

* dc_direct: the issue's baseline. S/D at the tank's 1.2 V, gate tied to en, well to vbulk.
.subckt dc_direct outp_i outp_j outn_i outn_j en vbulk vdd vss
XMP1 outp_i en outp_j vbulk sg13_hv_pmos w=7u l=0.4u ng=2 m=1
XMP2 outp_j en outp_i vbulk sg13_hv_pmos w=7u l=0.4u ng=2 m=1
XMN1 outn_i en outn_j vbulk sg13_hv_pmos w=7u l=0.4u ng=2 m=1
XMN2 outn_j en outn_i vbulk sg13_hv_pmos w=7u l=0.4u ng=2 m=1
.ends dc_direct

* dc_gate_r: as dc_direct, the gate fed from en through rhigh (it follows the channel at RF).
.subckt dc_gate_r outp_i outp_j outn_i outn_j en vbulk vdd vss
XMP1 outp_i gp outp_j vbulk sg13_hv_pmos w=7u l=0.4u ng=2 m=1
XMP2 outp_j gp outp_i vbulk sg13_hv_pmos w=7u l=0.4u ng=2 m=1
XRGP gp en vss rhigh w=0.5e-6 l=17u m=1 b=0
XMN1 outn_i gn outn_j vbulk sg13_hv_pmos w=7u l=0.4u ng=2 m=1
XMN2 outn_j gn outn_i vbulk sg13_hv_pmos w=7u l=0.4u ng=2 m=1
XRGN gn en vss rhigh w=0.5e-6 l=17u m=1 b=0
.ends dc_gate_r

* dc_gate_well_r: gate and n-well both fed through rhigh (well DC still at vbulk).
.subckt dc_gate_well_r outp_i outp_j outn_i outn_j en vbulk vdd vss
XMP1 outp_i gp outp_j wp sg13_hv_pmos w=7u l=0.4u ng=2 m=1
XMP2 outp_j gp outp_i wp sg13_hv_pmos w=7u l=0.4u ng=2 m=1
XRGP gp en vss rhigh w=0.5e-6 l=17u m=1 b=0
XRWP wp vbulk vss rhigh w=0.5e-6 l=17u m=1 b=0
XMN1 outn_i gn outn_j wn sg13_hv_pmos w=7u l=0.4u ng=2 m=1
XMN2 outn_j gn outn_i wn sg13_hv_pmos w=7u l=0.4u ng=2 m=1
XRGN gn en vss rhigh w=0.5e-6 l=17u m=1 b=0
XRWN wn vbulk vss rhigh w=0.5e-6 l=17u m=1 b=0
.ends dc_gate_well_r

* dc_gate_well_r_cgb: as dc_gate_well_r, plus a gate-to-well cap_cmim (gate and well move together).
.subckt dc_gate_well_r_cgb outp_i outp_j outn_i outn_j en vbulk vdd vss
XMP1 outp_i gp outp_j wp sg13_hv_pmos w=7u l=0.4u ng=2 m=1
XMP2 outp_j gp outp_i wp sg13_hv_pmos w=7u l=0.4u ng=2 m=1
XRGP gp en vss rhigh w=0.5e-6 l=17u m=1 b=0
XRWP wp vbulk vss rhigh w=0.5e-6 l=17u m=1 b=0
XCGBP gp wp cap_cmim w=5u l=5u m=1
XMN1 outn_i gn outn_j wn sg13_hv_pmos w=7u l=0.4u ng=2 m=1
XMN2 outn_j gn outn_i wn sg13_hv_pmos w=7u l=0.4u ng=2 m=1
XRGN gn en vss rhigh w=0.5e-6 l=17u m=1 b=0
XRWN wn vbulk vss rhigh w=0.5e-6 l=17u m=1 b=0
XCGBN gn wn cap_cmim w=5u l=5u m=1
.ends dc_gate_well_r_cgb

* ac_gate_r: AC-coupled at vsd as the cell, gate through rhigh, the n-well tied straight to
* vbulk (no floating well, no well diode, no gate-well cap).
.subckt ac_gate_r outp_i outp_j outn_i outn_j en vbulk vdd vss
XCPI outp_i sp_i cap_cmim w=10u l=10u m=1
XCPJ outp_j sp_j cap_cmim w=10u l=10u m=1
XMP1 sp_i gp sp_j vbulk sg13_hv_pmos w=7u l=0.4u ng=2 m=1
XMP2 sp_j gp sp_i vbulk sg13_hv_pmos w=7u l=0.4u ng=2 m=1
XRGP gp en vss rhigh w=0.5e-6 l=17u m=1 b=0
XRSPI sp_i vsd vss rhigh w=0.5e-6 l=17u m=1 b=0
XRSPJ sp_j vsd vss rhigh w=0.5e-6 l=17u m=1 b=0
XCNI outn_i sn_i cap_cmim w=10u l=10u m=1
XCNJ outn_j sn_j cap_cmim w=10u l=10u m=1
XMN1 sn_i gn sn_j vbulk sg13_hv_pmos w=7u l=0.4u ng=2 m=1
XMN2 sn_j gn sn_i vbulk sg13_hv_pmos w=7u l=0.4u ng=2 m=1
XRGN gn en vss rhigh w=0.5e-6 l=17u m=1 b=0
XRSNI sn_i vsd vss rhigh w=0.5e-6 l=17u m=1 b=0
XRSNJ sn_j vsd vss rhigh w=0.5e-6 l=17u m=1 b=0
XRD1 vbulk vsd vss rhigh w=0.5e-6 l=34u m=1 b=0
XRD2 vsd vdd vss rhigh w=0.5e-6 l=34u m=1 b=0
.ends ac_gate_r

* ac: the cell without its gate-well caps. Each end AC-coupled through cap_cmim, S/D biased to
* vsd = (vbulk + vdd)/2 = 1.8 V through rhigh, gate and well through rhigh.
.subckt ac outp_i outp_j outn_i outn_j en vbulk vdd vss
XCPI outp_i sp_i cap_cmim w=10u l=10u m=1
XCPJ outp_j sp_j cap_cmim w=10u l=10u m=1
XMP1 sp_i gp sp_j wp sg13_hv_pmos w=7u l=0.4u ng=2 m=1
XMP2 sp_j gp sp_i wp sg13_hv_pmos w=7u l=0.4u ng=2 m=1
XRGP gp en vss rhigh w=0.5e-6 l=17u m=1 b=0
XRWP wp vbulk vss rhigh w=0.5e-6 l=17u m=1 b=0
XRSPI sp_i vsd vss rhigh w=0.5e-6 l=17u m=1 b=0
XRSPJ sp_j vsd vss rhigh w=0.5e-6 l=17u m=1 b=0
XCNI outn_i sn_i cap_cmim w=10u l=10u m=1
XCNJ outn_j sn_j cap_cmim w=10u l=10u m=1
XMN1 sn_i gn sn_j wn sg13_hv_pmos w=7u l=0.4u ng=2 m=1
XMN2 sn_j gn sn_i wn sg13_hv_pmos w=7u l=0.4u ng=2 m=1
XRGN gn en vss rhigh w=0.5e-6 l=17u m=1 b=0
XRWN wn vbulk vss rhigh w=0.5e-6 l=17u m=1 b=0
XRSNI sn_i vsd vss rhigh w=0.5e-6 l=17u m=1 b=0
XRSNJ sn_j vsd vss rhigh w=0.5e-6 l=17u m=1 b=0
XRD1 vbulk vsd vss rhigh w=0.5e-6 l=34u m=1 b=0
XRD2 vsd vdd vss rhigh w=0.5e-6 l=34u m=1 b=0
.ends ac
