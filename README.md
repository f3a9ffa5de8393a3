# orrery

A noise-scalable quad-core LC VCO on IHP SG13G2 (130 nm CMOS, open PDK): four identical
20 GHz, 1.2 V LC cores coupled in phase through sg13_hv_pmos switches, each with a 4-bit
common-centroid capacitor trim. orrery settles which coupling network (chain, ring,
global) tolerates tank mismatch best, with a coupled-oscillator model, transistor-level
benches, laid-out and extracted views, Monte Carlo with trim, and a measured answer; then
it hands the winner over (symbol, LEF, Verilog-A phase model, datasheet).

Today it holds the spine, one LC core (`lc_core`) from schematic to extracted sign-off; the
coupled-oscillator model (two cores in closed form, N cores as a network with resistive or
complex (R || C) links, a phasor solve), checked against behavioural transients; the hand
analysis, from numbers measured on the kit, that froze every row of the spec table; the core's
phase noise at every corner (LTV method, without PSS), checked against a fixed-seed noise
transient; and the coupling switch cell (`coupling_switch`) designed together with the tank:
transistor-level dual and ring benches lock four cores at the ring's worst 2.5 % pattern at
tt, ss and ff (the ring_lock row on the schematic view; reports/coupling.md).

Sign-off of a layout (today `lc_core`) is the kit's DRC (full deck) and LVS, plus three checks
of our own that close what the kit's decks let through: a guard-ring check, a metal
connectivity check (every net one piece of metal, vias, contacts, poly and diffusion, the
substrate not counted: the kit's LVS takes the substrate as a wire) and an exact
device-parameter check (every drawn device equals its schematic to the grid: the kit's LVS
allows 5 % on a coil and never compares a MOS's finger count). Extraction gives two views at
each corner's paired RC corner: C only, and RC (wire resistance networks too), which is the
specification's extracted view.

## Two commands

    make          # the main job
    make test     # the tests (what .ci/run calls)

and, for a designer who wants one part: `make core` (the core's flow alone), `make hand` (the
hand analysis and the model report, after `make core`), `make pn` (the phase-noise report
after `make core`: 32 kick phases per corner, the flow's 16-phase short form against it and the
noise-transient cross-check: reports/phase_noise.md), `make coupling` (the tank and switch
co-design record: switch schemes and sizes, tank candidates, dual-core lock edges against the
model, the ring of four at three corners, loaded phase noise: reports/coupling.md, after
`make core`), `make sweep` (the longer model-against-transient sweep, about 15 s on 8 cores:
reports/coupled_sweep.md), `make em` (the coil's EM bench in its converged form at the three
TopMetal2 corners, about 22 minutes on 4 cores: tests/cases/em_core_coil.csv).

`.ci/run` (`make test` on a clean clone, HOME empty) must end within 60 minutes on two cores.
With the 10x cross-check run still in CI it took 43.9 and, on a slower day of the same
machine, 55.8 minutes (`taskset -c 0,1 .ci/run`, 366 tests); that run now lives in `make pn`, and CI
took 44.1 minutes at d22780b (372 tests, 43.6 of them in pytest) and 48.0 at e4c29b2 (375 tests,
47.6 in pytest).
At b4c6060 (with the coil's coarse Palace run, 104 s, and the slow runs side by side on the two
cores) it took 30.7 minutes, 396 tests, 30.2 of them in pytest (`env -i CI=true HOME=<missing
dir> ... taskset -c 0,1 bash .ci/run` on a clean clone).

Both first make `.venv` from the pinned `requirements.txt` (Python 3.11). They need the
tools of this machine kind on PATH (xschem, ngspice 45, KLayout, Magic) and the IHP kit at
`$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` defaults to /opt/pdk; the Makefile sets `PDK=ihp-sg13g2`).
A missing kit is reported as `nokit` and fails.

`make` netlists the schematic, builds the layout, runs DRC (kit deck, all rules and the
extra rules; density off until a finished tile; one thread per deck; a deck run that dies
— KLayout 0.30.8's signal 11, seen once in CI — is run again at most twice and printed, never
read as clean), LVS (kit deck, deep mode, against the
xschem CDL), the guard-ring, metal-connectivity and exact-parameter checks and Magic
extraction at each corner's paired RC corner (C and RC views), then runs the benches at the
three corners on the schematic and on both extracted views, and both extracted views' phase
noise at the three corners (16 kick phases). It prints the sign-off results,
the measured figures per corner, the spec table and the ONE unmet list, and rewrites
`reports/lc_core.md` and `reports/lc_core_tuning.png`. Run folders land in `build/main/`
(one per bench and corner; each can be rerun by hand with `ngspice -b <bench>`).

Then it runs the hand analysis (`orrery/hand.py`: the kit benches of the tank, its parts, the
pair's noise and the switch's Ron; Leeson and FoM estimates; the coupling ratio r and what it
implies) and the model's short transient check, and rewrites `reports/hand_analysis.md` and
`reports/coupled_model.md` with their plots. Last, `make pn` (below) rewrites
`reports/phase_noise.md` and its plots.

`make test` runs pytest: the spec checker (and the freeze rules: a limit moves once, by a
factor of 2 or 6 dB at most, with a reason), the inductor model against ngspice, the
coupled-oscillator model against sympy, ngspice .op and behavioural transients, the kit
benches against independent extractions, the hand analysis against an ngspice .noise of the
same tank, the whole flow in `build/ci/` (with the phase noise of the RC view at each corner where it
oscillates and of the C-only view at tt), the
phase-noise method against the linear RLC result, the coil and varactor models' Nyquist noise
and a fixed-seed noise transient, the extraction's wire resistance against hand arithmetic
(sheet x squares + via / cuts, at each RC corner's table), what the benches and the
extraction ran against the specification's corner table, and the planted faults (each must
be caught by the check that owns it, for its own reason, and by no check it is isolated from),
then
prints the sign-off, the hand analysis, the model-against-transient errors, the table and the
unmet list.

## Layout of the repository

| folder | what |
|---|---|
| `orrery/` | Python: `kit.py` (the one place that knows the kit: paths, corners, device names), `ngspice.py` (runs a bench in a run folder, parses its results), `measure.py` (core benches per corner), `spec.py` (table loader and checker), `inductor.py` (the coil model and its fit), `em.py` (the coil's EM bench, `make em`), `flow.py` (the core's flow), `report.py` |
| `orrery/` (model) | `coupled.py` (the coupled-oscillator model: dual-core closed forms, N-core networks and their worst-case search, the phasor solve), `coupled_tran.py` (behavioural transient bench and its measurement), `coupled_check.py` (model against transient, case by case), `coupled_sweep.py` (`make sweep`), `model_report.py` (plots) |
| `orrery/` (phase noise) | `isf.py` (ISF by charge kicks in .tran), `device_noise.py` (each device's noise at frozen bias along the cycle), `ltv.py` (the LTV sum), `noise_tran.py` (the fixed-seed noise transient and its phase-spectrum estimator), `wave.py` (raw files, zero crossings), `phase_noise.py` (per corner, the cross-check, `make pn`, reports/phase_noise.md) |
| `orrery/` (hand analysis) | `tank.py` (kit benches: tank parts, passive tank, pair noise), `hand.py` (estimates, the design point, `reports/hand_analysis.md`) |
| `orrery/` (coupling) | `switch.py` (the switch cell's 20 GHz two-port, its schemes and sweeps, the n-well junction stand-in), `coupled_cores.py` (transistor-level cores joined by switch cells: lock, tuning calibration, lock edge), `loaded_core.py` (a core loaded by its ring's switches in phase, for phase noise), `coupling.py` (tank candidates, the choice, `make coupling`, reports/coupling.md) |
| `spec/orrery_spec.toml` | the specification table: every row, and each corner's conditions (device section, temperature, supply, paired RC corner) |
| `design/core/` | xschem schematic of the core |
| `design/coupling_switch/` | xschem schematic and symbol of the coupling switch cell |
| `models/inductor.lib` | our lumped model of the kit's inductor2 PCell (the kit has none), fitted to our EM bench |
| `benches/` | ngspice benches (control scripts): the core (`core_*.spice`), the tank and its parts (`tank_*.spice`), the pair's noise (`pair_noise.spice`), the switch's Ron (`switch_ron.spice`); `benches/coupled/` the behavioural core of the model's transients; `benches/pn/` the phase-noise benches (kicks, frozen-bias noise, noise transient); `benches/switch/` the switch cell's two-port (.ac, transient Fourier, Ron) and its alternative schemes; `benches/coupling/` coupled transistor-level cores; `benches/em/` the coil's EM bench (gds2palace model script, our stack-up) |
| `layout/` | KLayout layout generator (SG13_dev PCells, klayout.db) |
| `signoff/` | one module per step: `drc.py`, `lvs.py` (kit decks), `guard_ring.py`, `connectivity.py` (metal connectivity, substrate not counted), `device_params.py` (exact device parameters against the CDL), `extract.py` + `magic_extract.tcl` (Magic extraction, C and RC views) |
| `tests/` | pytest; `tests/cases/` inputs the project writes; `tests/faults/` the planted layout faults as patches (data) that `tests/test_faults.py` applies to copies |
| `reports/` | the committed core report and pictures |

## Design of the core (today)

NMOS cross-coupled pair (sg13_lv_nmos), NMOS tail mirror fed by a reference current from
the bench, two single-ended inductor2 coils from VDD to each output, a differential
sg13_hv_svaricap with its n-well on `vtune`, and two antiparallel cap_cmim. The tuning
control range is 0 to 2.4 V: the 2·VDD rail that the coupling switches' bulks need anyway.
The co-design (below) shrank the fixed cmims from 3 to 2.6 um (the layout generator's smallest
DRC-clean size) to leave room in the tank for the switches and the trim bank.

Measured figures per corner, schematic against both extracted views, are in
`reports/lc_core.md` (regenerated by `make`). At this commit (`make core`, 16 kick phases), with
the coil model fitted to the EM (below) and the coil at d 112 um:

| corner (RC corner) | view | f0 @ 1.2 V (GHz) | amplitude (V) | power (mW) | band (GHz) | FoM (dBc/Hz) |
|---|---|---|---|---|---|---|
| tt (typical) | extracted, C only | 19.72 | 1.29 | 3.59 | 18.67-21.80 | -184.7 |
| tt (typical) | extracted, RC | 19.59 | 0.81 | 3.42 | 18.58-21.83 | -183.2 |
| ss (hrhc) | extracted, C only | 19.63 | 1.10 | 3.31 | 18.64-21.55 | -186.5 |
| ss (hrhc) | extracted, RC | does not oscillate at vtune 1.2 V | - | 2.89 | 20.91-21.33 only | - |
| ff (lrlc) | extracted, C only | 19.77 | 1.42 | 3.68 | 18.66-22.02 | -184.5 |
| ff (lrlc) | extracted, RC | 19.75 | 1.09 | 3.61 | 18.68-22.10 | -185.5 |

Before the EM (the old coil model, d 100 um) the RC view read 19.54 GHz, 0.68 V, 18.48-22.03 GHz
and -180.1 dBc/Hz at tt, and 19.71 GHz, 1.00 V, 18.57-22.30 GHz and -185.4 dBc/Hz at ff; ss did
not oscillate either. The fitted coil's higher Q (16.3 against 13.3 at tt) brings core_fom at
tt inside its limit; the RC view at ss still does not start, so the core rows stay in the unmet
list at ss. The tank's wiring is too resistive. From the coil's port (ohm, tt / ss / ff):
- to the varactor: 2.0 / 3.6 / 1.3 (outp) and 2.7 / 4.4 / 1.8 (outn);
- to the pair's drains and gates: 11 / 21 / 6.5.

Each varactor gate sees about 150 fF (50 ohm at 20 GHz), so every ohm in series with it takes
about 10 % off the tank's parallel resistance. Cross-check by hand: the ss C-only core with
lumped series resistors still oscillates with 1.5 ohm to the varactor and 20 ohm to the pair
(0.54 V), and does not with today's values. More gain alone does not rescue it (probes on the
ss RC netlist with the devices resized in place, the wiring as extracted for today's sizes):
a 14:1 tail (3.5 mA) still does not start at vtune 1.2 V, nor does a 16 um pair (ng 8); both
together (16 um, 16:1, 4 mA) start at 18.89 GHz with 0.44 V, but the band is 18.13-20.83 GHz
and misses 21 GHz (the larger pair adds capacitance) with one tuning point still dead.

The layout already has 2 x 2 via arrays on the cross-couple, 2 x 2 TopVia2 stacks, and
full-length Metal2/Metal3 rails on the varactor's gate straps. Before those, it had single
9 ohm vias and 27 ohm to the pair, and the RC core did not start at any corner.

What is left is a tank feed that brings the varactor to the coil under about 1.5 ohm at the
slow metal corner. That means via fields, not single stacks. It is the complete core's layout
(a later issue).

The ring's outer edge is 25.85 x 25.61 um.

## The coil, checked by a field solver (today)

The kit has no simulation model of its inductor2 PCell. Ours (`models/inductor.lib`,
`orrery/inductor.py`) is fitted to our Palace EM bench of the coil as the core places it
(`orrery/em.py`, `benches/em/`): both coils, the TopMetal2 vdd bar and output blocks, and the
guard ring's Metal1, with a port across the 2.1 um gap between each output block and the vdd
bar, where the tank's devices meet the coil. The TopMetal2 is mirror symmetric, so one driven
port gives the whole 2-port; the oscillator runs in the differential mode, Z_dm = Z11 - Z21
per side. `make em` runs the converged form (2.5 um mesh on the conductors, solved inside the
skin depth, Palace's adaptive sweep 10-30 GHz) at each RC corner's TopMetal2 sheet and writes
`tests/cases/em_core_coil.csv`; `python -m orrery.em --fit` fits the model to it.

- Stack-up: ours, `benches/em/sg13g2_stack.xml`, from the kit's process specification (the kit
  ships no EM stack-up). Against gds2palace 0.9.2's SG13G2 file (which it otherwise follows
  layer by layer, within 0.1 %): the MIM insulator is 40 nm with the specified 1.5 fF/um^2
  (gds2palace: 24.3 nm of SiO2); the field oxide's permittivity is 3.95 and ILD0 holds a 50 nm
  nitride (gds2palace: one SiO2 at 4.1); TopVia1 850 nm (850.3); the silicon bulk is 750 um
  (gds2palace: a 200 um chip). Where the specification is silent (via, contact, Activ and MIM
  conductivities, loss tangents) gds2palace's values stay.
- Packages: PyPI `palace-solver` 0.18.1.post5 (a binary wheel with its own MPI), `gds2palace`
  0.9.2 and `gmsh` 4.15.2, pinned in requirements.txt.
- Cost (4 MPI ranks, one thread each): 401 / 419 / 507 s for tt / ss / ff, about 8 GB in all
  (the sum of the ranks' resident memory, sampled). About half of a run was Palace's error
  estimate, which only steers mesh refinement: the bench asks for one cheap pass of it.
- Convergence, the core's coil (d 100 um then) at 20 GHz, Z_dm: 3 um mesh L 222.6 pH, Q 15.74;
  2 um 224.0 pH, 16.03 (one frequency each). The coil of today (d 112 um): 3 um 256.9 pH,
  15.84; 2.5 um (the table) 258.2 pH, 16.23. The surface-impedance conductor model reads L
  within 1 % but Q 24 % high (d 100 um, 3 um mesh: 19.58), so every run solves inside the skin.
- CI's coarse run (tests/test_em.py): the core's coil at tt, 3 um mesh, 20 GHz, 2 ranks, against
  the table: L within 3 %, Q within 8 %.
- The fitted model, per side (typical sheet): Ls 231.8 pH, Rdc 0.51 ohm, R1 1.43 ohm || L1
  19.3 pH (R rises with f faster than the skin depth alone gives: proximity), each end 21.7 fF
  to the substrate through 15.3 ohm. At 20 GHz: tt L 257.5 pH, Q 16.3 (EM 258.2 pH, 16.2);
  ss (15 mOhm/sq) 258.7 pH, 14.3 (EM 260.1, 14.3); ff (7 mOhm/sq) 256.0 pH, 19.7 (EM 255.6,
  19.4). Over 15-25 GHz at every corner it holds the EM within 0.6 % in L and 3.1 % in Q
  (tests: 2 % and 10 %). The coil as placed self-resonates near 78 GHz (from how L rises:
  247 pH at 10 GHz, 285 pH at 30 GHz, as L/(1 - (f/f_sr)^2)).
- The old model (Mohan current-sheet L, a Yue-Wong skin factor, an assumed substrate) read the
  d 100 um coil 14 % high in L (256.4 against 224 pH) and its Q low (13.3 with the substrate
  branch, against 16): the core sat about 7 % lower in frequency than it would have. The coil
  grew to d 112 um to bring L back to about 256 pH; both old-model forms (its L, its series R)
  are planted faults that the check against the EM table catches.

## The coupling switch and the tank, designed together (today)

`make coupling` writes reports/coupling.md (with reports/coupling_tradeoff.png and
reports/coupling_switch.png); CI runs its short form (tests/test_coupling.py: the drawn point at
tt, ss and ff). All at schematic level; the layout is the next issue's.

- The cell `coupling_switch` (design/coupling_switch): per side two mirrored sg13_hv_pmos,
  2 x 10 um, L 0.4 um, AC-coupled through 14 x 14 um cmims to sit at 1.7 V (a rhigh divider
  from vbulk to vdd) instead of the tank's 1.2 V; gate (en: 0 V on, 2.4 V off) and n-well
  (vbulk, 2.4 V) fed through 50 kohm rhigh and tied at RF by a 5 x 5 um cmim, so they follow the
  channel. It was 2 x 9 um until the coil model was fitted to the EM: the higher-Q tank (Q 11.34
  against 9.47) narrowed the ss lock edge to 1.27x the spread at 18 um (CI's short form).
- The n-well has no junction in the device model: benches add the kit's `ddnwpsub` diode sized
  from the well a layout needs (kit DRC rule values), inside the cell's subckt, not in the
  schematic (LVS would not match it); the layout replaces it with the drawn well.
- Lock (`make coupling`, reports/coupling.md): a transistor-level dual core (the ring's worst
  case: one working link and one in-phase cell per core) locks up to 4.25 / 3.58 / 5.25 % tank
  mismatch (tt / ss / ff), 1.67 / 1.40 / 2.07 times the specification's 2.5 %; eq. 3.25 with the
  cell's conductance at the swing it carries at the edge predicts 4.60 / 3.57 / 5.85 % (-7.6 /
  +0.4 / -10.2 %). A core counts as locked only while it keeps half its free amplitude.
- The ring of four at the model's worst 2.5 % pattern locks in phase at tt, ss and ff (the
  ring_lock row, shown on the schematic view in brackets until the layout); link phases 29.5 /
  40.3 / 22.3 deg against eq. 3.73's 28.8 / 38.7 / 22.2. At 1.1 x the measured edge only pairs
  lock; at 0.9 x all four.
- Loading: with its ring's two cells on and in phase, the core's phase noise without the switch
  channels (their noise cancels in the quad) is at most 0.30 dB worse in its 1/f^2 part (ss);
  the quad gain left is 6.02 - loading - the trim residual's penalty = 5.90 / 5.68 / 5.95 dB.
- Junctions: p+ source/drain stays at least 0.046 V below its well over the swing, at every
  corner, on and off (ff the closest).
- Room for the trim bank: NOT met. With the EM-fitted coil the loaded, extraction-estimated band
  top leaves 6.1 / 1.1 / 10.7 fF per side (tt / ss / ff) above 21 GHz, against about 11.2 fF the
  bank needs; the bottom of the extracted band (18.68 GHz estimated) leaves too little to shift
  the band up. The fixed cmims are already the smallest the layout draws: the band must get
  wider (more varactor, less fixed C), which the trim bank's and the complete core's issues
  decide. Tank B (the previous coil, d 100 um) has room (19.2 fF) but its band misses 19 GHz.

## How the steps are done, and what the kit needed

- Layout: `layout/build_core.py` under `klayout -zz`, from the kit's SG13_dev PCells
  (nmos, cmim, SVaricap, inductor2): Magic's own generators give devices the kit's
  KLayout DRC flags. Every size is read from the xschem CDL.
- LVS: the kit's `run_lvs.py --run_mode=deep`; its exit code is 0 whatever happens, so
  `signoff/lvs.py` reads the verdict from its log and the .lvsdb.
- Extraction (`signoff/extract.py`): Magic with `ext2spice cthresh 0` on a flat copy of the
  GDS from which the inductor2 and SVaricap cells are removed (Magic reads the coil as a wire
  that shorts its ends, and turns the varactor into two spurious pmos); their pin boxes stay
  as labelled metal, and the two enter as their models at the nodes their pins touch.
  Magic's per-finger MOS devices are merged back into one device per transistor (w total,
  ng fingers): the kit's model card asks the extractor for totals, and six 1-finger
  instances of the pair gave 2 % lower f0 than one 6-finger device with the same areas.
  - RC corners: the kit's Magic tech has one typical and four RC variants of its `ngspice`
    style. tt takes the typical one, ss `ngspice(hrhc)` (high R, high C: the slow metal,
    with the slow, hot devices), ff `ngspice(lrlc)`. The pairing is one table
    (`kit.CORNERS`, held to the specification's `[corner.*]` tables); the coil model's
    TopMetal2 sheet is read from the same variant (11 / 15 / 7 mOhm/sq; process spec 7.5 to
    14.5), and vias are 9 / 20 / 5 ohm per cut (process spec RVIA typ 9, max 20).
  - C view: one Magic run, coupling capacitance, no resistance.
  - RC view: a second run with `extresist` (resistance networks per net in `<top>.res.ext`,
    labels kept as nodes, so the coil and varactor attach where they are drawn). Its
    capacitors are not Magic's: extresist moves coupling capacitance to the substrate and
    ext2spice keeps the lumped net capacitance beside the spread one (double counted), so
    the C view's capacitors are spread over each net's sub-nodes instead. The network is
    reduced (nodes under 10 mOhm apart merged, wire nodes of up to 6 neighbours eliminated
    by the star-mesh transform, exact at DC): 723 resistors became 55 on lc_core, the
    port-to-device resistances moved at most 0.033 ohm and the tt transient 0.01 % in f0,
    0.6 % in amplitude, at 9 s of CPU instead of about 150.
  - Checked: Magic's wire and via resistance against hand arithmetic on a probe structure
    at each RC corner (tests/test_extract_rc.py, within 10 %).
- ngspice: the kit's sg13_hv_svaricap carries an n-well/substrate diode (`dsubw`,
  vj = 0.1 V) whose junction potential ngspice's default temperature law drives below zero
  above about 50 degC, which stops the transient at its first point. `orrery/ngspice.py`
  sets `tlevc=1` on that diode (by `altermod` after each reset, in `kit_fixups.ngs`); the
  diode hangs off the vtune node, outside the tank, and the figures at 27 degC do not move.
