* orrery bench: drain noise and gm of one cross-coupled pair device (sizes from lc_core's
* schematic) at the core's balanced DC operating point.
*   1. .op of the core in the oscillator benches' own test bench (lc_core_tb.cir, whose
*      kick source is 0 at DC): the tail node voltage, the outputs' DC level, the mirror's
*      gate (iref) and the tail current (supply current less the reference current).
*   2. One pair device, drain and gate at v(outp) (= v(outn); the coils are DC shorts to vdd),
*      source at v(tail), bulk at 0, as XM1 sits in the core; its drain current flows through
*      a 0 V source read by a 1 Ohm CCVS, so v(hout) is the drain current and the noise at
*      hout is the drain noise current (the CCVS is noiseless).
*   3. The same readout on an ideal resistor (noise current 4kT/R): the readout's check.
* Needs in the run folder: lc_core_tb.cir with what it includes (corner.spice, dut.spice =
* lc_core, inductor.lib), pair_sizes.spice (.param lines written by orrery/tank.py from the
* schematic) and kit_fixups.ngs.
* Prints:  RESULT vout_V= vtail_V= vref_V= itail_A= id_A= gm_S= gm_dc_S= rcal_ohm=
*          RESULT f_Hz= Sid_A2Hz=       (drain noise current PSD, one line per frequency)
*          RESULT f_Hz= Scal_A2Hz=      (the resistor's, at 1 GHz)
*   Run by hand:  ngspice -b pair_noise.spice
.include lc_core_tb.cir
.include pair_sizes.spice

* the pair device; the control script sets the three bias sources from the core's .op
Vg g 0 dc {vdd} ac 1
Vd d 0 dc {vdd}
Vs s 0 dc 0
Vsense d dx 0
XMpair dx g s 0 sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng}
Hread hout 0 Vsense 1

* readout check
.param rcal=1k
Vc c 0 dc 0 ac 1
Vcsense c cx 0
Rcal cx 0 {rcal}
Hcal hcal 0 Vcsense 1

.control
set num_threads = 1
source kit_fixups.ngs
* (values are kept in shell variables: a vector lives only in its analysis' plot)
op
let x = v(outp)
set vout = $&x
let x = v(xdut.tail)
set vtail = $&x
let x = -i(vdd) - @iref[dc]
set itail = $&x
let x = v(iref)
set vref = $&x
alter vd dc = $vout
alter vg dc = $vout
alter vs dc = $vtail
op
let x = i(vsense)
set id = $&x
* gm by a +-2 mV finite difference at DC: a check on the small-signal gm below
alter vg dc = $vout + 2e-3
op
let x = i(vsense)
set idp = $&x
alter vg dc = $vout - 2e-3
op
let x = i(vsense)
let gm_dc = ($idp - x) / 4e-3
set gm_dc = $&gm_dc
alter vg dc = $vout
* small-signal gm at 1 MHz: drain current per volt on the gate, drain at AC ground
ac lin 1 1meg 1meg
let gm = real(i(vsense))
let rc = @rcal[resistance]
echo RESULT vout_V=$vout vtail_V=$vtail vref_V=$vref itail_A=$itail id_A=$id gm_S=$&gm gm_dc_S=$gm_dc rcal_ohm=$&rc
noise v(hout) vg dec 10 1k 100G
* noise leaves the integrated-noise plot current; the spectrum is the one before it
setplot previous
let sid = onoise_spectrum^2
let nf = length(frequency)
let k = 0
while k < nf
  let fk = frequency[k]
  let sk = sid[k]
  echo RESULT f_Hz=$&fk Sid_A2Hz=$&sk
  let k = k + 1
end
noise v(hcal) vc lin 2 1G 2G
setplot previous
let scal = onoise_spectrum[0]^2
echo RESULT f_Hz=1e9 Scal_A2Hz=$&scal
quit
.endc
.end
