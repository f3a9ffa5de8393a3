* orrery bench: device noise of the core at frozen bias (the cyclostationary noise the
* ISF weights). Every node a device noise current enters (outp, outn, tail, iref) is held
* by a DC source at the voltage it has at one phase of the settled oscillation; each
* holding source's current is read by a 1 Ohm CCVS (noiseless), so .noise at v(hr_<node>)
* is the short-circuit noise current into that node, broken down per device.
* The varactor's .noise is not Nyquist-consistent in this kit (kit-notes.md): its noise is
* taken as 4kT Re(Y) from AC analysis of a copy of it (XVAR) held at the same voltages.
* Needs in the run folder: corner.spice, dut.spice (including freeze_hold.spice inside
* lc_core), inductor.lib, freeze_var.spice (XVAR and its sources), freeze_points.ngs (the
* control lines for each frozen point, written by orrery/device_noise.py), kit_fixups.ngs.
* Writes frz_<point>_<node>.txt (noise per device) and var_<point>_<p|n>.txt (AC currents).
*   By hand:  ngspice -b freeze.spice
.include corner.spice
.include dut.spice
.include inductor.lib
.include freeze_var.spice
.param vtune=1.2 iref=250u
Vdd vdd 0 {vdd}
Vss vss 0 0
Vtune vtune 0 {vtune}
Iref vdd iref {iref}
Xdut vdd vss vtune iref outp outn lc_core
* .noise wants an input source; the input-referred figure is not used
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k
.control
set num_threads = 1
set wr_vecnames
set wr_singlescale
source kit_fixups.ngs
source freeze_points.ngs
quit
.endc
.end