- Metal connectivity (`signoff/connectivity.py`): our own klayout.db extraction of the GDS
  (metals, vias, contacts, poly, diffusion; no wells, no substrate; a coil's body is not a
  wire) against the kit LVS's net and device membership: every net's device terminals and
  pin label must fall in one piece, and the guard ring and every contacted substrate tap
  in the substrate net's piece. It names the split net and what sits on each piece.
- Exact device parameters (`signoff/device_params.py`): each device the kit's LVS pairs
  with a schematic device, its drawn parameters (the kit deck's measured w, l, coil w, s,
  d, nr_r, cmim w, l, varactor w, l, Nx) and a MOS's finger count equal the CDL's to half a
  nanometre; an unpaired device on either side fails.
- Planted faults are patches a test applies to a copy: of the layout generator (a cut
  track, a bridge, a slot, a gap in the ring, the ring's metal strap to vss replaced by a
  local tap) or of the CDL the layout is drawn from (a size changed in the layout only);
  each is signed off against the original CDL (tests/faults/layout_patches.py).
- Every Python package named in the specification's stack that the project imports (numpy, scipy, sympy,
  matplotlib, pytest, klayout) is served by PyPI; no substitute was needed. pandas is not
  imported.

## Phase noise (today)

ngspice 45 has no PSS or pnoise, so `orrery/phase_noise.py` measures the core's phase noise
by the linear time-variant method, and checks it against a noise-driven transient:

