*ng_script
* orrery bench: the core's steady state, with or without charge kicks, for the impulse
* sensitivity function (ISF). Run by orrery/isf.py three ways in three run folders:
*   pilot : no kicks; gives f0, the kick schedule and one period of the node voltages
*   ref   : every kick source present at zero charge (the same time-step breakpoints)
*   kick  : the same sources carrying q (a 1 ps triangle each, one node and phase at a time)
* Needs in the run folder: lc_core_tb.cir and what it includes (dut.spice includes
* kicks.spice inside lc_core, so the kicks reach the internal tail node; it also holds the
* .save line: a control-mode `save` does not cut what is kept), isf_params.ngs
* (set tstop = ...) and kit_fixups.ngs.   By hand:  ngspice -b isf.spice
* Writes isf.raw (binary: vd = v(outp)-v(outn), the four noise nodes, the supply power).
* (orrery/ngspice.py records the run's CPU seconds in ngspice.cpu.)
set num_threads = 1
* trapezoidal at reltol 1e-5: a 1 fC kick then reads the same phase shift (to 0.3 %) as
* at 1e-6; the default 1e-3 adds 0.1-0.4 mrad steps. Gear damps the tank numerically and
* changed a small ISF value 5x: not used. (`option` takes effect only before the circuit
* is loaded: after `source` ngspice keeps the default, by its Newton iteration count.)
option reltol=1e-5
* KLU: an extracted RC view's spread wire capacitors make Sparse 1.3's LU fill in (factoring
* took 15x a C view's time); KLU's ordering runs it 2.4x faster, a C view as fast as before
option klu
* a 1 Tohm shunt on every node (1.2 pA at 1.2 V): without it KLU stops at the
* first step on the loaded core's ideal far-end copies (time step too small at 1e-15 s);
* Sparse runs it without
option rshunt=1e12
source lc_core_tb.cir
source isf_params.ngs
source kit_fixups.ngs
tran 0.1p $tstop 0 0.25p
let vd = v(outp) - v(outn)
let vtail = v(xdut.tail)
let pwr = -v(vdd) * i(vdd)
set filetype=binary
write isf.raw vd v(outp) v(outn) vtail v(iref) pwr
quit
