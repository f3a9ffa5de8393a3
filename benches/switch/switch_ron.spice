* orrery bench: on-resistance of one side of the coupling switch (its mirrored sg13_hv_pmos
* pair, each w=wdev l=ldev ng=ngdev) at the levels the cell's operating point gives it with
* en on: S/D at vs, gate at vg, n-well at vb (orrery/switch.py reads them from switch_ac).
*   DC: drain at vs -+ dv, the slope of the current (symmetric difference);
*   AC: the small-signal resistance at f_ron with the drain at vs (a second extraction of
*       the same quantity, by the simulator's linearisation instead of two DC solutions).
* Needs in the run folder: corner.spice, switch_params.spice (.param vs vg vb wdev ldev ngdev;
* .csparam vs dv f_ron).   Run by hand:  ngspice -b switch_ron.spice
.include corner.spice
.include switch_params.spice
Vs s 0 {vs}
Vd d 0 dc {vs} ac 1
Vg g 0 {vg}
Vb b 0 {vb}
XM1 d g s b sg13_hv_pmos w={wdev} l={ldev} ng={ngdev} m=1
XM2 s g d b sg13_hv_pmos w={wdev} l={ldev} ng={ngdev} m=1
.control
set num_threads = 1
let vlo = vs - dv
let vhi = vs + dv
let vstep = 2 * dv
dc vd $&vlo $&vhi $&vstep
let id = -i(vd)
let last = length(id) - 1
let ron = (vhi - vlo) / (id[last] - id[0])
* the next analysis makes a new current plot: keep the value in a variable
set ron_dc = $&ron
ac lin 1 $&f_ron $&f_ron
let ron_ac = 1 / real(-i(vd))
echo RESULT ron_ohm=$ron_dc ron_ac_ohm=$&ron_ac
quit
.endc
.end