1. ISF by impulse injection (`benches/pn/isf.spice`, `orrery/isf.py`): 1 fC kicks (1 ps
   triangles) into outp, outn, tail and iref at 16 (CI) or 32 (`make pn`) phases of the
   settled cycle, one after another in one run; each kick's phase shift is read from the
   rising zero crossings of v(outp)-v(outn) against a reference run with the same
   breakpoints and no charge. A 2q run checks linearity (5 %). Accuracy needs
   `option reltol=1e-5` *before* the circuit is loaded (after it, ngspice keeps the
   default), trapezoidal integration (gear changed a small ISF value 5x), and 30 cycles of
   settling for a kick on the mirror node (its time constant is about 4.4 cycles).
2. Device noise at frozen bias (`benches/pn/freeze.spice`, `orrery/device_noise.py`): the
   four nodes held at their voltages at 64 points of the cycle; `.noise` reads every
   device's short-circuit noise current per node, 1 kHz to 200 GHz (white and flicker
   separated); the varactor by 4kT Re(Y) of a held copy (its `.noise` is not
   Nyquist-consistent in this kit).
3. The LTV sum (`orrery/ltv.py`) over 8 harmonics, the 1/f^3 part from the ISF's mean and
   the flicker PSDs. It reproduces the linear RLC result exactly (a test).
