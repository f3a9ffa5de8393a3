* orrery bench: the core's tank parts one at a time at 20 GHz (sizes from lc_core's schematic).
*   ind      one coil, driven at its tank end (LB, as in the core: XL1 vdd outp vss), LA at AC
*            ground, SUB at 0
*   var<k>   the varactor driven differentially on G1/G2 at the tank's DC level (gates at
*            vdd, as the coils hold them), well W at vt<k> = 0 / vdd / 2 vdd, substrate bn at 0
*   cmim     one cap_cmim driven differentially
* Needs in the run folder: corner.spice (kit corner, .temp, .param vdd), tank_sizes.spice
* (.param lines written by orrery/tank.py from the schematic), inductor.lib, tank_ports.ngs,
* kit_fixups.ngs.   Run by hand:  ngspice -b tank_parts.spice
.include corner.spice
.include tank_sizes.spice
.include inductor.lib

Vp_ind p_ind 0 dc 0 ac 1
Xind 0 p_ind 0 inductor w={coil_w} s={coil_s} d={coil_d} nr_r={coil_nr}

Vp_var0 p_var0 0 dc {vdd} ac 0.5
Vn_var0 n_var0 0 dc {vdd} ac -0.5
Vw_var0 w_var0 0 {vt0}
Xvar0 p_var0 w_var0 n_var0 0 sg13_hv_svaricap w={var_w} l={var_l} Nx={var_nx}

Vp_var1 p_var1 0 dc {vdd} ac 0.5
Vn_var1 n_var1 0 dc {vdd} ac -0.5
Vw_var1 w_var1 0 {vt1}
Xvar1 p_var1 w_var1 n_var1 0 sg13_hv_svaricap w={var_w} l={var_l} Nx={var_nx}

Vp_var2 p_var2 0 dc {vdd} ac 0.5
Vn_var2 n_var2 0 dc {vdd} ac -0.5
Vw_var2 w_var2 0 {vt2}
Xvar2 p_var2 w_var2 n_var2 0 sg13_hv_svaricap w={var_w} l={var_l} Nx={var_nx}

Vp_cmim p_cmim 0 dc {vdd} ac 0.5
Vn_cmim n_cmim 0 dc {vdd} ac -0.5
Xcmim p_cmim n_cmim cap_cmim w={c1_w} l={c1_l} m={c1_m}

.control
set num_threads = 1
source kit_fixups.ngs
ac lin 1 20G 20G
set se_ports = ( ind )
set diff_ports = ( var0 var1 var2 cmim )
source tank_ports.ngs
quit
.endc
.end
