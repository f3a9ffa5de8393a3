* orrery test bench: one LC core from the supply, reference current and tuning voltage.
* Expects, in the run folder: corner.spice (kit corner libs, .temp, .param vdd) and
* dut.spice (the lc_core subcircuit: schematic or extracted netlist) and the kit .spiceinit.
.include corner.spice
.include dut.spice
.include inductor.lib
.param vtune=1.2 iref=250u
Vdd vdd 0 {vdd}
Vss vss 0 0
Vtune vtune 0 {vtune}
* the reference current is drawn from vdd so the supply power counts it
Iref vdd iref {iref}
Xdut vdd vss vtune iref outp outn lc_core
* a 20 ps differential kick starts the oscillation from the balanced operating point
Ikick outn outp pwl(0 0 10p 200u 20p 0)
.end
