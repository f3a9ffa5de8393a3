# orrery

A noise-scalable quad-core LC VCO on IHP SG13G2 (130 nm CMOS, open PDK): four identical
20 GHz, 1.2 V LC cores coupled in phase through sg13_hv_pmos switches, each with a 4-bit
common-centroid capacitor trim. orrery settles which coupling network (chain, ring,
global) tolerates tank mismatch best, with a coupled-oscillator model, transistor-level
benches, laid-out and extracted views, Monte Carlo with trim, and a measured answer; then
it hands the winner over (symbol, LEF, Verilog-A phase model, datasheet).

Today it holds the spine: one LC core (`lc_core`) from schematic to extracted sign-off.

## Two commands

    make          # the main job
    make test     # the tests (what .ci/run calls)

Both first make `.venv` from the pinned `requirements.txt` (Python 3.11). They need the
tools of this machine kind on PATH (xschem, ngspice 45, KLayout, Magic) and the IHP kit at
`$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` defaults to /opt/pdk; the Makefile sets `PDK=ihp-sg13g2`).
A missing kit is reported as `nokit` and fails.

`make` netlists the schematic, builds the layout, runs DRC (kit deck, all rules and the
extra rules; density off until a finished tile), LVS (kit deck, deep mode, against the
xschem CDL), the guard-ring check and Magic extraction, then runs the benches at the three
corners on both the schematic and the extracted netlist. It prints the sign-off results,
the measured figures per corner, the spec table and the ONE unmet list, and rewrites
`reports/lc_core.md` and `reports/lc_core_tuning.png`. Run folders land in `build/main/`
(one per bench and corner; each can be rerun by hand with `ngspice -b <bench>`).

`make test` runs pytest: the spec checker, the inductor model against ngspice, the whole
flow in `build/ci/`, and the planted faults (each must be caught), then prints the table.

## Layout of the repository

| folder | what |
|---|---|
| `orrery/` | Python: `kit.py` (the one place that knows the kit: paths, corners, device names), `ngspice.py` (runs a bench in a run folder, parses its results), `measure.py` (benches per corner), `spec.py` (table loader and checker), `inductor.py` (the inductor model's formulas), `flow.py` (the main job), `report.py` |
| `spec/orrery_spec.toml` | the specification table: every row of the brief |
| `design/core/` | xschem schematic of the core |
| `models/inductor.lib` | our lumped model of the kit's inductor2 PCell (the kit has none) |
| `benches/` | ngspice benches (control scripts) |
| `layout/` | KLayout layout generator (SG13_dev PCells, klayout.db) |
| `signoff/` | DRC, LVS, guard-ring check, Magic extraction |
| `tests/` | pytest; `tests/cases/` inputs the project writes |
| `reports/` | the committed core report and pictures |

## Design of the core (today)

NMOS cross-coupled pair (sg13_lv_nmos), NMOS tail mirror fed by a reference current from
the bench, two single-ended inductor2 coils from VDD to each output, a differential
sg13_hv_svaricap with its n-well on `vtune`, and two antiparallel cap_cmim. The tuning
control range is 0 to 2.4 V: the 2·VDD rail that the coupling switches' bulks need anyway.