4. The cross-check (`benches/pn/noise_tran.spice`, `orrery/noise_tran.py`): the same
   devices' noise as stationary white sources (cycle-averaged PSD at f0), played as ngspice
   `trrandom` sources (a held Gaussian; `setseed` makes reruns bit-identical; `trnoise` is not
   reproducible), 28000 cycles; L(1 MHz) from the zero crossings' phase increments, flat
   over 10 MHz to 500 MHz (to 1 GHz before the coil's EM fit: the higher-Q tank's S_d falls
   above about 500 MHz, orrery/noise_tran.py). It must agree with the LTV result for those sources within 1 dB,
   and 10x the PSD must move it 10 +- 0.5 dB. An RC view's wire resistors are played too, each
   across itself, and once alone at 10x. `make pn` cross-checks the RC view at tt (three
   transients of 20000 cycles, about 1100 s CPU each: 1x, 10x and the wires alone). CI
   cross-checks the C-only view at tt at 1x (about 500 s) and checks the wire model on its
   own with a noise transient of the C view split by planted wire resistors
   (tests/test_phase_noise.py), the two side by side on its two cores; the 10x run is
   `make pn`'s.

Figures from `make pn` (reports/phase_noise.md): the RC view at its paired RC corner, vtune
1.2 V, 32 phases per node, with the coil model fitted to the EM (coil d 112 um):

