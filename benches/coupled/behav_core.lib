* behav_core: one single-ended behavioural LC oscillator core (thesis Fig. 3.2, one side).
* A model bench for checking the coupled-oscillator model (orrery/coupled.py), never a
* signed-off block: every element is ideal on purpose, so the bench holds exactly the
* model's assumptions and nothing else.
*
* Pin t: the tank node (single-ended, to ground). The coupling resistors of the bench
* connect these nodes between cores.
*
* Parameters
*   L, C  tank inductance and capacitance: they set the core's resonance f0 = 1/(2 pi sqrt(LC))
*   RT    parallel tank resistance: all the tank's loss in one element, Q = RT/(2 pi f0 L)
*   I0    peak current of the transconductor
*   VS    voltage scale of the tanh: VS << amplitude makes the current a near square wave
*   VIC   initial tank voltage, IIC initial inductor current (t to ground), used with
*         `tran ... uic`: they set the core's starting phase (see orrery/coupled_tran.py)
.subckt behav_core t params: L=230.8p C=274.4f RT=290 I0=2.708m VS=20m VIC=0 IIC=0
* the tank's loss: the only resistance in the core, so RT is the model's RT
RT t 0 {RT}
* the tank's reactances; ic= are used only under uic, as the start-up kick
L1 t 0 {L} ic={IIC}
C1 t 0 {C} ic={VIC}
* the hard-limiting transconductor: it injects I0*tanh(v(t)/VS) INTO t (a B-source's
* current flows from its first node through itself to its second), i.e. a negative
* resistance. With VS << amplitude the current is a +-I0 square wave in phase with the
* tank voltage, of constant fundamental 4*I0/pi whatever the amplitude: the model's
* |I_Gm| constant and in phase with V_T. The amplitude then settles at about 4*I0*RT/pi.
Bgm 0 t I={I0}*tanh(V(t)/{VS})
.ends behav_core
