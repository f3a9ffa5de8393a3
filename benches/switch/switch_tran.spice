* orrery bench: the coupling switch (subckt switch_dut) driven by sinusoids at f_rf, the same
* four copies as switch_ac.spice (ipon, apon, ipoff, apoff), for the fundamental of each port's
* current by Fourier (orrery/switch.py, numpy on the waveform): an independent check of the
* .ac figures at a small amplitude, and the large-signal figures at the oscillator's swing.
*   every port: vdd + a_sig sin(2 pi f_rf t + phase); outn in antiphase with outp of its core
*   ip copies: core j = core i;  ap copies: core j lags core i by theta (deg; 180: opposite)
* Each source drives its port through r_src (1 ohm): with an ideal source straight on a
* capacitance the trapezoidal rule leaves an undamped point-to-point ringing on the source
* current (0.1 A on a 1 mA signal seen in dc_direct at full swing); r_src damps it within a
* few steps. The figures use the port's own voltage, so r_src does not enter them.
* Sources start at their DC level (sin from 0), from the DC operating point. The waveform is
* written from t_save on (switch_tran.raw: the vectors that switch_vectors.ngs names).
* Needs in the run folder: corner.spice, dut.spice, switch_params.spice (.param en_on en_off
* vbulk f_rf a_sig theta r_src; .csparam t_stop t_save t_max), switch_vectors.ngs, kit_fixups.ngs.
* Run by hand:  ngspice -b switch_tran.spice
.include corner.spice
.include switch_params.spice
.include dut.spice

Vdd vdd 0 {vdd}
Vbulk vbulk 0 {vbulk}
Von en_on 0 {en_on}
Voff en_off 0 {en_off}

Vpi_ipon pi_ipon_s 0 sin({vdd} {a_sig} {f_rf} 0 0 0)
Rpi_ipon pi_ipon_s pi_ipon {r_src}
Vpj_ipon pj_ipon_s 0 sin({vdd} {a_sig} {f_rf} 0 0 0)
Rpj_ipon pj_ipon_s pj_ipon {r_src}
Vni_ipon ni_ipon_s 0 sin({vdd} {a_sig} {f_rf} 0 0 180)
Rni_ipon ni_ipon_s ni_ipon {r_src}
Vnj_ipon nj_ipon_s 0 sin({vdd} {a_sig} {f_rf} 0 0 180)
Rnj_ipon nj_ipon_s nj_ipon {r_src}
Xipon pi_ipon pj_ipon ni_ipon nj_ipon en_on vbulk vdd 0 switch_dut

Vpi_apon pi_apon_s 0 sin({vdd} {a_sig} {f_rf} 0 0 0)
Rpi_apon pi_apon_s pi_apon {r_src}
Vpj_apon pj_apon_s 0 sin({vdd} {a_sig} {f_rf} 0 0 {-theta})
Rpj_apon pj_apon_s pj_apon {r_src}
Vni_apon ni_apon_s 0 sin({vdd} {a_sig} {f_rf} 0 0 180)
Rni_apon ni_apon_s ni_apon {r_src}
Vnj_apon nj_apon_s 0 sin({vdd} {a_sig} {f_rf} 0 0 {180-theta})
Rnj_apon nj_apon_s nj_apon {r_src}
Xapon pi_apon pj_apon ni_apon nj_apon en_on vbulk vdd 0 switch_dut

Vpi_ipoff pi_ipoff_s 0 sin({vdd} {a_sig} {f_rf} 0 0 0)
Rpi_ipoff pi_ipoff_s pi_ipoff {r_src}
Vpj_ipoff pj_ipoff_s 0 sin({vdd} {a_sig} {f_rf} 0 0 0)
Rpj_ipoff pj_ipoff_s pj_ipoff {r_src}
Vni_ipoff ni_ipoff_s 0 sin({vdd} {a_sig} {f_rf} 0 0 180)
Rni_ipoff ni_ipoff_s ni_ipoff {r_src}
Vnj_ipoff nj_ipoff_s 0 sin({vdd} {a_sig} {f_rf} 0 0 180)
Rnj_ipoff nj_ipoff_s nj_ipoff {r_src}
Xipoff pi_ipoff pj_ipoff ni_ipoff nj_ipoff en_off vbulk vdd 0 switch_dut

Vpi_apoff pi_apoff_s 0 sin({vdd} {a_sig} {f_rf} 0 0 0)
Rpi_apoff pi_apoff_s pi_apoff {r_src}
Vpj_apoff pj_apoff_s 0 sin({vdd} {a_sig} {f_rf} 0 0 {-theta})
Rpj_apoff pj_apoff_s pj_apoff {r_src}
Vni_apoff ni_apoff_s 0 sin({vdd} {a_sig} {f_rf} 0 0 180)
Rni_apoff ni_apoff_s ni_apoff {r_src}
Vnj_apoff nj_apoff_s 0 sin({vdd} {a_sig} {f_rf} 0 0 {180-theta})
Rnj_apoff nj_apoff_s nj_apoff {r_src}
Xapoff pi_apoff pj_apoff ni_apoff nj_apoff en_off vbulk vdd 0 switch_dut

.control
set num_threads = 1
set filetype = binary
source kit_fixups.ngs
source switch_vectors.ngs
tran $&t_max $&t_stop $&t_save $&t_max
write switch_tran.raw $tran_vectors
echo RESULT done=1
quit
.endc
.end
