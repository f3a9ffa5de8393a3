* orrery bench: the core's passive differential tank (no transistors), wired as in lc_core:
*   XL1 vdd outp / XL2 vdd outn (vdd = AC ground, SUB at 0), varactor G1 = outp, W = vtune,
*   G2 = outn, bn = 0, and the two cap_cmim antiparallel across outp/outn (XC1 outp outn,
*   XC2 outn outp). outp/outn are driven in antiphase around their DC level vdd (the coils'
*   level in the core); Z_diff = 1/Y of the port `tank`.
* The same sweep measures each tank part alone (ports ind, var, c1, c2 at the same bias),
* so the tank's Q can be checked against its parts' Q at the tank's own resonance.
* Swept at vtune = vt0 / vt1 / vt2 (tank_sizes.spice: 0 / vdd / 2 vdd).
* Needs in the run folder: corner.spice, tank_sizes.spice (.param lines from the schematic,
* written by orrery/tank.py), inductor.lib, tank_ports.ngs, kit_fixups.ngs.
* Prints, per vtune:  RESULT vtune_V=<v>  then  RESULT f_Hz= <port>_G_S= <port>_B_S=  lines.
*   Run by hand:  ngspice -b tank_diff.spice
.include corner.spice
.include tank_sizes.spice
.include inductor.lib

Vdd vdd 0 {vdd}
* the well level, stepped through vt0 / vt1 / vt2 by the control script
.param vtune_set={vt1}
Vtune vtune 0 {vtune_set}

* the tank
Vp_tank p_tank 0 dc {vdd} ac 0.5
Vn_tank n_tank 0 dc {vdd} ac -0.5
XL1 vdd p_tank 0 inductor w={coil_w} s={coil_s} d={coil_d} nr_r={coil_nr}
XL2 vdd n_tank 0 inductor w={coil_w} s={coil_s} d={coil_d} nr_r={coil_nr}
XC1 p_tank n_tank cap_cmim w={c1_w} l={c1_l} m={c1_m}
XC2 n_tank p_tank cap_cmim w={c2_w} l={c2_l} m={c2_m}
XC3 p_tank vtune n_tank 0 sg13_hv_svaricap w={var_w} l={var_l} Nx={var_nx}

* its parts, one port each
Vp_ind p_ind 0 dc 0 ac 1
Xalone_ind vdd p_ind 0 inductor w={coil_w} s={coil_s} d={coil_d} nr_r={coil_nr}
Vp_var p_var 0 dc {vdd} ac 0.5
Vn_var n_var 0 dc {vdd} ac -0.5
Xalone_var p_var vtune n_var 0 sg13_hv_svaricap w={var_w} l={var_l} Nx={var_nx}
Vp_c1 p_c1 0 dc {vdd} ac 0.5
Vn_c1 n_c1 0 dc {vdd} ac -0.5
Xalone_c1 p_c1 n_c1 cap_cmim w={c1_w} l={c1_l} m={c1_m}
Vp_c2 p_c2 0 dc {vdd} ac 0.5
Vn_c2 n_c2 0 dc {vdd} ac -0.5
Xalone_c2 n_c2 p_c2 cap_cmim w={c2_w} l={c2_l} m={c2_m}

.control
set num_threads = 1
set se_ports = ( ind )
set diff_ports = ( tank var c1 c2 )
foreach k 0 1 2
  alterparam vtune_set = {vt$k}
  reset
  source kit_fixups.ngs
  op
  let vw = v(vtune)
  echo RESULT vtune_V=$&vw
  ac lin 481 12G 36G
  source tank_ports.ngs
  destroy all
end
quit
.endc
.end
