*ng_script
* orrery bench: transistor-level lc_core instances joined by coupling_switch cells.
* orrery/coupled_cores.py writes, per case, cores_tb.cir (the cores with their tuning voltages,
* the links, staggered start-up kicks, en and vbulk, and the .save list) and cores_params.ngs
* (tstop, tstart). A single core can carry "replica" links instead: switch cells whose far
* ends are VCVS copies of its own outputs, i.e. a neighbour locked exactly in phase: the switches
* then only load it (the in-phase loading of a ring or a dual core).
* Needs in the run folder: corner.spice, dut.spice (lc_core), switch.spice (coupling_switch
* with its n-well junctions), inductor.lib, cores_tb.cir, cores_params.ngs, kit_fixups.ngs.
* Writes cores.raw (binary): the saved node voltages and the supply current.
*   By hand:  PDK=ihp-sg13g2 ngspice -b cores.spice
set num_threads = 1
source cores_tb.cir
source cores_params.ngs
source kit_fixups.ngs
tran 0.5p $tstop $tstart 0.5p
set filetype=binary
write cores.raw
echo RESULT done=1
quit
