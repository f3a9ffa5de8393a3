* orrery: the coupling switch cells alone at the tank nodes (orrery/loaded_core.py runs it;
* by hand: PDK=ihp-sg13g2 ngspice -b switch_shunt.spice). dut.spice: lc_core holding only the switch cells
* (build() of a core with no devices); IINJ sits across link 1's p-side channel.
*  1. in-phase shunt: outp/outn in antiphase at the coils' DC level, far ends copies of them:
*     Y = -i(Vp) / 1 V (what one core's tank sees in the quad locked in phase)
*  2. a current across the channel (s1_sp_i -> s1_sp_j, where the hv pmos' channel noise
*     flows): the currents it drives into the near end (Vp) and out of the far end (VS1FP)
*  3. far ends and outn at AC ground (the copies' gain 0: their DC is blocked by the cmims),
*     outp driven alone: Re Y is the switch cells' Nyquist noise at outp, 4kT Re Y, which
*     the frozen-bias .noise must read (orrery/device_noise.py)
.include corner.spice
.include dut.spice
* shunt_params.ngs: the sweeps; shunt_ground.ngs: the far-end copies' gains set to 0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vtune vtune 0 {vdd}
Viref iref 0 0
Vp outp 0 dc {vdd} ac 1
Vn outn 0 dc {vdd} ac -1
Xdut vdd vss vtune iref outp outn lc_core
.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
source shunt_params.ngs
source kit_fixups.ngs
op
let ivbulk = -i(v.xdut.vsw_vbulk)
let ivdd = -i(vdd)
echo RESULT ivbulk=$&ivbulk ivdd=$&ivdd
ac lin $n_lin $f_lo $f_hi
let g = real(-i(vp))
let b = imag(-i(vp))
wrdata shunt_y.txt g b
destroy all
alter @vp[acmag] = 0
alter @vn[acmag] = 0
alter @i.xdut.iinj[acmag] = 1
ac dec $n_dec $f_dec_lo $f_dec_hi
let near_re = real(i(vp))
let near_im = imag(i(vp))
let far_re = real(i(v.xdut.vs1fp))
let far_im = imag(i(v.xdut.vs1fp))
wrdata shunt_inj.txt near_re near_im far_re far_im
destroy all
alter @i.xdut.iinj[acmag] = 0
alter @vp[acmag] = 1
source shunt_ground.ngs
ac dec $n_dec $f_dec_lo $f_dec_hi
let g = real(-i(vp))
wrdata shunt_nyq.txt g
echo RESULT done=1
quit
.endc
.end
