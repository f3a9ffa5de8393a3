*ng_script
* orrery bench: LC core tuning sweep over the control range 0 .. 2.4 V (2*VDD rail).
* Run by hand in a run folder:  ngspice -b core_tune.spice
set num_threads = 1
source lc_core_tb.cir
set vtlist = ( 0 0.4 0.8 1.2 1.6 2.0 2.4 )
source osc_measure.ngs
quit