| corner | L(100 kHz / 1 MHz / 10 MHz) (dBc/Hz) | FoM (dBc/Hz) | 1/f^3 corner | largest shares at 1 MHz |
|---|---|---|---|---|
| tt | -78.7 / -102.4 / -123.1 | -182.9 | 181 kHz | pair XM2 25 %, XM1 22 %, coil XL2 12 % |
| ss | the RC view does not oscillate | - | - | - |
| ff | -78.7 / -105.0 / -126.7 | -185.3 | 574 kHz | mirror XM4 37 %, tail XM3 14 %, pair XM1 11 % |

With the old coil model (d 100 um) the same run read tt -74.0 / -99.4 / -120.6 dBc/Hz, FoM
-179.9, and ff -81.3 / -105.0 / -125.6, FoM -185.3. The wire model's quasi-static part holds
the held nodes' .noise reads within 4.7 % on the tail wiring (limit 5 %), with the wiring
capacitors driven as pins (device_noise.py).

Before the RC view (`make pn` at 43701af, the C-only extraction of the layout of then):

| corner | L(100 kHz / 1 MHz / 10 MHz) (dBc/Hz) | FoM (dBc/Hz) | 1/f^3 corner | largest shares at 1 MHz |
|---|---|---|---|---|
| tt | -77.5 / -103.8 / -125.6 | -184.3 | 580 kHz | mirror XM4 37 %, pair 28 % |
| ss | -83.4 / -104.4 / -124.5 | -185.2 | 28 kHz | pair 51 %, coil XL2 16 % |
| ff | -76.4 / -103.7 / -126.2 | -184.0 | 943 kHz | mirror XM4 47 %, tail XM3 15 %, pair 22 % |

