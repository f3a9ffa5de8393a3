*ng_script
* orrery bench: fixed-seed noise-driven transient of the LC core (orrery/noise_tran.py), the
* time-domain cross-check of the phase-noise calculation.   Run by hand in a run folder:
*   ngspice -b noise_tran.spice
* pn_params.ngs (written by Python) sets tstop, seed and waves (the vectors to write);
* noise.spice, included inside lc_core, holds the trrandom current sources and the .save line
* (the saved set differs between runs; a control `save` in a sourced file did not cut it).
* Writes waves.raw (binary: time and $waves) and prints  RESULT points=<transient points>
set num_threads = 1
* the default reltol adds numerical phase glitches as large as the noise per cycle;
* trapezoidal integration (the default): gear distorts the oscillator. `option` counts only
* before the circuit is loaded (after `source`, the Newton iteration count stays the default's)
option reltol=1e-5
* KLU: an extracted RC view's spread wire capacitors make Sparse 1.3's LU fill in (factoring
* took 15x a C view's time); KLU's ordering runs it 2.4x faster, a C view as fast as before
option klu
* a 1 Tohm shunt on every node (1.2 pA at 1.2 V): without it KLU stops at the
* first step on the loaded core's ideal far-end copies (time step too small at 1e-15 s);
* Sparse runs it without
option rshunt=1e12
source pn_params.ngs
source lc_core_tb.cir
* kit-model workarounds for this netlist (see orrery/ngspice.py: kit_fixups)
source kit_fixups.ngs
* trrandom draws from ngspice's generator: the seed fixes every noise waveform
setseed $seed
* time step at most 0.5 ps (about 100 points a cycle; was 0.25 ps): 40 % less CPU. The played
* currents are the same values (their PSD check moves by < 0.001 dB); the solver's own phase
* noise (a noiseless run, S_d over the fit band) is 45 dB below the core's S_d at 0.5 ps (59 dB
* at 0.25 ps), and f0 moves by 1.7e-4 (0.0015 dB in L). That f0 shift slides the oscillation
* against the fixed 2.5 ps noise slots, so the phase path is another draw of the same noise
* statistics (the estimator's 0.20 dB, 1 sigma, of noise_tran.CYCLES)
tran 0.1p $tstop 0 0.5p
let vd = v(outp) - v(outn)
set filetype=binary
write waves.raw $waves
let npts = length(time)
echo RESULT points=$&npts
quit
