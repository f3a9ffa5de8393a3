* orrery bench: the coupling switch (any scheme, as subckt switch_dut) as a two-port at f_rf,
* with the drive a pair of cores gives it: each core's outp and outn in antiphase, at the
* tank's DC level vdd (the coils hold them there). Four copies, one per case:
*   ipon / ipoff : cores equal (IN-PHASE): outp_i = outp_j = +1, outn_i = outn_j = -1
*   apon / apoff : cores opposite (ANTI-PHASE): outp_i = outn_j = +1, outp_j = outn_i = -1
*   on: en = en_on (0 V), off: en = en_off (2.4 V); vbulk = 2 vdd.
* Per port x the admittance y = I into the port / V of the port; orrery/switch.py forms
*   Ycm = y(in-phase)  and  Ys = -Y12 = (y(anti-phase) - y(in-phase)) / 2.
* Also the DC operating point of each copy's switch nodes (switch_op.ngs, written by
* orrery/switch.py from the scheme's netlist: S/D, gate and well of each side).
* Needs in the run folder: corner.spice, dut.spice (the scheme; its floating wells' substrate
* diodes included in it), switch_params.spice (.param en_on en_off vbulk; .csparam f_ac),
* switch_op.ngs.   Run by hand:  ngspice -b switch_ac.spice
.include corner.spice
.include switch_params.spice
.include dut.spice

Vdd vdd 0 {vdd}
Vbulk vbulk 0 {vbulk}
Von en_on 0 {en_on}
Voff en_off 0 {en_off}

Vpi_ipon pi_ipon 0 dc {vdd} ac 1 0
Vpj_ipon pj_ipon 0 dc {vdd} ac 1 0
Vni_ipon ni_ipon 0 dc {vdd} ac 1 180
Vnj_ipon nj_ipon 0 dc {vdd} ac 1 180
Xipon pi_ipon pj_ipon ni_ipon nj_ipon en_on vbulk vdd 0 switch_dut

Vpi_apon pi_apon 0 dc {vdd} ac 1 0
Vpj_apon pj_apon 0 dc {vdd} ac 1 180
Vni_apon ni_apon 0 dc {vdd} ac 1 180
Vnj_apon nj_apon 0 dc {vdd} ac 1 0
Xapon pi_apon pj_apon ni_apon nj_apon en_on vbulk vdd 0 switch_dut

Vpi_ipoff pi_ipoff 0 dc {vdd} ac 1 0
Vpj_ipoff pj_ipoff 0 dc {vdd} ac 1 0
Vni_ipoff ni_ipoff 0 dc {vdd} ac 1 180
Vnj_ipoff nj_ipoff 0 dc {vdd} ac 1 180
Xipoff pi_ipoff pj_ipoff ni_ipoff nj_ipoff en_off vbulk vdd 0 switch_dut

Vpi_apoff pi_apoff 0 dc {vdd} ac 1 0
Vpj_apoff pj_apoff 0 dc {vdd} ac 1 180
Vni_apoff ni_apoff 0 dc {vdd} ac 1 180
Vnj_apoff nj_apoff 0 dc {vdd} ac 1 0
Xapoff pi_apoff pj_apoff ni_apoff nj_apoff en_off vbulk vdd 0 switch_dut

.control
set num_threads = 1
source kit_fixups.ngs
op
source switch_op.ngs
ac lin 1 $&f_ac $&f_ac
* a source's current i(v) flows from its + node through it: -i(v) is pushed into the port
foreach c ipon apon ipoff apoff
  foreach x pi pj ni nj
    let y = -i(v{$x}_{$c}) / v({$x}_{$c})
    let g = real(y)
    let b = imag(y)
    echo RESULT {$c}_{$x}_g_S=$&g {$c}_{$x}_b_S=$&b
  end
end
quit
.endc
.end