On that C-only view core_fom (<= -182) was met at every corner; on today's RC view it is not (above).
The mirror's flicker noise reaches the phase through frequency pushing by the tail current:
the tail filter of the next core revision is where the 1/f^3 region and the stretch figure
are won. (The smaller fixed cmims of the co-design cost 0.4 dB of FoM at tt against the
previous tank's -184.7, with the 1/f^3 corner up from 474 to 580 kHz: more frequency pushing
once less fixed capacitance dilutes the pair's current-dependent capacitance.)
Cross-check of the RC view at tt (`make pn` before the band moved to 10-500 MHz: 20000 cycles, 0.5 ps):
transient -102.45 against LTV -103.05 dBc/Hz for the same sources (+0.60 dB), 10x the PSD
+10.19 dB; the 55 wire resistors alone at 10x: transient -101.16 against LTV -100.62 dBc/Hz
(-0.54 dB). LTV CPU 226 s against 526 s for one transient (2.3x; the goal was 20x: the mirror
node's kicks need 36 cycles each).

## The coupled-oscillator model and the hand analysis (today)

Figures from `make` at this commit (reports/coupled_model.md, reports/hand_analysis.md):

- Two cores: eqs. 3.21-3.22 against behavioural transients (Q 10, r 0.5 to 3, K r up to
  0.95): theta within 1.98 deg (2.8 %), a within 0.011; the lock edge from transients at
  K r = 1.007 to 1.025 against the model's 1 (`make sweep`).
- Four cores, 2.5 % spread, Q 10, r 2: the ring's worst pattern is two dual cores (within
  0.1 deg of the closed form); the chain's centre link sees twice the ring's drop; the DC
  network model (eq. 3.73) reads the chain's centre link low near lock and says it locks at
  2.25 % where the transient and the phasor solve do not.
- Kit at tt: passive tank Q 9.47 (9.52 from its parts), pair gamma 0.88; the extracted core's
  R_d 609 ohm (RT 305 ohm) at 19.95 GHz. Leeson L(1 MHz) -107.9 dBc/Hz, FoM -188.4 dBc/Hz
  without tail noise (eq. 3.3 as printed, with 4kT, reads 6 dB worse: the thesis drops the 1/4
  of its (f0/(2Q df))^2).
- Coupling, by hand: K = Q x 2.5 % = 0.24; r 3.25 keeps a 1.3x lock range (RC 989 ohm);
  untrimmed the penalty is 1.37 dB (gain 4.65 dB), so the 5.2 dB row needs the trim, whose
  residual spread must stay under 1.97 %. The DC Ron sizing there is superseded by the
  measured co-design above.
- Every spec row is frozen at the specification's figure, with the estimate beside it.
