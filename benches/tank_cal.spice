* orrery bench: ideal one-ports of known immittance through tank_ports.ngs, the same
* extraction the tank benches use (checked by tests/test_tank.py against the values below):
*   rc  differential   series R-C                      Q = 1/(w R C)
*   lr  single-ended   series L-R to ground            L, Q = w L/R
*   c   differential   a floating ideal C (lossless)   C, Q = inf
*   ll  differential   L-R from each side to AC ground, as the core's coils sit: Z_d = 2(R + jwL)
*   rlc differential   parallel R, L, C                f_res = 1/(2 pi sqrt(LC)), R, Q = R sqrt(C/L)
* No kit needed.   Prints  RESULT points=<n>  before each analysis' port lines.
*   Run by hand:  ngspice -b tank_cal.spice
.param rc_r=4 rc_c=100f lr_l=250p lr_r=2 c_c=50f ll_l=250p ll_r=2 rlc_r=1k rlc_l=500p rlc_c=100f

Vp_rc p_rc 0 dc 0 ac 0.5
Vn_rc n_rc 0 dc 0 ac -0.5
Rrc p_rc m_rc {rc_r}
Crc m_rc n_rc {rc_c}

Vp_lr p_lr 0 dc 0 ac 1
Llr p_lr m_lr {lr_l}
Rlr m_lr 0 {lr_r}

Vp_c p_c 0 dc 0 ac 0.5
Vn_c n_c 0 dc 0 ac -0.5
Cc p_c n_c {c_c}

Vp_ll p_ll 0 dc 0 ac 0.5
Vn_ll n_ll 0 dc 0 ac -0.5
Lllp p_ll mp_ll {ll_l}
Rllp mp_ll 0 {ll_r}
Llln n_ll mn_ll {ll_l}
Rlln mn_ll 0 {ll_r}

Vp_rlc p_rlc 0 dc 0 ac 0.5
Vn_rlc n_rlc 0 dc 0 ac -0.5
Rrlc p_rlc n_rlc {rlc_r}
Lrlc p_rlc n_rlc {rlc_l}
Crlc p_rlc n_rlc {rlc_c}

.control
set num_threads = 1
set se_ports = ( lr )
set diff_ports = ( rc c ll rlc )
ac lin 1 20G 20G
echo RESULT points=1
source tank_ports.ngs
ac lin 481 12G 36G
echo RESULT points=481
source tank_ports.ngs
quit
.endc
.end
