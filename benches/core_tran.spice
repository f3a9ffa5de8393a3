*ng_script
* orrery bench: LC core transient at vtune = 1.2 V (mid control range):
* f0, differential amplitude, supply power.   Run by hand in a run folder:  ngspice -b core_tran.spice
set num_threads = 1
source lc_core_tb.cir
set vtlist = ( 1.2 )
source osc_measure.ngs
quit
