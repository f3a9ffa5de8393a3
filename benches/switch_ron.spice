* orrery bench: DC on-resistance of the coupling switch device (sg13_hv_pmos) at the tank's
* DC level: source and drain at VDD, gate at 0 (on), bulk at 2*VDD (the brief's switch bulk)
* and, for comparison, at VDD. Ron from a +-10 mV drain step (symmetric difference), for two
* widths so that Ron*W can be seen to be a per-width figure; and, as a second extraction of
* the same quantity, the small-signal resistance from an AC run at 1 kHz at VDS = 0.
* Run by hand in a run folder:  ngspice -b switch_ron.spice
.include corner.spice
.param wsw=10u lsw=0.4u vb=2.4
Vs s 0 {vdd}
Vd d 0 dc {vdd} ac 1
Vg g 0 0
Vb b 0 {vb}
XM d g s b sg13_hv_pmos w={wsw} l={lsw} ng=1 m=1
.control
set num_threads = 1
foreach vbulk 2.4 1.2
  foreach w 10u 40u
    alterparam vb = $vbulk
    alterparam wsw = $w
    reset
    dc Vd 1.19 1.21 0.02
    let idrain = -i(Vd)
    let ron = 0.02 / (idrain[1] - idrain[0])
    set ron_dc = $&ron
    op
    ac lin 1 1k 1k
    let ron_ac = 1 / mag(i(Vd))
    let wum = $w / 1u
    echo RESULT vbulk=$vbulk w_um=$&wum ron_ohm=$ron_dc ron_ac_ohm=$&ron_ac
  end
end
.endc
.end
